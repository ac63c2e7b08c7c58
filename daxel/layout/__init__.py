# ------------------------------------------------------------------------------
# __init__.py : layout generator
# ------------------------------------------------------------------------------
from daxel.layout.generator import D, G, Label, Pad, Via, Wire, RecipeError, arrange  # noqa: F401
