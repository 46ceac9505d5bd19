# Build steps of the views
import argparse
import shutil
import sys
from pathlib import Path

from satlink import cells
from satlink.char import pincap
from satlink.writers import lef, liberty, spice, verilog

# Committed copies refreshed by 'make views', with the build folder each comes from
VIEWS = {"spice": "build/spice", "lef": "build/lef", "lib": "build/lib", "verilog": "build/verilog", "doc": "build/doc"}
SUFFIXES = {"spice": ".spice", "lef": ".lef", "lib": ".lib", "verilog": ".v", "doc": ".md"}


def refresh_views(root):
    """Copy every built view over its committed copy."""
    root = Path(root)
    for committed, built in VIEWS.items():
        files = sorted((root / built).glob(f"*{SUFFIXES[committed]}"))
        if not files:
            raise FileNotFoundError(f"nothing built in {built}; run make first")
        for path in files:
            shutil.copy(path, root / committed / path.name)
            print(f"views: {committed}/{path.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m satlink.build")
    parser.add_argument("step", choices=["spice", "lef", "site", "verilog", "pincap", "liberty", "views", "cells"])
    parser.add_argument("names", nargs="*")
    args = parser.parse_args(argv)
    names = args.names
    if args.step == "cells":
        print(" ".join(cells.CELLS))
    elif args.step == "spice":
        for name in names:
            print(f"spice: {spice.write(name, 'build/spice')}")
    elif args.step == "lef":
        for name in names:
            print(f"lef: {lef.write(name, f'build/gds/{name}.gds', 'build/lef')}")
    elif args.step == "site":
        print(f"lef: {lef.write_site('build/lef')}")
    elif args.step == "verilog":
        for name in names:
            print(f"verilog: {verilog.write(name, 'build/verilog')}")
    elif args.step == "pincap":
        name, corner = names
        print(f"pincap: {pincap.write(name, corner, f'build/extracted/{name}.spice', 'build/char')}")
    elif args.step == "liberty":
        corner = names[0]
        print(f"liberty: {liberty.write(corner, cells.CELLS, 'build/lef', 'build/char', 'build/lib')}")
    elif args.step == "views":
        refresh_views(".")
    return 0


if __name__ == "__main__":
    sys.exit(main())
