# Second checks of the bench figures
import csv
import math
import re
import sys
from pathlib import Path

from satlink import SatlinkError, cells, cli, corners, fixture, tech
from satlink.benches import bias, cml, divider, latch, measure, mux2, term
from satlink.char import ngspice
from satlink.circuit import Mos, Rppd

RING_STAGES = 5
RING_NS = 3.0
TOLERANCE = 0.15
# Hold every tail within 5% of the replica's
TAIL_TOLERANCE = 0.05
# Check fmax in a longer chain, 5% below and above it
# Keep each longer chain within one bias cell's 32 tails: 30 buffers and their load and end cells, or a clock chain
# of 28 buffers and the divider's two latches
LONG_CHAIN = 30
LONG_CLOCK_CHAIN = 28
FMAX_MARGIN = 0.05
# Hold the latch's core tail within 2% of its supply less the pre-stage's tail, which leakage alone separates
SUPPLY_TOLERANCE = 0.02
VALUES = "build/signoff/satlink/spec/values.csv"
LATCH_LOG = "build/signoff/satlink/spec/latch/tt/command.log"
MUX_LOG = "build/signoff/satlink/spec/mux2/tt/command.log"
# The bias and termination benches' logs, under the sign-off run's spec folder
SPEC = "build/signoff/satlink/spec"
# Branches that draw the bias cell's current from VDD, by the schematic's devices
BIAS_BRANCHES = ["RR1", "RR2", "RD1", "MBP", "MAT", "MF1", "MF2"]
# Take the overshoot that a second-order loop of the measured phase margin gives within this share
OVERSHOOT_TOLERANCE = 0.35
# Hold the bias cell's VBN within 2% of the ideal fixture's at each corner
VBN_TOLERANCE = 0.02

# Hold each termination side within 2% of its sheet and head resistance, which the rppd model adds up to 0.1%
TERM_TOLERANCE = 0.02
RES_MODELS = tech.KIT / "libs.tech" / "ngspice" / "models"
# Count the model's temperature coefficients from ngspice's default TNOM, which the kit's rppd model keeps
NOMINAL_C = 27.0

PROG = "python -m satlink.benches.crosscheck"
SIMULATIONS = 4


class CrossCheckError(SatlinkError, ValueError):
    pass


def read_values(path, corner):
    """Figures of one corner from signoff's values.csv, each row's worst value."""
    path = Path(path)
    if not path.is_file():
        raise CrossCheckError(f"no {path}; run signoff first")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossCheckError(f"{path} has no row, where and value columns")
        for record in reader:
            if record["where"] != corner:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise CrossCheckError(f"{path}: {record['row']} = {record['value']!r} is not a number") from error
            rows.setdefault(record["row"], []).append(value)
    return rows


def worst(rows, name, pick):
    if name not in rows:
        raise CrossCheckError(f"no {name} figure in the sign-off values")
    return pick(rows[name])


def agree(measured, expected, tolerance=TOLERANCE):
    """Ratio of a figure to its second value, and whether it lies within the tolerance."""
    measured = measure.finite("measured", measured)
    expected = measure.finite("expected", expected)
    if expected <= 0:
        raise CrossCheckError(f"the expected value {expected} is not positive")
    ratio = measured / expected
    # Allow for rounding so that both limits count as agreeing
    return abs(ratio - 1) <= tolerance + 1e-12, ratio


def ring(deck, vdd, add):
    """Wire RING_STAGES cells into a ring that inverts once, each added by add(n, pins), started from a held state,
    and return the deck's text that measures one period."""
    low, high = cml.levels(vdd)
    nets = [(f"r{n}", f"rn{n}") for n in range(RING_STAGES)]
    for n in range(RING_STAGES):
        a, a_n = nets[n]
        y, y_n = nets[(n + 1) % RING_STAGES]
        # Cross the last stage's outputs to make the ring invert once
        if n == RING_STAGES - 1:
            y, y_n = y_n, y
        add(n, {"A": a, "A_N": a_n, "Y": y, "Y_N": y_n})
        deck.wiring(a, a_n)
    deck.lines.append(f".ic v(r0)={high} v(rn0)={low}")
    control = [*ngspice.transient(f"{cml.STEP_PS}p", f"{RING_NS}n", f"{cml.STEP_PS}p"), "let ring = v(r0) - v(rn0)",
               "meas tran ring_t1 when ring=0 rise=3", "meas tran ring_t2 when ring=0 rise=4"]
    return deck.text(control)


def ring_deck(cell, header, netlist, vdd, includes=()):
    deck = cml.Deck(f"ring of {RING_STAGES} {cell}", cell, header, netlist, vdd, includes=includes)
    return ring(deck, vdd, lambda n, pins: deck.instance(f"ring{n}", pins))


def alone_deck(cell, header, netlist, bias_netlist, vdd):
    """One cell at the replica's input levels, alone on the bias cell, its tail current taken at its VSS."""
    low, high = cml.levels(vdd)
    source = fixture.BiasCell.from_netlist(bias_netlist)
    nets = {"A": "VDD", "A_N": "a_n", "Y": "y", "Y_N": "y_n", "VBN": "VBN", "VDD": "VDD", "VSS": "vss_alone"}
    lines = [f"* one {cell} alone on {fixture.BIAS}", f".include {header}", f".include {netlist}", f".include {bias_netlist}",
             f"vdd VDD 0 {vdd}", "vss VSS 0 0", *source.lines, source.nodeset(vdd), f"va_n a_n 0 {low}", "vtail vss_alone VSS 0",
             f"xalone {' '.join(nets[port] for port in cells.circuit(cell).ports)} {cell}", f"cw_y y 0 {cml.WIRING_FF}f",
             f"cw_yn y_n 0 {cml.WIRING_FF}f"]
    control = ["op", "let tail = i(vtail)", f"let replica_difference = {source.difference}", "print tail replica_difference"]
    text = "\n".join(lines + ngspice.control(control))
    fixture.check_bias(text, {name: cells.circuit(name).ports for name in cells.CELLS})
    return text


def replica_deck(vdd, header):
    """The fixture's loop alone, with nothing else on VBN."""
    lines = ["* replica loop alone", f".include {header}", f"vdd VDD 0 {vdd}", "vss VSS 0 0"] + fixture.LINES + [fixture.nodeset(vdd)]
    control = ["op", f"let replica_difference = {fixture.DIFFERENCE}", f"let replica_tail = {fixture.TAIL}", "let vbn = v(VBN)",
               "print replica_difference replica_tail vbn"]
    return "\n".join(lines + ngspice.control(control))


def check(cell, corner_name, values_path, netlist, folder):
    """Compare swing, tail current, delay and fmax with hand calculations and second simulations."""
    corner = corners.corner(corner_name)
    if corner_name != "tt":
        raise CrossCheckError("the hand values hold at tt, where rppd has its typical sheet resistance")
    rows = read_values(values_path, corner_name)
    prefix = cell.removeprefix("satlink_").removesuffix("_1")
    swing = worst(rows, f"{prefix}_swing", min)
    tail = worst(rows, f"{prefix}_tail", min)
    steering = worst(rows, f"{prefix}_steering", min)
    delay = worst(rows, f"{prefix}_delay", max)
    fmax = worst(rows, f"{prefix}_fmax", min)
    header = (Path(folder) / "header.spice").resolve()
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(ngspice.header(corner)) + "\n")
    results = []

    # Swing against (2s - 1) I R, with the load's typical resistance
    load = next(device for device in cells.circuit(cell).devices if device.name == "R1")
    expected = (2 * steering / 100 - 1) * tail * 1e-6 * load.ohms * 1e3
    ok, ratio = agree(swing, expected)
    results.append(("swing_mv", swing, f"(2s - 1) I R with s = {steering:.2f}% and R1 = {load.ohms:.0f} ohm ({expected:.1f} mV)", ratio, ok))

    # Print progress on stderr, because stdout carries the comparisons
    title = f"crosscheck {cell} {corner_name}"

    # Tail current against one cell alone on the bias cell, its inputs at the replica's levels
    bias_netlist = Path(netlist).with_name(f"{fixture.BIAS}.spice")
    deck = alone_deck(cell, header, netlist, bias_netlist, corner.vdd)
    output = ngspice.simulate(f"{title}: one cell alone 1 of {SIMULATIONS}", deck, Path(folder) / "alone", sys.stderr)
    alone = ngspice.values(output, ["tail", "replica_difference"])
    fixture.CELL.check(alone["replica_difference"], corner.vdd, "with one cell")
    reference = 1e6 * abs(alone["tail"])
    ok, ratio = agree(tail, reference, TAIL_TOLERANCE)
    results.append(("tail_ua", tail, f"one cell alone on the bias cell ({reference:.1f} uA)", ratio, ok))

    # Delay against a ring of like cells
    output = ngspice.simulate(f"{title}: ring 2 of {SIMULATIONS}", ring_deck(cell, header, netlist, corner.vdd, [bias_netlist]),
                              Path(folder) / "ring", sys.stderr)
    times = ngspice.values(output, ["ring_t1", "ring_t2"])
    period = measure.delay(times["ring_t1"], times["ring_t2"], "ring period")
    stage = 1e12 * period / (2 * RING_STAGES)
    ok, ratio = agree(delay, stage)
    results.append(("delay_ps", delay, f"ring period / {2 * RING_STAGES} ({stage:.1f} ps)", ratio, ok))

    # fmax against a longer chain 5% below and above it, each run until settled as the bench runs its chains
    frequencies = [round((1 - FMAX_MARGIN) * fmax, 4), round((1 + FMAX_MARGIN) * fmax, 4)]
    chains = cml.run_chains(cell, header, netlist, corner.vdd, frequencies, Path(folder) / "chains",
                            f"{title}: {LONG_CHAIN}-cell chains 3 and 4 of {SIMULATIONS}", "chain", cells_in_chain=LONG_CHAIN,
                            includes=[bias_netlist])
    below, above = (chains[frequency] for frequency in frequencies)
    ok = below.passes and not above.passes
    results.append(("fmax_ghz", fmax, f"{below.least_mv:.0f} mV at {frequencies[0]:g} GHz, {above.least_mv:.0f} mV at "
                    f"{frequencies[1]:g} GHz, {LONG_CHAIN} cells", below.least_mv / cml.FMAX_LIMIT_MV, ok))
    return results


def read_log(path):
    """Every 'name = number' line of a bench's log, each name's values in the order printed."""
    path = Path(path)
    if not path.is_file():
        raise CrossCheckError(f"no bench log {path}; run signoff first")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                found.setdefault(words[0], []).append(measure.finite(words[0], float(words[2])))
            except ValueError as error:
                raise CrossCheckError(f"{path}: {line.strip()} is no figure") from error
    return found


def check_latch(corner_name, log_path, netlist, buffer_netlist, folder):
    """Compare the latch's swing, tail current and fmax with hand calculations and a second simulation.

    The bench prints each DC state's swing, steering, supply and tails in one order (the core's tail, then the
    pre-stage's), so the comparisons pair them state by state.
    """
    corner = corners.corner(corner_name)
    if corner_name != "tt":
        raise CrossCheckError("the hand values hold at tt, where rppd has its typical sheet resistance")
    figures = read_log(log_path)
    for name in ("swing_mv", "steer_pct", "tail_ua", "supply_ua", "fmax_ghz"):
        if name not in figures:
            raise CrossCheckError(f"{log_path} prints no {name}")
    states = len(figures["swing_mv"])
    if not states or any(len(figures[name]) != states for name in ("steer_pct", "supply_ua")) or len(figures["tail_ua"]) != 2 * states:
        raise CrossCheckError(f"{log_path} prints {states} swings, {len(figures['steer_pct'])} steerings, "
                              f"{len(figures['supply_ua'])} supplies and {len(figures['tail_ua'])} tails, not one of each and two tails a state")
    header = (Path(folder) / "header.spice").resolve()
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(ngspice.header(corner)) + "\n")
    results = []

    # Swing against (2s - 1) I R in each state, the worst ratio reported
    ohms = cells.circuit(latch.LATCH).device("R1").ohms
    pairs = []
    for k in range(states):
        core = figures["tail_ua"][2 * k]
        expected = (2 * figures["steer_pct"][k] / 100 - 1) * core * 1e-6 * ohms * 1e3
        pairs.append((figures["swing_mv"][k], expected, agree(figures["swing_mv"][k], expected)))
    swing, expected, (ok, ratio) = max(pairs, key=lambda pair: abs(pair[2][1] - 1))
    ok = all(pair[2][0] for pair in pairs)
    results.append(("swing_mv", swing, f"(2s - 1) I R with R1 = {ohms:.0f} ohm ({expected:.1f} mV), the furthest of {states} states", ratio, ok))

    # Core tail against the supply less the pre-stage's tail, in each state
    pairs = []
    for k in range(states):
        core, prestage = figures["tail_ua"][2 * k], figures["tail_ua"][2 * k + 1]
        expected = figures["supply_ua"][k] - prestage
        pairs.append((core, expected, agree(core, expected, SUPPLY_TOLERANCE)))
    core, expected, (ok, ratio) = max(pairs, key=lambda pair: abs(pair[2][1] - 1))
    ok = all(pair[2][0] for pair in pairs)
    results.append(("tail_ua", core, f"the supply less the pre-stage's tail ({expected:.1f} uA), the furthest of {states} states", ratio, ok))

    # fmax against dividers clocked through a longer chain, 5% below and above it
    fmax = min(figures["fmax_ghz"])
    frequencies = [round((1 - FMAX_MARGIN) * fmax, 4), round((1 + FMAX_MARGIN) * fmax, 4)]
    runs = latch.run_dividers(header, str(buffer_netlist), corner.vdd, frequencies, Path(folder) / "dividers",
                              f"crosscheck {latch.LATCH} {corner_name}: dividers clocked through {LONG_CLOCK_CHAIN} buffers", "divider",
                              includes=[netlist, Path(netlist).with_name(f"{fixture.BIAS}.spice")], cells_in_chain=LONG_CLOCK_CHAIN)
    below, above = (runs[frequency][2] for frequency in frequencies)
    ok = below.divides and not above.divides
    results.append(("fmax_ghz", fmax, f"{'divides' if below.divides else 'does not divide'} at {frequencies[0]:g} GHz, "
                    f"{'divides' if above.divides else 'does not divide'} at {frequencies[1]:g} GHz, clock through {LONG_CLOCK_CHAIN} buffers",
                    below.least_swing_mv / divider.LEAST_MV, ok))
    return results


def mux_ring_deck(header, netlist, vdd, includes):
    """A ring of RING_STAGES multiplexers through A, the select and B held low by buffers, started from a held state."""
    deck = mux2.MuxDeck(f"ring of {RING_STAGES} {mux2.MUX} through A", header, netlist, vdd, includes)
    held = {name: deck.held(f"r{name.lower()}", 0) for name in ("S", "B")}

    def add(n, pins):
        for name, (true, complement) in held.items():
            pins.update({name: true, f"{name}_N": complement})
        deck.add(mux2.MUX, f"ring{n}", pins, (0, n))

    return ring(deck, vdd, add)


def buffer_into_mux_deck(header, netlist, vdd, includes):
    """A chain of buffers whose last one drives a multiplexer's A pins, as a multiplexer drives the next in the
    bench's data chain, the select and B held low; run as the bench runs its delay chains."""
    low, high = cml.levels(vdd)
    deck = mux2.MuxDeck(f"buffers at {mux2.DELAY_GHZ:g} GHz into the A pins of {mux2.MUX}", header, netlist, vdd, includes)
    held = {name: deck.held(f"l{name.lower()}", 0) for name in ("S", "B")}
    source = cml.square(low, high, mux2.DELAY_GHZ)
    stages = [("y_0", "yn_0")]
    deck.lines += [f"va y_0 0 {source[0]}", f"van yn_0 0 {source[1]}"]
    for k in range(1, mux2.DELAY_CELLS + 1):
        stages.append((f"y_{k}", f"yn_{k}"))
        deck.lines.append(f".nodeset v(y_{k})={low} v(yn_{k})={high}")
        deck.add(mux2.BUFFER, f"b{k}", {"A": stages[k - 1][0], "A_N": stages[k - 1][1], "Y": stages[k][0], "Y_N": stages[k][1]},
                 (0, mux2.DELAY_CELLS - k))
        deck.wiring(*stages[k])

    # Load the last buffer with a multiplexer, loaded in turn by a like one
    last = stages[-1]
    for name, inputs, outputs in (("load", last, ("q", "qn")), ("end", ("q", "qn"), ("q2", "qn2"))):
        pins = {"A": inputs[0], "A_N": inputs[1], "Y": outputs[0], "Y_N": outputs[1]}
        for held_name, (true, complement) in held.items():
            pins.update({held_name: true, f"{held_name}_N": complement})
        deck.add(mux2.MUX, name, pins, (0, -1))
    deck.wiring("q", "qn")
    deck.lines.append(f"bdut_diff dut_diff 0 v=v({last[0]})-v({last[1]})")
    control = cml.settle_control(mux2.DELAY_GHZ, False, last, cml.arrival_ns(mux2.DELAY_CELLS), 1, deck.bias.warmup_ns)
    control += ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                f"wrdata waves.txt {' '.join(cml.probes(mux2.DELAY_CELLS, deck.bias))}"]
    return deck.text(control)


def check_mux2(corner_name, log_path, netlist, folder):
    """Compare the multiplexer's swing, data delay and fmax with hand calculations and second simulations.

    The bench prints each DC vector's swing, steering and tails in one order (the core's tail, then the
    pre-stage's), so the swing's comparison pairs them vector by vector.
    """
    corner = corners.corner(corner_name)
    if corner_name != "tt":
        raise CrossCheckError("the hand values hold at tt, where rppd has its typical sheet resistance")
    figures = read_log(log_path)
    for name in ("swing_mv", "steer_pct", "tail_ua", "delay_ps", "fmax_ghz"):
        if name not in figures:
            raise CrossCheckError(f"{log_path} prints no {name}")
    states = len(figures["swing_mv"])
    if not states or len(figures["steer_pct"]) != states or len(figures["tail_ua"]) != 2 * states:
        raise CrossCheckError(f"{log_path} prints {states} swings, {len(figures['steer_pct'])} steerings and "
                              f"{len(figures['tail_ua'])} tails, not one of each and two tails a vector")
    header = (Path(folder) / "header.spice").resolve()
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(ngspice.header(corner)) + "\n")
    includes = [Path(netlist).with_name(f"{name}.spice") for name in (mux2.BUFFER, fixture.BIAS)]
    title = f"crosscheck {mux2.MUX} {corner_name}"
    results = []

    # Swing against (2s - 1) I R in each vector, the worst ratio reported
    ohms = cells.circuit(mux2.MUX).device("R1").ohms
    pairs = []
    for k in range(states):
        expected = (2 * figures["steer_pct"][k] / 100 - 1) * figures["tail_ua"][2 * k] * 1e-6 * ohms * 1e3
        pairs.append((figures["swing_mv"][k], expected, agree(figures["swing_mv"][k], expected)))
    swing, expected, (ok, ratio) = max(pairs, key=lambda pair: abs(pair[2][1] - 1))
    ok = all(pair[2][0] for pair in pairs)
    results.append(("swing_mv", swing, f"(2s - 1) I R with R1 = {ohms:.0f} ohm ({expected:.1f} mV), the furthest of {states} DC cases", ratio, ok))

    # Data delay against a ring of like cells through A
    delay = max(figures["delay_ps"])
    output = ngspice.simulate(f"{title}: ring through A", mux_ring_deck(header, netlist, corner.vdd, includes), Path(folder) / "ring", sys.stderr)
    times = ngspice.values(output, ["ring_t1", "ring_t2"])
    stage = 1e12 * measure.delay(times["ring_t1"], times["ring_t2"], "ring period") / (2 * RING_STAGES)
    ok, ratio = agree(delay, stage)
    results.append(("delay_ps", delay, f"ring period / {2 * RING_STAGES} through A ({stage:.1f} ps)", ratio, ok))

    # Data delay against a buffer's into the same load, which must be shorter
    deck = buffer_into_mux_deck(header, netlist, corner.vdd, includes)
    where = Path(folder) / "buffer_into_mux"
    (where / "waves.txt").unlink(missing_ok=True)
    ngspice.simulate(f"{title}: buffers into a multiplexer", deck, where, sys.stderr)
    # Leave the last two stages unmatched, because only the last buffer drives a multiplexer
    chain = cml.read_chain(where, mux2.DELAY_GHZ, corner.vdd, mux2.DELAY_CELLS, mux2.BIAS, 1)
    buffer = max(cml.edge_delays(chain, mux2.DELAY_CELLS))
    results.append(("delay_ps", delay, f"a buffer into the same load ({buffer:.1f} ps), which must be shorter", delay / buffer, buffer < delay))

    # fmax on the select against chains 5% below and above it
    fmax = min(figures["fmax_ghz"])
    frequencies = [round((1 - FMAX_MARGIN) * fmax, 4), round((1 + FMAX_MARGIN) * fmax, 4)]
    drive = mux2.FMAX_DRIVES[mux2.SLOWEST]
    chains = mux2.run_chains(header, netlist, corner.vdd, [(drive, frequency) for frequency in frequencies], Path(folder) / "chains",
                             f"{title}: chains through {drive.toggled}", "chain", includes=includes)
    below, above = (chains[(drive, frequency)] for frequency in frequencies)
    ok = mux2.holds(below) and not mux2.holds(above)
    results.append(("fmax_ghz", fmax, f"{below.least_mv:.0f} mV at {frequencies[0]:g} GHz ({below.before_mv:.0f} mV in the stage before), "
                    f"{above.least_mv:.0f} mV at {frequencies[1]:g} GHz ({above.before_mv:.0f} mV before), {mux2.CHAIN_CELLS} cells through "
                    f"{drive.toggled}, each passing only where its last two stages agree within 1%", below.least_mv / cml.FMAX_LIMIT_MV, ok))
    return results


def bias_schematic():
    """The bias cell's devices as a subcircuit to simulate, each branch from VDD fed through a source of its own.

    The taps are left out, the substrate is VSS and the NWell VDD.
    """
    circuit = cells.circuit(bias.BIAS)
    lines = [f".subckt {bias.BIAS} {' '.join(circuit.ports)}"]
    for device in circuit.devices:
        if isinstance(device, (Mos, Rppd)):
            words = device.spice().replace(" sub! ", " VSS ").replace(" well ", " VDD ").split()
            if device.name in BIAS_BRANCHES:
                # Feed the branch's channel end on VDD through its own source
                channel = (1, 3) if isinstance(device, Mos) else (1, 2)
                ends = [k for k in channel if words[k] == "VDD"]
                if len(ends) != 1:
                    raise CrossCheckError(f"{bias.BIAS}: {device.name} has {len(ends)} channel ends on VDD, not one")
                words[ends[0]] = f"vdd_{device.name.lower()}"
                lines.append(f"v{device.name.lower()} VDD vdd_{device.name.lower()} 0")
            lines.append(" ".join(words))
    missing = [name for name in BIAS_BRANCHES if not any(line.split()[0] == f"v{name.lower()}" for line in lines[1:])]
    if missing:
        raise CrossCheckError(f"{bias.BIAS} has no device {', '.join(missing)}")
    return lines + [f".ends {bias.BIAS}"]


def bias_op_deck(vdd, header):
    """The bias cell's schematic alone, printing VBN, its supply and the current of each branch from VDD."""
    lines = ["* satlink_bias_1 alone", f".include {header}", *bias_schematic(), f"vdd VDD 0 {vdd}", "vss VSS 0 0",
             f"xb VBN REF VDD VSS {bias.BIAS}", f".nodeset v(VBN)={0.39 * vdd:.4g}"]
    control = ["op", "let vbn = v(VBN)", "let supply = -i(vdd)", "print vbn supply"]
    for name in BIAS_BRANCHES:
        control += [f"let branch_{name.lower()} = i(v.xb.v{name.lower()})", f"print branch_{name.lower()}"]
    return "\n".join(lines + ngspice.control(control, klu=False))


def second_order_overshoot(margin_deg):
    """The step overshoot in % of a two-pole loop of a phase margin: its damping by bisection, then exp(-pi z / sqrt(1 - z^2))."""
    margin_deg = measure.finite("phase margin", margin_deg)
    if not 0 < margin_deg < 90:
        raise CrossCheckError(f"a phase margin of {margin_deg:g} degrees has no second-order overshoot")

    def margin(zeta):
        return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))

    low, high = 1e-6, 1 - 1e-9
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if margin(middle) < margin_deg else (low, middle)
    zeta = (low + high) / 2
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def check_bias(spec_folder, folder):
    """Compare the bias cell's supply with the sum of its branches, its overshoot with its phase margin, and its VBN
    with the ideal fixture's at each corner."""
    response = read_log(Path(spec_folder) / "bias" / "tt" / "command.log")
    loop = read_log(Path(spec_folder) / "bias_loop" / "tt" / "command.log")
    for name, found in (("supply_ua", response), ("overshoot_light_pct", response), ("phase_margin_deg", loop)):
        if name not in found:
            raise CrossCheckError(f"the bias benches' logs in {spec_folder} print no {name}")
    if len(loop["phase_margin_deg"]) != len(bias.ENDS):
        raise CrossCheckError(f"the bias loop's log prints {len(loop['phase_margin_deg'])} phase margins, not one a load end")
    results = []
    for corner_name in corners.CORNERS:
        corner = corners.corner(corner_name)
        header = (Path(folder) / corner_name / "header.spice").resolve()
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text("\n".join(ngspice.header(corner)) + "\n")
        title = f"crosscheck {bias.BIAS} {corner_name}"
        output = ngspice.simulate(f"{title}: schematic alone", bias_op_deck(corner.vdd, header), Path(folder) / corner_name / "alone", sys.stderr)
        alone = ngspice.values(output, ["vbn", "supply"] + [f"branch_{name.lower()}" for name in BIAS_BRANCHES])
        output = ngspice.simulate(f"{title}: ideal fixture alone", replica_deck(corner.vdd, header), Path(folder) / corner_name / "fixture", sys.stderr)
        fixture_vbn = ngspice.values(output, ["replica_difference", "vbn"])["vbn"]
        ok, ratio = agree(1000 * alone["vbn"], 1000 * fixture_vbn, VBN_TOLERANCE)
        results.append((f"vbn_mv {corner_name}", 1000 * alone["vbn"], f"the ideal fixture's VBN ({1000 * fixture_vbn:.1f} mV)", ratio, ok))
        if corner_name != "tt":
            continue

        # The supply at tt against the sum of the branches from VDD
        branches = 1e6 * sum(alone[f"branch_{name.lower()}"] for name in BIAS_BRANCHES)
        supply = response["supply_ua"][0]
        ok, ratio = agree(supply, branches, SUPPLY_TOLERANCE)
        results.append(("supply_ua tt", supply, f"the sum of {len(BIAS_BRANCHES)} branches from VDD in the schematic ({branches:.1f} uA)", ratio, ok))

        # The one-tail overshoot at tt against a second-order loop of the one-tail phase margin
        margin = loop["phase_margin_deg"][bias.ENDS.index("one")]
        expected = second_order_overshoot(margin)
        overshoot = response["overshoot_light_pct"][0]
        ok, ratio = agree(overshoot, expected, OVERSHOOT_TOLERANCE)
        results.append(("overshoot_light_pct tt", overshoot, f"a second-order loop of {margin:.1f} degrees ({expected:.2f}%)", ratio, ok))
    return results


def model_number(text, name, where):
    """The one number that a model text gives a parameter."""
    found = re.findall(rf"(?<![\w.]){name}\s*=\s*([-+0-9.eE]+)", text)
    if len(found) != 1:
        raise CrossCheckError(f"{where} gives {name} {len(found)} times, not once")
    try:
        return measure.finite(name, float(found[0]))
    except ValueError as error:
        raise CrossCheckError(f"{where} gives {name} = {found[0]}, which is no number") from error


def model_block(path, start, end):
    """The lines of a model file from a line that matches start to the next that matches end."""
    path = Path(path)
    if not path.is_file():
        raise CrossCheckError(f"no kit model file {path}")
    found = re.search(rf"^{start}.*?^{end}", path.read_text(), re.M | re.S | re.I)
    if not found:
        raise CrossCheckError(f"{path.name} holds no block from {start!r} to {end!r}")
    return found.group(0)


def rppd_figures(corner):
    """The kit's rppd figures at a corner: the sheet (ohm/sq) of its corner library, and from the model the head
    (ohm um for each end), the width gain (um) and the body's and heads' temperature coefficients."""
    library = model_block(RES_MODELS / "cornerRES.lib", rf"\.LIB\s+{corner.res_lib}\b", r"\.ENDL")
    device = model_block(RES_MODELS / "resistors_mod.lib", r"\.subckt\s+rppd\b", r"\.ends\s+rppd\b")
    where = f"the kit's rppd model at {corner.name}"
    gain = re.findall(r"weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", device)
    if len(gain) != 1:
        raise CrossCheckError(f"{where} gives no single weff = w + number")

    # Count the width gain twice, because the subcircuit adds it to w and the model adds its xw again
    return {"sheet": model_number(library, "rsh_rppd", where), "head": 1e6 * model_number(device, "rzspec", where),
            "gain": 1e6 * float(gain[0]) + model_number(device, "xw", where), "tc1": model_number(device, "tc1", where),
            "tc2": model_number(device, "tc2", where), "tc1rc": model_number(device, "tc1rc", where)}


def rppd_ohms(w, l, figures, temperature):
    """An unbent rppd's resistance from its sheet, its squares and its two heads, at a temperature in C."""
    rise = temperature - NOMINAL_C
    body = figures["sheet"] * l / (w + figures["gain"]) * (1 + figures["tc1"] * rise + figures["tc2"] * rise ** 2)
    return body + 2 * figures["head"] / w * (1 + figures["tc1rc"] * rise)


def check_term(spec_folder):
    """Compare each side's resistance at each corner with its drawn squares and the kit's sheet and head resistance."""
    circuit = cells.circuit(term.TERM)
    results = []
    for corner_name in corners.CORNERS:
        corner = corners.corner(corner_name)
        path = Path(spec_folder) / "term" / corner_name / "command.log"
        found = read_log(path).get("r_ohm", [])
        if len(found) != len(term.SIDES):
            raise CrossCheckError(f"{path} prints {len(found)} r_ohm figures, not one for each of {' and '.join(term.SIDES)}")
        figures = rppd_figures(corner)
        for side, value in zip(term.SIDES, found):
            [resistor] = [device for device in circuit.devices if isinstance(device, Rppd) and side in (device.a, device.b)]
            expected = rppd_ohms(resistor.w, resistor.l, figures, corner.temp)
            ok, ratio = agree(value, expected, TERM_TOLERANCE)
            against = (f"{figures['sheet']:g} ohm/sq over {resistor.l:g} by {resistor.w:g} um and two heads of "
                       f"{figures['head'] / resistor.w:g} ohm, at {corner.temp:g} C ({expected:.3f} ohm)")
            results.append((f"r_ohm {side} {corner_name}", value, against, ratio, ok))
    return results


def report(cell, values, netlist, folder):
    """Print each comparison on stdout, and a failure in one line on stderr."""

    def compare():
        cells.module(cell)
        if cell == mux2.MUX:
            results = check_mux2("tt", values, netlist, folder)
        elif cell == latch.LATCH:
            results = check_latch("tt", values, netlist, Path(netlist).with_name(f"{latch.BUFFER}.spice"), folder)
        elif cell == bias.BIAS:
            results = check_bias(values, folder)
        elif cell == term.TERM:
            results = check_term(values)
        else:
            results = check(cell, "tt", values, netlist, folder)
        failed = [figure for figure, _, _, _, ok in results if not ok]
        simulated = "the bias cell's schematic" if cell == bias.BIAS else netlist
        # Name the termination's corners in its figures, because its hand check holds at both
        where, lead = ("tt and ss", cell) if cell == term.TERM else ("tt", f"{cell} tt")
        if cell == term.TERM:
            print(f"crosscheck: {cell} {where}, the figures of the sign-off run in {values} against the kit's rppd model")
        else:
            print(f"crosscheck: {cell} tt, the figures of the sign-off run in {values} on {simulated}")
        for figure, value, against, ratio, ok in results:
            print(f"crosscheck: {lead} {figure} = {value:g} against {against}: ratio {ratio:.3f}, {'agrees' if ok else 'DISAGREES'}")
        print(f"crosscheck: {len(results) - len(failed)} passed, {len(failed)} failed")
        if failed:
            print(f"{PROG}: {cell}: {len(failed)} of {len(results)} figures disagree at {where}: {', '.join(failed)}", file=sys.stderr)
            return 1
        return 0

    return cli.guarded(f"{PROG}: {cell}", compare)


def main(argv=None):
    parser = cli.Parser(prog=PROG)
    parser.add_argument("cell")
    parser.add_argument("--values", help="the sign-off values, the latch's or the multiplexer's bench log, or for the bias and termination cells the spec folder (default: those of the last sign-off run)")
    parser.add_argument("--netlist")
    parser.add_argument("--folder", default="build/crosscheck")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist or f"build/extracted/{args.cell}.spice").resolve()
    values = args.values or {latch.LATCH: LATCH_LOG, mux2.MUX: MUX_LOG, bias.BIAS: SPEC, term.TERM: SPEC}.get(args.cell, VALUES)
    return report(args.cell, values, netlist, Path(args.folder) / args.cell)


if __name__ == "__main__":
    sys.exit(main())
