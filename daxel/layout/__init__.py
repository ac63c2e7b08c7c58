# ------------------------------------------------------------------------------
# __init__.py : layout generator
# ------------------------------------------------------------------------------
from daxel.layout.generator import D, G, Label, Via, Wire, RecipeError  # noqa: F401
