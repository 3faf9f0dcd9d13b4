"""python3 -m lepsizer.layout CELL NETLIST GDS"""

import argparse
import sys

from .. import kit
from . import LayoutError, NetlistError, main


def run(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lepsizer.layout", description="Write the layout of a cell from its schematic netlist.")
    parser.add_argument("cell")
    parser.add_argument("netlist")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        name, width, height = main(args.cell, args.netlist, args.gds)
    except (LayoutError, NetlistError, kit.KitError) as error:
        print(f"layout: {args.cell}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.gds}: {name}, {width:.2f} x {height:.2f} um")
    return 0


sys.exit(run())
