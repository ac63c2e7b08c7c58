# ------------------------------------------------------------------------------
# __main__.py : write cell and library GDS
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from daxel import tech
from daxel.cells import LIBRARY
from daxel.layout.generator import RecipeError, build_cell, new_layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daxel.layout")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--rules", default=str(tech.TABLE))
    parser.add_argument("cells", nargs="*", default=LIBRARY)
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        rules = tech.load(args.rules)
        builders = [build_cell(name, rules) for name in args.cells]
    except (RecipeError, tech.RuleTableError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1

    library = new_layout()
    for builder in builders:
        single = new_layout()
        builder.write_into(single)
        single.write(str(out / f"{builder.name}.gds"))
        builder.write_into(library)
        print(f"layout: {builder.name} {builder.width / 1000:.2f} x {builder.height / 1000:.2f} um")
    library.write(str(out / "daxel.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
