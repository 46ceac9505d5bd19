# Bench of the Liberty pin capacitances
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from satlink import cells, cli, corners, fixture
from satlink.benches import cml, measure
from satlink.char import ngspice, pincap

PROG = "python3 -m satlink.benches.pincap"
# Judge the Liberty file that the corner names, the copy that users take
LIBERTY = "lib/satlink_{corner}.lib"
# Name the bias cell's net apart from the cell's VBN pin, which a source in series steps for VBN's own figure
BIAS_NUMBER = 1


class PincapError(measure.MeasureError):
    pass


def group(text, start):
    """The body of a Liberty group whose opening brace ends just before start, up to its closing brace."""
    depth = 1
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise PincapError("a Liberty group has no closing brace")


def capacitances(path, cell, ports):
    """The capacitance of each of ports of a cell in a Liberty file, in fF."""
    path = Path(path)
    if not path.is_file():
        raise PincapError(f"no Liberty file {path}")
    text = path.read_text()
    if not re.search(r"^\s*capacitive_load_unit\s*\(\s*1\s*,\s*ff\s*\)\s*;", text, re.M):
        raise PincapError(f"{path} gives no capacitive_load_unit (1, ff)")

    # Find the cell's group
    found = [match for match in re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text, re.M) if match.group(1) == cell]
    if len(found) != 1:
        raise PincapError(f"{path} holds {len(found)} groups of {cell}, not one")
    body = group(text, found[0].end())

    # Read each pin's one capacitance
    caps = {}
    for match in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
        if match.group(1) not in ports:
            continue
        if match.group(1) in caps:
            raise PincapError(f"{path}: {cell} gives pin {match.group(1)} twice")
        values = re.findall(r"^\s*capacitance\s*:\s*([^;]*);", group(body, match.end()), re.M)
        if len(values) != 1:
            raise PincapError(f"{path}: {cell} pin {match.group(1)} gives {len(values)} capacitances, not one")
        try:
            value = float(values[0])
        except ValueError as error:
            raise PincapError(f"{path}: {cell} pin {match.group(1)} capacitance '{values[0].strip()}' is not a number") from error
        if not (math.isfinite(value) and value > 0):
            raise PincapError(f"{path}: {cell} pin {match.group(1)} capacitance {values[0].strip()} is no positive number")
        caps[match.group(1)] = value
    missing = [port for port in ports if port not in caps]
    if missing:
        raise PincapError(f"{path}: {cell} has no pin {missing[0]}")
    return caps


def error_pct(liberty, simulated):
    """How far the Liberty figure lies above the simulated one, in percent of the simulated one."""
    return 100 * (liberty - simulated) / simulated


def inputs(cell):
    paired, singles = pincap.pairs(cells.circuit(cell))
    return [port for pair in paired for port in pair] + singles


def deck(cell, corner, header, netlist, vdd):
    """The characteriser's windows of a cell with VBN from the bias cell, stepped about it through a series source
    for VBN's own figure; returns the text, the measured windows and the bias cell."""
    bias = fixture.BiasCell.from_netlist(netlist).another(BIAS_NUMBER)
    drive = pincap.Drive.about(0.0, bias.net, [*bias.lines, bias.nodeset(vdd)])
    probes = [f"let replica_wave = {bias.difference}", "meas tran replica find replica_wave at={end}"]
    text, measured = pincap.deck(cell, corner, netlist, drive, [f".include {header}"], probes)
    return text, measured, bias


def simulate(cell, corner, header, netlist, vdd, folder):
    """Each input's capacitance of a cell with VBN from the bias cell, after checking that the bias cell regulates."""
    text, measured, bias = deck(cell, corner, header, netlist, vdd)
    output = ngspice.simulate(f"pincap {corner.name}: {cell}", text, folder, sys.stderr)
    bias.check(ngspice.values(output, ["replica"])["replica"], vdd, f"at the end of {cell}'s run")
    return pincap.means(output, measured, f"{cell} at {corner.name}")


def judge(liberty_path, simulated):
    """Each pin's error of the Liberty file against the simulated capacitances, cell by cell, and the lines that
    report them."""
    errors, lines = [], []
    for cell, caps in simulated.items():
        written = capacitances(liberty_path, cell, list(caps))
        for port, value in caps.items():
            errors.append(error_pct(written[port], value))
            lines.append(f"{cell} {port}: Liberty {written[port]:.4g} fF, simulated {value:.4g} fF, {errors[-1]:+.2f}%")
    return {"error_pct": errors}, lines


def run(header, netlist, vdd, folder, corner_name, library=LIBERTY, threads=None):
    """Simulate every cell with inputs side by side and judge the corner's Liberty file against them."""
    corner = corners.corner(corner_name)
    if abs(corner.vdd - vdd) > 1e-9:
        raise PincapError(f"SIGNOFF_VDD = {vdd:g} V, while the corner {corner_name} runs at {corner.vdd:g} V")
    measured = [cell for cell in cells.CELLS if inputs(cell)]

    def one(cell):
        return simulate(cell, corner, header, netlist, vdd, Path(folder) / cell)

    with ThreadPoolExecutor(max_workers=min(threads or cml.workers(), len(measured))) as pool:
        simulated = dict(zip(measured, pool.map(one, measured)))
    found, lines = judge(library.format(corner=corner_name), simulated)
    for line in lines:
        print(f"pincap {corner_name}: {line}", file=sys.stderr)
    return found


def main(argv=None):
    """Run as a signoff bench command and print each pin's error as 'error_pct = number'."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print(f"{PROG}: usage: {PROG}", file=sys.stderr)
        return 2
    found = cml.environment(PROG)
    if found is None:
        return 2
    header, netlist, vdd, folder = found
    if not os.environ.get("SIGNOFF_CORNER"):
        print(f"{PROG}: SIGNOFF_CORNER is not set; signoff sets it", file=sys.stderr)
        return 2

    def figures():
        cml.print_figures(run(header, netlist, vdd, folder, os.environ["SIGNOFF_CORNER"]))
        return 0

    return cli.guarded(PROG, figures)


if __name__ == "__main__":
    sys.exit(main())
