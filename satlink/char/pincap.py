# Input pin capacitance, as charge over swing
import json
from pathlib import Path

from satlink import cells, corners
from satlink.char import ngspice

WINDOW_PS = 250
EDGE_PS = 50
BIAS_STEP = 0.05
BIAS_LEVEL = 0.60


def pairs(circuit):
    """Differential input pairs (X, X_N) and single inputs of a cell."""
    inputs = [port for port in circuit.ports if circuit.direction(port) == "input"]
    paired = [(port, f"{port}_N") for port in inputs if f"{port}_N" in inputs]
    used = {name for pair in paired for name in pair}
    singles = [port for port in inputs if port not in used]
    return paired, singles


def deck(cell, corner, netlist):
    circuit = cells.circuit(cell)
    paired, singles = pairs(circuit)
    low, high = corner.low, corner.vdd
    lines = [f"* pin capacitance of {cell} at {corner.name}"] + ngspice.header(corner)
    lines += [f".include {Path(netlist).resolve()}", f"vdd VDD 0 {corner.vdd}", "vss VSS 0 0"]
    measures = []
    start = EDGE_PS
    for true, complement in paired:
        t1, t2 = start, start + EDGE_PS
        lines.append(f"v{true} {true} 0 pwl(0 {low} {t1}p {low} {t2}p {high})")
        lines.append(f"v{complement} {complement} 0 pwl(0 {high} {t1}p {high} {t2}p {low})")
        measures.append((true, start - EDGE_PS // 2, start + WINDOW_PS - EDGE_PS, high - low))
        measures.append((complement, start - EDGE_PS // 2, start + WINDOW_PS - EDGE_PS, low - high))
        start += WINDOW_PS
    for single in singles:
        t1, t2 = start, start + EDGE_PS
        lines.append(f"v{single} {single} 0 pwl(0 {BIAS_LEVEL} {t1}p {BIAS_LEVEL} {t2}p {BIAS_LEVEL + BIAS_STEP})")
        measures.append((single, start - EDGE_PS // 2, start + WINDOW_PS - EDGE_PS, BIAS_STEP))
        start += WINDOW_PS
    lines.append(f"x1 {' '.join(circuit.ports)} {cell}")
    control = ngspice.transient("0.5p", f"{start}p")
    for port, t1, t2, swing in measures:
        control.append(f"meas tran q_{port} integ i(v{port}) from={t1}p to={t2}p")
        control.append(f"let cap_{port} = -1e15 * q_{port} / ({swing})")
        control.append(f"print cap_{port}")
    return "\n".join(lines + ngspice.control(control)), [port for port, *_ in measures]


def measure(cell, corner_name, netlist, folder):
    corner = corners.corner(corner_name)
    cells.circuit(cell)
    if not Path(netlist).is_file():
        raise ngspice.SimulationError(f"no extracted netlist {netlist}")

    text, ports = deck(cell, corner, netlist)
    output = ngspice.simulate(f"pincap {cell} {corner_name}: transient 1 of 1", text, folder)
    found = ngspice.values(output, [f"cap_{port}" for port in ports])
    caps = {port: round(found[f"cap_{port}"], 4) for port in ports}
    bad = {port: value for port, value in caps.items() if not 0 < value < 1000}
    if bad:
        raise ngspice.SimulationError(f"{cell} at {corner_name}: pin capacitances {bad} fF are out of range")
    return caps


def write(cell, corner_name, netlist, out_dir):
    folder = Path(out_dir) / "runs" / f"pincap.{cell}.{corner_name}"
    caps = measure(cell, corner_name, netlist, folder)
    path = Path(out_dir) / f"{cell}.{corner_name}.json"
    path.write_text(json.dumps({"cell": cell, "corner": corner_name, "capacitance_ff": caps}, indent=1) + "\n")
    return path
