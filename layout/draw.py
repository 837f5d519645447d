#!/usr/bin/env python3
"""Draw the layouts of the drawn blocks into GDS files."""
import argparse
import importlib
import os
import sys

CELLS = ["bacwin_esd", "bacwin_core", "bacwin_follower", "bacwin_decap", "bacwin_bias"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder for CELL.gds")
    parser.add_argument("cells", nargs="*", default=CELLS, help="cells to draw (default: all)")
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in CELLS]
    if unknown:
        print(f"draw: no layout for {', '.join(unknown)}", file=sys.stderr)
        return 1
    os.makedirs(args.folder, exist_ok=True)
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    for cell in args.cells:
        layout = importlib.import_module(cell).draw()
        layout.save(os.path.join(args.folder, f"{cell}.gds"))
        print(f"draw: {cell}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
