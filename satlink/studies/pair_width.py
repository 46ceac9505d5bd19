# Buffer pair width study
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from os import cpu_count
from pathlib import Path

from satlink import cells, corners
from satlink.benches import cml
from satlink.char import ngspice

# Bracket the drawn width
WIDTHS = [4.2, 4.6, 5.4]
CELL = "satlink_buf_1"


def schematic(width, fingers):
    """The buffer's schematic with another pair width, taps dropped and sub! on VSS, for ngspice."""
    # Drop taps and sub!
    text = cells.circuit(CELL).spice().replace("sub!", "VSS")
    lines = [line for line in text.splitlines() if not line.startswith("R")]

    # Resize both pair devices
    pattern = re.compile(r"^(XM[12] .*) w=\S+ l=0.13u ng=\d+$")
    if sum(bool(pattern.match(line)) for line in lines) != 2:
        raise ValueError("the schematic has not exactly two pair devices to resize")
    changed = [pattern.sub(rf"\1 w={width}u l=0.13u ng={fingers}", line) for line in lines]
    return "\n".join(changed) + "\n"


def one(width, corner_name, folder):
    """Simulate one pair width at one corner in its own folder."""
    corner = corners.corner(corner_name)
    folder = Path(folder) / f"w{width}_{corner_name}"
    folder.mkdir(parents=True, exist_ok=True)

    # Write netlist and header
    netlist = folder / "buffer.spice"
    netlist.write_text(schematic(width, 4))
    header = folder / "header.spice"
    header.write_text("\n".join(ngspice.header(corner)) + "\n")

    # Run the CML bench
    return width, corner_name, cml.run(CELL, header.resolve(), netlist.resolve(), corner.vdd, folder, f"pair width {width} um {corner_name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m satlink.studies.pair_width")
    parser.add_argument("--folder", default="build/studies/pair_width")
    args = parser.parse_args(argv)

    # Simulate widths and corners
    jobs = [(width, corner) for width in WIDTHS for corner in corners.CORNERS]
    with ThreadPoolExecutor(max_workers=max(1, cpu_count() or 1)) as pool:
        results = list(pool.map(lambda job: one(*job, args.folder), jobs))

    # Print the table
    print("| Pair width | Corner | Swing (mV) | Tail (uA) | Delay (ps) | fmax (GHz) |")
    print("|---|---|---|---|---|---|")
    for width, corner, found in results:
        print(f"| {width} um | {corner} | {found['swing_mv'][0]:.1f} | {min(found['tail_ua']):.1f} | "
              f"{max(found['delay_ps']):.1f} | {found['fmax_ghz'][0]:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
