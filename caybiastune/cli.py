"""caybiastune command line"""

import argparse
import sys

from . import design, kits, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="caybiastune", description="Sizes, trims and proves the caybiastune bias cell.")
    commands = parser.add_subparsers(dest="command", required=True)
    render = commands.add_parser("netlist", help="render the cell and bench netlists of a kit from its design file")
    render.add_argument("kit")
    render.add_argument("--out", help="folder under which cells/ and benches/ are written (default: the project's root)")
    arguments = parser.parse_args(argv)

    # Render the netlists
    try:
        for path in netlist.write(arguments.kit, out=arguments.out):
            print(f"caybiastune: wrote {path}")
    except (kits.KitError, design.DesignError) as error:
        print(f"caybiastune: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
