# Bench of satlink_latch_1
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from satlink import cells, cli, fixture
from satlink.benches import cml, divider, measure
from satlink.char import ngspice

LATCH = "satlink_latch_1"
BUFFER = "satlink_buf_1"
PORTS = cells.circuit(LATCH).ports

# Clock every divider through a chain as long as the buffer bench's, and drive the DC states through the DC chain
CHAIN_CELLS = cml.CHAIN_CELLS
DC_CELLS = cml.DC_CELLS
# Raise the latch's VSS against the bias by this much in the DC states that run again
VSS_RISE_V = 0.002
# Close the latch, then raise its D, then read its state twice, which must agree within SETTLED_V
CLOCK_NS = 0.1
DATA_NS = 0.6
SETTLED_NS = 2.5
SETTLE_CHECK_NS = 0.1
SETTLED_V = 0.0001
# Take D to Q and the clock to Q where each half period settles fully, the clock to Q over a few judged periods
DELAY_GHZ = cml.DELAY_GHZ
CLOCK_TO_Q_PERIODS = 3


class LatchError(measure.MeasureError):
    pass


class LatchDeck(cml.Deck):
    """A deck of buffer chains and latches, biased by the bias cell of its netlists or by bias; includes name more
    netlists to read."""

    def __init__(self, title, header, netlist, vdd, includes=(), bias=None):
        super().__init__(title, BUFFER, header, netlist, vdd, bias, includes)

    def buffers(self, tag, source, cells_in_chain, element="v"):
        """A chain of buffers from a source pair, each net loaded by wiring; returns the last stage's pair.

        element "b" makes the sources behavioural, their values expressions such as v=...
        """
        net = (f"b{tag}_0", f"bn{tag}_0")
        self.lines += [f"{element}b_{tag} {net[0]} 0 {source[0]}", f"{element}bn_{tag} {net[1]} 0 {source[1]}"]
        for k in range(1, cells_in_chain + 1):
            out = (f"b{tag}_{k}", f"bn{tag}_{k}")
            self.instance(f"b{tag}_{k}", {"A": net[0], "A_N": net[1], "Y": out[0], "Y_N": out[1]})
            self.wiring(*out)
            net = out
        return net

    def latch(self, name, pins, vdd="VDD", vss="VSS"):
        nets = {"VBN": "VBN", "VDD": vdd, "VSS": vss, **pins}
        self.lines.append(f"x{name} {' '.join(nets[port] for port in PORTS)} {LATCH}")

    def transparent(self, data):
        """A latch under test held transparent with its clock high, fed D by a pair of nets and loaded by a like latch,
        its Q and Q_N guessed low and high and their difference named dut_diff."""
        low, high = cml.levels(self.vdd, self.bias.fraction)
        self.lines += [f"vclk clk 0 {high}", f"vclk_n clk_n 0 {low}"]
        self.latch("dut", {"D": data[0], "D_N": data[1], "CLK": "clk", "CLK_N": "clk_n", "Q": "q", "Q_N": "qn"})
        self.latch("load", {"D": "q", "D_N": "qn", "CLK": "clk", "CLK_N": "clk_n", "Q": "q2", "Q_N": "qn2"})
        self.wiring("q", "qn")
        self.lines.append(".nodeset v(q)={0} v(qn)={1} v(q2)={0} v(qn2)={1}".format(low, high))
        self.lines.append("bdut_diff dut_diff 0 v=v(q)-v(qn)")

    def divider(self, tag, clock):
        """Two latches as a divide-by-2, each loading the other; returns both latches' output pairs."""
        low, high = cml.levels(self.vdd, self.bias.fraction)
        a, b = (f"qa{tag}", f"qan{tag}"), (f"qb{tag}", f"qbn{tag}")
        self.latch(f"la{tag}", {"D": b[1], "D_N": b[0], "CLK": clock[0], "CLK_N": clock[1], "Q": a[0], "Q_N": a[1]})
        self.latch(f"lb{tag}", {"D": a[0], "D_N": a[1], "CLK": clock[1], "CLK_N": clock[0], "Q": b[0], "Q_N": b[1]})
        self.wiring(*a, *b)

        # Hold a known state for the operating point, because a guess lets Newton steps find the balanced one
        self.lines.append(f".ic v({a[0]})={high} v({a[1]})={low} v({b[0]})={high} v({b[1]})={low}")
        return a, b


def tails(netlist_text, cell=LATCH):
    """The latch's tail devices by the net on their drain: each device line whose gate is VBN, with TL or TP and VSS on
    its channel, in the cell's subcircuit of a netlist, schematic or extracted."""
    # Find the cell's subcircuit
    found = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not found:
        raise LatchError(f"the netlist holds no subcircuit {cell}")

    # Sort the VBN devices by their channel
    devices = {"tl": [], "tp": []}
    for line in found.group(1).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or not words[5].lower().startswith("sg13_lv_nmos"):
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate != "vbn":
            continue
        channel = {drain, source} - {"vss"}
        if len(channel) != 1 or not channel <= set(devices):
            raise LatchError(f"{cell}: a device on VBN joins {drain} and {source}, not a tail's drain and VSS")
        devices[channel.pop()].append(words[0].lower())
    for net, names in devices.items():
        if not names:
            raise LatchError(f"{cell}: no device on VBN has its channel between {net.upper()} and VSS")
    return devices


def probe(instance, device, parameter):
    return f"@n.{instance}.{device}.nsg13_lv_nmos[{parameter}]"


def step(start, end, at_ns):
    """A level that steps from start to end at a time, with a 10 ps edge."""
    return f"pwl(0 {start} {at_ns}n {start} {at_ns + 0.01:.2f}n {end})"


def dc_deck(header, netlist, vdd, hold, vss_rise, devices, includes=()):
    """One latch whose D and clock come through DC chains, loaded by a like latch, settled into a state: holding
    against an opposite D, or passing D.

    Neither a nodeset nor a DC sweep holds a latch against its D: the operating point falls to the balanced state,
    and a sweep jumps there where the chain makes the clock switch within a step. So the deck lets the latch pass a
    low D, closes it, then raises D, and reads the state at the end of a short transient, once at SETTLED_NS and
    once a SETTLE_CHECK_NS before, which must agree.
    """
    low, high = cml.levels(vdd)
    deck = LatchDeck(f"latch at DC, {'holding against an opposite D' if hold else 'transparent'}", header, netlist, vdd, includes)
    data = deck.buffers("d", (step(low, high, DATA_NS), step(high, low, DATA_NS)), DC_CELLS)
    ends = (low, high) if hold else (high, low)
    clock = deck.buffers("c", (step(high, ends[0], CLOCK_NS), step(low, ends[1], CLOCK_NS)), DC_CELLS)
    deck.lines += [f"vddl vddl 0 {vdd}", f"vssl vssl 0 {vss_rise}"]
    deck.latch("dut", {"D": data[0], "D_N": data[1], "CLK": clock[0], "CLK_N": clock[1], "Q": "q", "Q_N": "qn"}, "vddl", "vssl")
    deck.latch("load", {"D": "q", "D_N": "qn", "CLK": clock[0], "CLK_N": clock[1], "Q": "q2", "Q_N": "qn2"})
    deck.wiring("q", "qn")

    # Read the outputs, the supply, the replica and each tail finger's current and voltages at the last point
    high, low = deck.bias.outputs
    vectors = [("q", "v(q)"), ("qn", "v(qn)"), ("supply", "-i(vddl)"), ("replica_difference", deck.bias.difference),
               ("replica_tail", deck.bias.tail), ("rep_high", high), ("rep_low", low)]
    saves = list(deck.bias.saves)
    for net, names in devices.items():
        for number, device in enumerate(names):
            for parameter in ("ids", "vds", "vdss"):
                saves.append(probe("xdut", device, parameter))
                vectors.append((f"{net}_{number}_{parameter}", probe("xdut", device, parameter)))
    control = [f"save all {' '.join(saves)}", *ngspice.transient(f"{cml.STEP_PS}p", f"{SETTLED_NS + 0.01:g}n", f"{cml.STEP_PS}p")]
    for name, expression in vectors:
        control += [f"let {name}_wave = {expression}", f"meas tran {name} find {name}_wave at={SETTLED_NS}n"]
    control += [f"meas tran {name}_before find {name}_wave at={SETTLED_NS - SETTLE_CHECK_NS:g}n" for name in ("q", "qn")]
    return deck.text(control)


def dc_state(output, devices, vdd, hold, case, bias=fixture.CELL):
    """One DC state's figures, after checking the replica and that Q sits in the state that the case names."""
    names = ["q", "qn", "supply", "replica_difference", "replica_tail", "rep_high", "rep_low"]
    fingers = {net: [[f"{net}_{number}_{parameter}" for parameter in ("ids", "vds", "vdss")] for number in range(len(found))]
               for net, found in devices.items()}
    values = ngspice.values(output, names + ["q_before", "qn_before"] + [name for per in fingers.values() for finger in per for name in finger])
    bias.check(values["replica_difference"], vdd, f"at DC {case}")
    for name in ("q", "qn"):
        moved = abs(values[name] - values[f"{name}_before"])
        if moved >= SETTLED_V:
            raise LatchError(f"{case}: {name} still moves {1000 * moved:.3f} mV over the last {SETTLE_CHECK_NS:g} ns, "
                             f"not under {1000 * SETTLED_V:g} mV")
    measure.cml_state(f"{case}, outputs Q/Q_N", values["q"], values["qn"], vdd, not hold)

    # Sum each tail's fingers, and take its least margin
    currents = {net: sum(abs(values[finger[0]]) for finger in per) for net, per in fingers.items()}
    margins = {net: min(abs(values[finger[1]]) - values[finger[2]] for finger in per) for net, per in fingers.items()}
    replica = bias.replica_tail(values["replica_tail"])
    if replica <= 0:
        raise LatchError("the replica carries no tail current")
    steering = measure.steering(vdd, values["q"], values["qn"])
    return {
        "swing_mv": 1000 * abs(values["q"] - values["qn"]),
        "steer_pct": 100 * steering,
        "tail_ua": [1e6 * currents["tl"], 1e6 * currents["tp"]],
        "tail_margin_mv": [1000 * margins["tl"], 1000 * margins["tp"]],
        "tail_ratio": currents["tl"] / replica,
        "supply_ua": 1e6 * values["supply"],
    }


def dc(header, netlist, vdd, folder, title, devices, includes=()):
    """Every DC state: holding against an opposite D and passing D, each at the bias's VSS and with VSS raised 2 mV."""
    found = {}
    for hold in (True, False):
        for rise in (0.0, VSS_RISE_V):
            case = f"{'hold' if hold else 'track'}{' with VSS raised' if rise else ''}"
            deck = dc_deck(header, netlist, vdd, hold, rise, devices, includes)
            folder_name = f"dc_{'hold' if hold else 'track'}{'_vss' if rise else ''}"
            output = ngspice.simulate(f"{title}: DC {case}", deck, Path(folder) / folder_name, sys.stderr)
            found[case] = dc_state(output, devices, vdd, hold, case)
    return found


def transparent_deck(header, netlist, vdd, frequency, includes=()):
    """D through a chain of buffers into a transparent latch, loaded by a like latch, run until Q has settled."""
    low, high = cml.levels(vdd)
    deck = LatchDeck(f"D to Q at {frequency:g} GHz through a transparent latch", header, netlist, vdd, includes)
    data = deck.buffers("d", cml.square(low, high, frequency), CHAIN_CELLS)
    deck.transparent(data)

    # The source starts low, so D and Q start low and Q's first crossing rises
    arrival = cml.arrival_ns(CHAIN_CELLS + 1)
    names = [f"v({data[0]})", f"v({data[1]})", "v(q)", "v(qn)", *deck.bias.outputs]
    control = cml.settle_control(frequency, False, ("q", "qn"), arrival, 1, deck.bias.warmup_ns)
    control += ["set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata waves.txt {' '.join(names)}"]
    return deck.text(control, klu=False), names


def d_to_q(folder, frequency, names, vdd, bias=fixture.CELL):
    """The delays of both edges from D to Q in the judged periods of a transparent run."""
    table = ngspice.table(Path(folder) / "waves.txt", ["time"] + names)
    bias.check_run(table, vdd, f"at the end of {Path(folder).name}")
    table = cml.after(table, 1e-9 * bias.warmup_ns)
    period = 1e-9 / frequency
    try:
        last = measure.settled(table["time"], table["v(q)"], table["v(qn)"], period, 1, cml.MOST_PERIODS)
    except measure.MeasureError as error:
        raise LatchError(f"D to Q at {frequency:g} GHz: {error}") from error
    if last.first is None:
        raise LatchError(f"D to Q at {frequency:g} GHz: Q never crossed")
    start = last.first + (last.judged.start - 1) * period
    din = [a - b for a, b in zip(table[names[0]], table[names[1]])]
    dout = [a - b for a, b in zip(table["v(q)"], table["v(qn)"])]
    delays = []
    for edge in ("rising", "falling"):
        t_in = measure.crossing(table["time"], din, start, edge)
        t_out = measure.crossing(table["time"], dout, t_in, edge)
        delays.append(1e12 * measure.delay(t_in, t_out, f"D to Q, {edge}"))
    return delays


def bound_ns(frequency, cells_in_chain=CHAIN_CELLS):
    """Latest first crossing of the divider's own clock: 60 ps a cell of its chain, and a clock period."""
    return cml.arrival_ns(cells_in_chain) + 1 / frequency


def span_ns(frequency, periods=divider.PERIODS):
    """Run from the clock's arrival: the settling and judged output periods, and one clock period to spare."""
    return (2 * (divider.SETTLING_PERIODS + periods) + 1) / frequency


def divider_control(frequency, names, bound=None, periods=divider.PERIODS, warmup=0):
    """Control lines that run a divider from its clock's arrival through its judged periods, then write its waves.

    The run stops first where the divider's own clock crosses, or at the bound on that crossing, after a warm-up
    where the bias source needs one, and then at that crossing plus span_ns. The judge finds the same crossing again
    in the written waveform.
    """
    bound = bound_ns(frequency) if bound is None else bound
    stop = warmup + bound + span_ns(frequency, periods) + 1 / frequency
    limit = ngspice.points(f"{cml.STEP_PS}p", f"{stop:.4f}n", f"{cml.STEP_PS}p")
    return [
        # Run to the clock's arrival, or to the bound on it
        *cml.first_crossing_control(frequency, True, bound, warmup, stop, "v(clock_diff)", "rise"),

        # Run the settling and judged periods from the arrival
        "if first > 0",
        f"  let finish = first + {span_ns(frequency, periods):.6g}n",
        "  delete all",
        f"  stop after {limit}",
        "  stop when time > $&finish",
        "  resume",
        "end",
        "let divider_first = first",
        "print divider_first",

        # Write the waves
        "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata waves.txt {' '.join(names)}",
    ]


def divider_deck(header, netlist, vdd, frequency, includes=(), cells_in_chain=CHAIN_CELLS, periods=divider.PERIODS, bias=None):
    """One divider at one clock frequency, clocked through a chain of buffers, or straight from a source with no cells."""
    low, high = cml.levels(vdd)
    deck = LatchDeck(f"divide-by-2 of two latches at {frequency:g} GHz, clock through {cells_in_chain} buffers",
                     header, netlist, vdd, includes, bias)
    clock = deck.buffers("c", cml.square(low, high, frequency), cells_in_chain)
    if not cells_in_chain:
        deck.wiring(*clock)
    a, b = deck.divider("", clock)

    # Sense the clock at the divider's own CLK pins, where its first crossing starts the count
    deck.lines.append(f"bclock_diff clock_diff 0 v=v({clock[0]})-v({clock[1]})")
    names = [f"v({clock[0]})", f"v({clock[1]})", f"v({b[0]})", f"v({b[1]})", f"v({a[0]})", f"v({a[1]})", *deck.bias.outputs]

    # Solve without KLU, whose operating point failed with a timestep too small on the chained divider at tt,
    # where the default solver gives the same figures in the same time
    control = divider_control(frequency, names, bound_ns(frequency, cells_in_chain), periods, deck.bias.warmup_ns)
    return deck.text(control, klu=False), names


def arrival_bound(table, frequency, bound, bias):
    """The latest first crossing of a divider's clock in s: bound ns into the run, or after a warm-up the look past it
    that the deck takes."""
    if bias.warmup_ns:
        return 1e-9 * (bias.warmup_ns + cml.LOOK_PERIODS / frequency)
    return table["time"][0] + 1e-9 * bound


def read_divider(folder, frequency, names, vdd, bound, periods=divider.PERIODS, bias=fixture.CELL):
    """A divider run's table and verdict, after checking the replica at the end of the run."""
    table = ngspice.table(Path(folder) / "waves.txt", ["time"] + names)
    bias.check_run(table, vdd, f"at the end of {Path(folder).name}")
    table = cml.after(table, 1e-9 * bias.warmup_ns)
    clock = [p - q for p, q in zip(table[names[0]], table[names[1]])]
    try:
        verdict = divider.judge_run(table["time"], clock, table[names[2]], table[names[3]], 1e-9 / frequency,
                                    arrival_bound(table, frequency, bound, bias), periods)
    except measure.MeasureError as error:
        raise LatchError(f"{Path(folder).name}: {error}") from error
    return table, verdict


def clock_to_q(table, names, frequency):
    """Every delay from a latch's opening clock edge to its Q's next crossing, for both latches of a divider and both
    senses of Q, in the judged periods: latch A opens as the clock rises, latch B as it falls."""
    time = table["time"]
    clock = [p - q for p, q in zip(table[names[0]], table[names[1]])]
    period = 1e-9 / frequency
    start = divider.judged_start(time, clock, period, time[0] + 1e-9 * bound_ns(frequency), CLOCK_TO_Q_PERIODS)
    if start is None:
        raise LatchError(f"clock to Q at {frequency:g} GHz: the clock never reached the divider")
    delays = []
    for opening, (true, complement) in (("rising", names[4:6]), ("falling", names[2:4])):
        output = [p - q for p, q in zip(table[true], table[complement])]
        after = start
        for _ in range(2 * CLOCK_TO_Q_PERIODS - 1):
            edge = measure.crossing(time, clock, after, opening)
            following = min(
                (measure.crossing(time, output, edge, sense) for sense in ("rising", "falling")),
            )
            if following - edge >= period / 2:
                raise LatchError(f"clock to Q at {frequency:g} GHz: Q does not cross within half a clock period of "
                                 f"the edge at {1e9 * edge:.4f} ns")
            delays.append(1e12 * measure.delay(edge, following, f"clock to Q, {opening}"))
            after = edge + period / 2
    return delays


def run_dividers(header, netlist, vdd, frequencies, folder, title, stage, includes=(), threads=None, periods=divider.PERIODS,
                 cells_in_chain=CHAIN_CELLS):
    """Simulate one divider deck a frequency, spread over the workers, and judge each over its periods."""

    def one(frequency):
        run = Path(folder) / f"{stage}_{frequency:g}"

        # Remove an earlier run's waveforms, so that a failed run is never read as passing
        (run / "waves.txt").unlink(missing_ok=True)
        deck, names = divider_deck(header, netlist, vdd, frequency, includes, cells_in_chain, periods)
        ngspice.simulate(f"{title}: {stage} at {frequency:g} GHz", deck, run, sys.stderr)
        table, verdict = read_divider(run, frequency, names, vdd, bound_ns(frequency, cells_in_chain), periods)
        return table, names, verdict

    with ThreadPoolExecutor(max_workers=min(threads or cml.workers(), len(frequencies))) as pool:
        return dict(zip(frequencies, pool.map(one, frequencies)))


def fmax(header, netlist, vdd, folder, title, start, includes=(), threads=None):
    """The highest clock frequency at which two latches divide by 2, their clock through a chain of buffers."""
    found = {}

    def evaluate(frequencies):
        found.update(run_dividers(header, netlist, vdd, frequencies, folder, title, "fmax", includes, threads))
        return [found[frequency][2].divides for frequency in frequencies]

    reported, _ = measure.search(start, evaluate, cml.MOST_SIMULATIONS)
    return reported


def run(header, netlist, vdd, folder, title, corner):
    """Every figure of the latch: the DC states, D to Q, the clock to Q and fmax."""
    folder = Path(folder)
    start = cml.start_ghz(LATCH, corner)
    devices = read_tails(netlist)

    # Print progress on stderr, because stdout carries the figures
    states = dc(header, netlist, vdd, folder, title, devices)
    found = {name: [] for name in ("swing_mv", "steer_pct", "tail_ua", "tail_margin_mv", "tail_ratio", "supply_ua")}
    for state in states.values():
        for name, value in state.items():
            found[name] += value if isinstance(value, list) else [value]

    # Take D to Q while transparent and the clock to Q in a slow divider
    deck, names = transparent_deck(header, netlist, vdd, DELAY_GHZ)
    ngspice.simulate(f"{title}: D to Q at {DELAY_GHZ:g} GHz", deck, folder / "transparent", sys.stderr)
    found["delay_ps"] = d_to_q(folder / "transparent", DELAY_GHZ, names, vdd)
    table, names, verdict = run_dividers(header, netlist, vdd, [DELAY_GHZ], folder, title, "clock_to_q",
                                         periods=CLOCK_TO_Q_PERIODS)[DELAY_GHZ]
    if not verdict.divides:
        raise LatchError(f"the divider does not divide at {DELAY_GHZ:g} GHz: {verdict.reason}")
    found["clk_q_ps"] = clock_to_q(table, names, DELAY_GHZ)

    found["fmax_ghz"] = [fmax(header, netlist, vdd, folder, title, start)]
    return found


def run_mismatch(header, netlist, vdd, folder, title):
    """The latch holding against an opposite D, its worst DC state, alone for mismatch samples."""
    devices = read_tails(netlist)
    deck = dc_deck(header, netlist, vdd, True, 0.0, devices)
    output = ngspice.simulate(f"{title}: DC hold", deck, Path(folder) / "dc_hold", sys.stderr)
    state = dc_state(output, devices, vdd, True, "hold")
    return {name: state[name] if isinstance(state[name], list) else [state[name]]
            for name in ("swing_mv", "steer_pct", "tail_ua", "tail_margin_mv", "tail_ratio")}


def read_tails(netlist):
    try:
        return tails(Path(netlist).read_text())
    except OSError as error:
        raise LatchError(f"the netlist {netlist} can't be read ({cli.first_line(error)})") from error


def main(argv=None):
    """Run as a signoff bench command and print each figure as 'name = number'."""
    prog = "python3 -m satlink.benches.latch"
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["mismatch"]):
        print(f"{prog}: usage: {prog} [mismatch]", file=sys.stderr)
        return 2

    # Read what signoff sets
    found = cml.environment(prog)
    if found is None:
        return 2
    header, netlist, vdd, folder = found

    def figures():
        if argv:
            found = run_mismatch(header, netlist, vdd, folder, cml.label(LATCH))
        else:
            found = run(header, netlist, vdd, folder, cml.label(LATCH), os.environ.get("SIGNOFF_CORNER", ""))
        cml.print_figures(found)
        return 0

    return cli.guarded(prog, figures)


if __name__ == "__main__":
    sys.exit(main())
