# Build steps of the views
import shutil
import sys
from pathlib import Path

from satlink import SatlinkError, cells, cli, corners
from satlink.char import pincap
from satlink.writers import lef, liberty, spice, verilog

PROG = "python -m satlink.build"
STEPS = ["spice", "lef", "site", "verilog", "pincap", "liberty", "views", "cells"]

# Take VBN for every cell's pin capacitances from the extracted bias cell
BIAS_NETLIST = "build/extracted/satlink_bias_1.spice"

# Committed copies refreshed by 'make views', with the build folder each comes from
VIEWS = {"spice": "build/spice", "lef": "build/lef", "lib": "build/lib", "verilog": "build/verilog", "doc": "build/doc"}


def view_files():
    """Every built view, by its committed folder."""
    return {
        "spice": [f"{cell}.spice" for cell in cells.CELLS],
        "lef": ["satlink.lef"] + [f"{cell}.lef" for cell in cells.CELLS],
        "lib": [f"satlink_{corner}.lib" for corner in corners.CORNERS],
        "verilog": [f"{cell}.v" for cell in cells.CELLS],
        "doc": ["taps.md"],
    }


def refresh_views(root):
    """Copy every built view over its committed copy, once all of them stand in build."""
    root = Path(root)
    files = view_files()
    for committed, built in VIEWS.items():
        present = [name for name in files[committed] if (root / built / name).is_file()]
        if not present:
            raise FileNotFoundError(f"nothing built in {built}; run make first")
        missing = [name for name in files[committed] if name not in present]
        if missing:
            raise FileNotFoundError(f"{built}/{missing[0]} is not built; run make first")
    for committed, built in VIEWS.items():
        for name in files[committed]:
            shutil.copy(root / built / name, root / committed / name)
            print(f"views: {committed}/{name}")


def known_cells(names):
    if not names:
        raise SatlinkError("name at least one cell")
    for name in names:
        cells.module(name)
    return names


def counted(names, count, what):
    if len(names) != count:
        raise SatlinkError(f"give {what}, not {' '.join(names) or 'nothing'}")
    return names


def step(name, names):
    if name == "cells":
        counted(names, 0, "no names")
        print(" ".join(cells.CELLS))
    elif name == "spice":
        for cell in known_cells(names):
            print(f"spice: {spice.write(cell, 'build/spice')}")
    elif name == "lef":
        for cell in known_cells(names):
            print(f"lef: {lef.write(cell, f'build/gds/{cell}.gds', 'build/lef')}")
    elif name == "site":
        counted(names, 0, "no names")
        print(f"lef: {lef.write_site('build/lef')}")
    elif name == "verilog":
        for cell in known_cells(names):
            print(f"verilog: {verilog.write(cell, 'build/verilog')}")
    elif name == "pincap":
        cell, corner = counted(names, 2, "a cell and a corner")
        print(f"pincap: {pincap.write(cell, corner, f'build/extracted/{cell}.spice', BIAS_NETLIST, 'build/char')}")
    elif name == "liberty":
        [corner] = counted(names, 1, "one corner")
        print(f"liberty: {liberty.write(corner, cells.CELLS, 'build/lef', 'build/char', 'build/lib')}")
    elif name == "views":
        counted(names, 0, "no names")
        refresh_views(".")
    return 0


def main(argv=None):
    parser = cli.Parser(prog=PROG)
    parser.add_argument("step", choices=STEPS)
    parser.add_argument("names", nargs="*")
    args = parser.parse_args(argv)
    return cli.guarded(PROG, step, args.step, args.names)


if __name__ == "__main__":
    sys.exit(main())
