# Input pin capacitance, as charge over swing
import json
import statistics
from dataclasses import dataclass
from pathlib import Path

from satlink import cells, corners, fixture
from satlink.char import ngspice

# Give each state a window: the other pairs move at its start, the measured pair toggles SETTLE_PS later
WINDOW_PS = 400
SETTLE_PS = 200
EDGE_PS = 50
BIAS_STEP = 0.05


@dataclass(frozen=True)
class Drive:
    """The source of VBN: level above net while another input is measured, and low to high in VBN's own window.

    lines are what the deck adds for net, such as a bias cell that drives it.
    """

    level: float
    low: float
    high: float
    net: str = "0"
    lines: tuple = ()

    @classmethod
    def about(cls, level, net="0", lines=()):
        """A drive that steps VBN by BIAS_STEP about its level."""
        return cls(level, level - BIAS_STEP / 2, level + BIAS_STEP / 2, net, tuple(lines))



def pairs(circuit):
    """Differential input pairs (X, X_N) and single inputs of a cell."""
    inputs = [port for port in circuit.ports if circuit.direction(port) == "input"]
    paired = [(port, f"{port}_N") for port in inputs if f"{port}_N" in inputs]
    used = {name for pair in paired for name in pair}
    singles = [port for port in inputs if port not in used]
    return paired, singles


def windows(paired, singles):
    """The measured input of each window and the state of every pair in it, as True where the true side is high.

    Each pair toggles once in every state of the other pairs, so that a latch's data pins are measured both while it
    holds and while it passes, and each single input steps once with every pair low.
    """
    found = []
    for index, (true, _) in enumerate(paired):
        others = [pair[0] for k, pair in enumerate(paired) if k != index]
        for code in range(2 ** len(others)):
            state = {other: bool(code >> bit & 1) for bit, other in enumerate(others)}
            found.append((true, {**state, true: False}))
    found += [(single, {pair[0]: False for pair in paired}) for single in singles]
    return found


def deck(cell, corner, netlist, drive, header=None, probes=()):
    """A deck of every window of a cell, and the (port, window) of each capacitance that it prints.

    header gives the lines that load the models, by default the corner's; probes are more control lines, in which {end}
    stands for the end of the last window.
    """
    circuit = cells.circuit(cell)
    paired, singles = pairs(circuit)
    undriven = [single for single in singles if single != "VBN"]
    if undriven:
        raise ngspice.SimulationError(f"{cell}: the deck has no source for the single input {undriven[0]}")
    low, high = corner.low, corner.vdd
    lines = [f"* pin capacitance of {cell} at {corner.name}"] + (ngspice.header(corner) if header is None else list(header))
    lines += [f".include {Path(netlist).resolve()}", f"vdd VDD 0 {corner.vdd}", "vss VSS 0 0", *drive.lines]

    # Step each pair into each window's state, and toggle the measured pair or step VBN about its level
    schedule = windows(paired, singles)
    levels = {true: [] for true, _ in paired}
    steps = {single: [] for single in singles}
    measures = []
    for number, (measured, state) in enumerate(schedule):
        begin = number * WINDOW_PS
        toggle = begin + SETTLE_PS
        for true, _ in paired:
            levels[true].append((begin, high if state[true] else low))
            if true == measured:
                levels[true].append((toggle, high))
        for single in singles:
            steps[single].append((begin, drive.low if single == measured else drive.level))
            if single == measured:
                steps[single].append((toggle, drive.high))
        window = (toggle - EDGE_PS // 2, toggle + WINDOW_PS - SETTLE_PS - EDGE_PS)
        if measured in levels:
            complement = f"{measured}_N"
            measures += [(measured, number, *window, high - low), (complement, number, *window, low - high)]
        else:
            measures.append((measured, number, *window, None))

    # Write each source as a piecewise-linear wave with edges of EDGE_PS
    def pwl(points, other=None):
        words, level = [], points[0][1]
        for time, value in points:
            value = other(value) if other else value
            if time == 0:
                words += ["0", f"{value:.6g}"]
            else:
                words += [f"{time}p", f"{level:.6g}", f"{time + EDGE_PS}p", f"{value:.6g}"]
            level = value
        return f"pwl({' '.join(words)})"

    for true, complement in paired:
        lines.append(f"v{true} {true} 0 {pwl(levels[true])}")
        lines.append(f"v{complement} {complement} 0 {pwl(levels[true], lambda value: low + high - value)}")
    for single in singles:
        lines.append(f"v{single} {single} {drive.net} {pwl(steps[single])}")
    lines.append(f"x1 {' '.join(circuit.ports)} {cell}")

    # Take each window's charge over swing, VBN's swing as read at the pin
    stop = len(schedule) * WINDOW_PS
    control = ngspice.transient("0.5p", f"{stop}p")
    for port, number, t1, t2, swing in measures:
        control.append(f"meas tran q_{port}_{number} integ i(v{port}) from={t1}p to={t2}p")
        if swing is None:
            control += [f"meas tran from_{port}_{number} find v({port}) at={t1}p",
                        f"meas tran to_{port}_{number} find v({port}) at={t2}p"]
            swing = f"to_{port}_{number} - from_{port}_{number}"
        control.append(f"let cap_{port}_{number} = -1e15 * q_{port}_{number} / ({swing})")
        control.append(f"print cap_{port}_{number}")
    control += [line.format(end=f"{measures[-1][3]}p") for line in probes]
    return "\n".join(lines + ngspice.control(control)), [(port, number) for port, number, *_ in measures]


def means(output, measured, name):
    """Each pin's mean capacitance over the windows it was measured in, after checking every one."""
    found = ngspice.values(output, [f"cap_{port}_{number}" for port, number in measured])
    bad = {f"{port} in window {number + 1}": found[f"cap_{port}_{number}"] for port, number in measured
           if not 0 < found[f"cap_{port}_{number}"] < 1000}
    if bad:
        raise ngspice.SimulationError(f"{name}: pin capacitances {bad} fF are out of range")
    ports = list(dict.fromkeys(port for port, _ in measured))
    return {port: round(statistics.mean(found[f"cap_{p}_{n}"] for p, n in measured if p == port), 4) for port in ports}


def bias_deck(corner, netlist):
    """The extracted bias cell alone at its operating point, printing VBN and its replica's output."""
    bias = fixture.BiasCell.from_netlist(netlist)
    lines = [f"* operating point of {fixture.BIAS} at {corner.name}"] + ngspice.header(corner)
    lines += [f".include {Path(netlist).resolve()}", f"vdd VDD 0 {corner.vdd}", "vss VSS 0 0", *bias.lines, bias.nodeset(corner.vdd)]
    control = ["op", f"let vbn = v({bias.net})", f"let replica = {bias.difference}", "print vbn replica"]
    return "\n".join(lines + ngspice.control(control)), bias


def bias_level(corner, netlist, folder):
    """VBN at the extracted bias cell's operating point, after checking that its replica regulates."""
    if not Path(netlist).is_file():
        raise ngspice.SimulationError(f"no extracted netlist {netlist} of {fixture.BIAS}")
    text, bias = bias_deck(corner, netlist)
    output = ngspice.simulate(f"pincap {fixture.BIAS} {corner.name}: operating point", text, Path(folder) / "bias")
    found = ngspice.values(output, ["vbn", "replica"])
    bias.check(found["replica"], corner.vdd, f"at {corner.name}")
    return found["vbn"]


def measure(cell, corner_name, netlist, bias_netlist, folder):
    """Each input's capacitance in fF, with VBN at the bias cell's operating point, and that VBN in volts."""
    corner = corners.corner(corner_name)
    cells.circuit(cell)
    if not Path(netlist).is_file():
        raise ngspice.SimulationError(f"no extracted netlist {netlist}")

    # A cell with no inputs, such as the bias cell, has no capacitance to measure
    paired, singles = pairs(cells.circuit(cell))
    if not paired and not singles:
        return {}, None

    # Hold VBN where the bias cell sets it, and step it about that level for its own figure
    level = bias_level(corner, bias_netlist, folder)
    text, measured = deck(cell, corner, netlist, Drive.about(level))
    output = ngspice.simulate(f"pincap {cell} {corner_name}: transient 1 of 1", text, Path(folder) / "transient")
    return means(output, measured, f"{cell} at {corner_name}"), level


def write(cell, corner_name, netlist, bias_netlist, out_dir):
    folder = Path(out_dir) / "runs" / f"pincap.{cell}.{corner_name}"
    caps, level = measure(cell, corner_name, netlist, bias_netlist, folder)
    path = Path(out_dir) / f"{cell}.{corner_name}.json"
    # Make the folder here, because a cell with no input pin runs nothing that would make it
    path.parent.mkdir(parents=True, exist_ok=True)
    table = {"cell": cell, "corner": corner_name, "vbn_v": None if level is None else round(level, 6), "capacitance_ff": caps}
    path.write_text(json.dumps(table, indent=1) + "\n")
    return path
