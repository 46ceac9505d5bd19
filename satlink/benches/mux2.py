# Bench of satlink_mux2_1
import copy
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from satlink import cells, cli, fixture
from satlink.benches import cml, latch, measure
from satlink.char import ngspice

MUX = "satlink_mux2_1"
BUFFER = "satlink_buf_1"

# Hold each static input through one buffer from a source at the library's levels, so that a cell drives it
HELD_CELLS = 1
# Chain the cells under test as the buffer bench does: 24 cells in an fmax chain, 8 at DC and for the delays, where
# the bench checks that the last two stages agree within 1%, because a 24-cell chain of the multiplexer takes 320 s
CHAIN_CELLS = cml.CHAIN_CELLS
DC_CELLS = cml.DC_CELLS
DELAY_CELLS = cml.DC_CELLS
# Take the data delays at the buffer's frequency, and the select's where its half period of 1 ns holds about six of
# its delays: at 1.5 GHz a chain through the select loses its swing at ss, and at 0.75 GHz the last two stages of an
# 8-cell chain still differed by 1.01% there
DELAY_GHZ = cml.DELAY_GHZ
SELECT_DELAY_GHZ = 0.5
# Warm the chains up for 20 ns instead of the fixture's 30. A 24-cell chain of the extracted multiplexer at ss kicked
# the bias cell's replica by 0.89% at 3 ns, and it was back within 0.41% of its operating point at 20 ns, inside the
# 0.5% that the fixture's check of every run's end still requires
WARMUP_NS = 20
BIAS = fixture.BiasCell()
BIAS.warmup_ns = WARMUP_NS
# Raise every cell's VSS against the bias cells' by this much in the DC vectors that run again
VSS_RISE_V = 0.002
# Search fmax fully on the select, which passes through the pre-stage and moves the current between the two data
# pairs, the latch's slowest path, and confirm each data input with one chain at the result
SLOWEST = "S"
CONFIRMED = ("A", "B")


class MuxError(measure.MeasureError):
    pass


def output(a, b, s):
    """Y of the multiplexer: B while S is high, A while it is low."""
    return b if s else a


@dataclass(frozen=True)
class Drive:
    """A chain through one input of every cell, the others held at fixed values."""
    toggled: str
    held: tuple

    @property
    def values(self):
        return dict(self.held)

    @property
    def inverts(self):
        """Whether Y falls as the toggled input rises, with the held inputs' values."""
        low, high = ({**self.values, self.toggled: level} for level in (0, 1))
        y_low, y_high = (output(vector["A"], vector["B"], vector["S"]) for vector in (low, high))
        if y_low == y_high:
            raise MuxError(f"{self.describe()}: the held values stop the edge of {self.toggled}")
        return y_high < y_low

    def follows(self, true_high, stages):
        """Whether the true output is high after a count of stages, from a source whose true side is high or low."""
        return true_high if not self.inverts or stages % 2 == 0 else not true_high

    def describe(self):
        return f"{self.toggled} toggled, " + ", ".join(f"{name} = {value}" for name, value in self.held)


def drive(toggled, **held):
    drive = Drive(toggled, tuple(sorted(held.items())))
    drive.inverts
    return drive


# Take the data delay over both data inputs with the select that passes them and each value of the other data input,
# and the select delay over both data values that let its edge through
DATA_DRIVES = [drive("A", S=0, B=0), drive("A", S=0, B=1), drive("B", S=1, A=0), drive("B", S=1, A=1)]
SELECT_DRIVES = [drive("S", A=0, B=1), drive("S", A=1, B=0)]
# Search and confirm fmax with the other data input held low and the select passing the chain, or, on the select,
# with A low and B high, so that Y follows S
FMAX_DRIVES = {"A": drive("A", S=0, B=0), "B": drive("B", S=1, A=0), "S": drive("S", A=0, B=1)}
# Hold the DC chains in every vector: each data input through a chain, with the select that passes it and both values
# of the other data input, in both states
DC_DRIVES = [drive("A", S=0, B=0), drive("A", S=0, B=1), drive("B", S=1, A=0), drive("B", S=1, A=1)]


class MuxDeck(cml.Deck):
    """A deck of multiplexer chains and the buffers that hold their other inputs, each cell's VBN from a bias cell with
    room for its tails.

    The cells are written when the deck's text is, nearest the ends of the chains first, so that the first bias cell,
    whose replica the deck probes, drives the devices under test and their neighbours.
    """

    def __init__(self, title, header, netlist, vdd, includes=(), bias=None, rise=0):
        super().__init__(title, MUX, header, netlist, vdd, bias, includes, rise)
        self.bias = copy.copy(self.bias)
        self.bias.warmup_ns = WARMUP_NS
        self.pending = []

    def add(self, cell, name, pins, rank):
        """A cell to write, nearer the first bias cell the lower its rank."""
        self.pending.append((rank, len(self.pending), cell, name, pins))

    def place(self):
        """Write every pending cell with the VBN of a bias cell that has room for its tails, adding bias cells."""
        groups = [[self.bias, 0]]
        for rank, order, cell, name, pins in sorted(self.pending, key=lambda item: item[:2]):
            tails = fixture.TAILS[cell]
            if groups[-1][1] + tails > fixture.RATED_TAILS:
                source = self.bias.another(len(groups) + 1)
                self.lines += source.lines + [source.nodeset(self.vdd)]
                groups.append([source, 0])
            groups[-1][1] += tails
            nets = {"VDD": "VDD", "VSS": "VSS", **pins, "VBN": groups[-1][0].net}
            self.lines.append(f"x{name} {' '.join(nets[port] for port in cells.circuit(cell).ports)} {cell}")
        self.pending = []
        return len(groups)

    def text(self, control, klu=True):
        self.place()
        return super().text(control, klu)

    def held(self, tag, value):
        """A pair of nets held at a value by a chain of HELD_CELLS buffers from a source at the library's levels."""
        low, high = cml.levels(self.vdd, self.bias.fraction)
        net = (f"h{tag}_0", f"hn{tag}_0")
        self.lines += [f"vh_{tag} {net[0]} 0 {high if value else low}", f"vhn_{tag} {net[1]} 0 {low if value else high}"]
        for k in range(1, HELD_CELLS + 1):
            out = (f"h{tag}_{k}", f"hn{tag}_{k}")
            self.lines.append(f".nodeset v({out[0]})={high if value else low} v({out[1]})={low if value else high}")
            self.add(BUFFER, f"h{tag}_{k}", {"A": net[0], "A_N": net[1], "Y": out[0], "Y_N": out[1]}, (1, k))
            self.wiring(*out)
            net = out
        return net

    def chain(self, tag, drive, source, true_high, cells_in_chain):
        """A chain of multiplexers through the toggled input from a source pair, its last cell the device under test,
        loaded by one more cell that drives a last one, the held inputs from buffer chains; returns every stage's
        pair up to the device under test, the source's first."""
        stages = [(f"y{tag}_{k}", f"yn{tag}_{k}") for k in range(cells_in_chain + 3)]
        self.lines.append(f"va_{tag} {stages[0][0]} 0 {source[0]}")
        self.lines.append(f"van_{tag} {stages[0][1]} 0 {source[1]}")

        # Guess each stage's state, as the buffer's chains do
        low, high = cml.levels(self.vdd, self.bias.fraction)
        for k, (y, y_n) in enumerate(stages[1:], 1):
            up = drive.follows(true_high, k)
            self.lines.append(f".nodeset v({y})={high if up else low} v({y_n})={low if up else high}")

        # Hold the other inputs, and chain the toggled one, wiring every net that a cell drives into a cell
        held = {name: self.held(f"{tag}{name.lower()}", value) for name, value in drive.held}
        names = {cells_in_chain: f"dut_{tag}", cells_in_chain + 1: f"load_{tag}", cells_in_chain + 2: f"end_{tag}"}
        for k in range(1, cells_in_chain + 3):
            (a, a_n), (y, y_n) = stages[k - 1], stages[k]
            pins = {drive.toggled: a, f"{drive.toggled}_N": a_n, "Y": y, "Y_N": y_n}
            for name, (true, complement) in held.items():
                pins.update({name: true, f"{name}_N": complement})
            self.add(MUX, names.get(k, f"c{tag}_{k}"), pins, (0, cells_in_chain + 2 - k))
            if k <= cells_in_chain + 1:
                self.wiring(y, y_n)
        return stages[:cells_in_chain + 1]


def probes(devices, instance):
    """Each tail finger's current and voltages in an instance, as (name, expression)."""
    found = []
    for net, names in devices.items():
        for number, device in enumerate(names):
            for parameter in ("ids", "vds", "vdss"):
                found.append((f"{instance}_{net}_{number}_{parameter}", latch.probe(f"x{instance}", device, parameter)))
    return found


def dc_deck(header, netlist, vdd, drive, rise, devices, includes=()):
    """Two DC chains through one input, in both states, the other inputs held, with every cell's VSS raised by rise
    against the bias cells'."""
    deck = MuxDeck(f"DC fixed point of {MUX}, {drive.describe()}" + (f", cells' VSS {1000 * rise:g} mV above the bias cells'" if rise else ""),
                   header, netlist, vdd, includes, rise=rise)
    low, high = cml.levels(vdd, deck.bias.fraction)
    prints = []
    for state, source in (("1", (high, low)), ("0", (low, high))):
        stages = deck.chain(state, drive, source, state == "1", DC_CELLS)
        names = []
        for k in (DC_CELLS - 1, DC_CELLS):
            y, y_n = stages[k]
            prints += [f"let y_{state}_{k} = v({y})", f"let yn_{state}_{k} = v({y_n})"]
            names += [f"y_{state}_{k}", f"yn_{state}_{k}"]
        for name, expression in probes(devices, f"dut_{state}"):
            prints.append(f"let {name} = {expression}")
            names.append(name)
        prints.append(f"print {' '.join(names)}")
    prints += [f"let replica_difference = {deck.bias.difference}", f"let replica_tail = {deck.bias.tail}",
               "print replica_difference replica_tail"]
    return deck.text(["op"] + prints)


def dc_figures(output, drive, devices, vdd, case, bias=fixture.CELL):
    """The swing, steering, tail currents, margins and ratios of both devices under test of a DC deck.

    Fails unless the replica regulates, each device under test's inputs and outputs sit in the CML states that its
    drive gives, and the chain's last two stages swing within 1% of each other.
    """
    last = DC_CELLS
    stage_names = [f"{side}_{state}_{k}" for state in ("1", "0") for k in (last - 1, last) for side in ("y", "yn")]
    finger_names = [name for state in ("1", "0") for name, _ in probes(devices, f"dut_{state}")]
    dc = ngspice.values(output, stage_names + finger_names + ["replica_difference", "replica_tail"])
    bias.check(dc["replica_difference"], vdd, f"at DC, {case}")
    replica = bias.replica_tail(dc["replica_tail"])
    if replica <= 0:
        raise MuxError("the replica carries no tail current")

    found = {name: [] for name in ("swing_mv", "steer_pct", "tail_ua", "tail_margin_mv", "tail_ratio")}
    for state in ("1", "0"):
        # Check the states of the toggled input and the output
        for k, what in ((last - 1, f"state {state}, input {drive.toggled}"), (last, f"state {state}, output Y")):
            measure.cml_state(f"{case}, {what}", dc[f"y_{state}_{k}"], dc[f"yn_{state}_{k}"], vdd, drive.follows(state == "1", k))

        # Compare the last two stages
        swings = {k: 1000 * abs(dc[f"y_{state}_{k}"] - dc[f"yn_{state}_{k}"]) for k in (last - 1, last)}
        measure.converged(f"{case}, state {state}, DC swing", swings[last - 1], swings[last])

        # Sum each tail's fingers and take its least margin
        fingers = {net: [(dc[f"dut_{state}_{net}_{n}_ids"], dc[f"dut_{state}_{net}_{n}_vds"], dc[f"dut_{state}_{net}_{n}_vdss"])
                         for n in range(len(names))] for net, names in devices.items()}
        currents = {net: sum(abs(ids) for ids, _, _ in per) for net, per in fingers.items()}
        margins = {net: min(abs(vds) - vdss for _, vds, vdss in per) for net, per in fingers.items()}
        found["swing_mv"].append(swings[last])
        found["steer_pct"].append(100 * measure.steering(vdd, dc[f"y_{state}_{last}"], dc[f"yn_{state}_{last}"]))
        found["tail_ua"] += [1e6 * currents["tl"], 1e6 * currents["tp"]]
        found["tail_margin_mv"] += [1000 * margins["tl"], 1000 * margins["tp"]]
        found["tail_ratio"].append(currents["tl"] / replica)
    return found


def dc(header, netlist, vdd, folder, title, devices, includes=(), threads=None):
    """Every DC vector, each drive's two states at the bias's VSS and with the cells' VSS raised."""
    cases = [(drive, rise) for drive in DC_DRIVES for rise in (0.0, VSS_RISE_V)]

    def one(case):
        drive, rise = case
        what = drive.describe() + (f", VSS raised {1000 * rise:g} mV" if rise else "")
        name = f"dc_{drive.toggled.lower()}{''.join(f'_{held.lower()}{value}' for held, value in drive.held)}{'_vss' if rise else ''}"
        deck = dc_deck(header, netlist, vdd, drive, rise, devices, includes)
        return dc_figures(ngspice.simulate(f"{title}: DC, {what}", deck, Path(folder) / name, sys.stderr), drive, devices, vdd, what)

    found = {}
    with ThreadPoolExecutor(max_workers=min(threads or cml.workers(), len(cases))) as pool:
        for figures in pool.map(one, cases):
            for name, values in figures.items():
                found.setdefault(name, []).extend(values)
    return found


def chain_deck(header, netlist, vdd, drive, frequency, cells_in_chain=CHAIN_CELLS, counted=cml.COUNTED_PERIODS, includes=()):
    """A square wave through a chain of multiplexers on one input, the others held, run until its last cell has
    settled and counted periods more, writing its last two stages and the replica's outputs."""
    deck = MuxDeck(f"square wave at {frequency:g} GHz through a chain of {cells_in_chain} {MUX}, {drive.describe()}",
                   header, netlist, vdd, includes)
    low, high = cml.levels(vdd, deck.bias.fraction)
    stages = deck.chain("", drive, cml.square(low, high, frequency), False, cells_in_chain)
    y, y_n = stages[-1]
    deck.lines.append(f"bdut_diff dut_diff 0 v=v({y})-v({y_n})")
    control = cml.settle_control(frequency, drive.follows(False, cells_in_chain), stages[-1], cml.arrival_ns(cells_in_chain),
                                 counted, deck.bias.warmup_ns)
    control += ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                f"wrdata waves.txt {' '.join(cml.probes(cells_in_chain, deck.bias))}"]
    return deck.text(control)


def run_chains(header, netlist, vdd, runs, folder, title, stage, counted=cml.COUNTED_PERIODS, cells_in_chain=CHAIN_CELLS,
               includes=(), threads=None):
    """Simulate one chain deck for each (drive, frequency) of runs, spread over the workers, and judge each."""

    def one(run):
        drive, frequency = run
        name = f"{stage}_{drive.toggled.lower()}{''.join(f'_{held.lower()}{value}' for held, value in drive.held)}_{frequency:g}"
        where = Path(folder) / name

        # Remove an earlier run's waveforms, so that a failed run is never read as passing
        (where / "waves.txt").unlink(missing_ok=True)
        deck = chain_deck(header, netlist, vdd, drive, frequency, cells_in_chain, counted, includes)
        ngspice.simulate(f"{title}: {stage} at {frequency:g} GHz, {drive.describe()}", deck, where, sys.stderr)
        try:
            return cml.read_chain(where, frequency, vdd, cells_in_chain, BIAS, counted)
        except measure.MeasureError as error:
            raise MuxError(f"{drive.describe()}: {error}") from error

    with ThreadPoolExecutor(max_workers=min(threads or cml.workers(), len(runs))) as pool:
        return dict(zip(runs, pool.map(one, runs)))


def edge_delays(chain, drive, cells_in_chain=CHAIN_CELLS):
    """Delay of the device under test for a rising and a falling toggled input, in the chain's judged periods, to the
    output's edge in the sense that the held inputs give."""
    table, k = chain.table, cells_in_chain
    if chain.last.first is None:
        raise MuxError(f"{drive.describe()}: at {chain.frequency:g} GHz the device under test never crossed")
    time = table["time"]
    din = [a - b for a, b in zip(table[f"v(y_{k - 1})"], table[f"v(yn_{k - 1})"])]
    dout = [a - b for a, b in zip(table[f"v(y_{k})"], table[f"v(yn_{k})"])]
    opposite = {"rising": "falling", "falling": "rising"}
    delays = []
    for edge in ("rising", "falling"):
        t_in = measure.crossing(time, din, chain.judged_start(), edge)
        t_out = measure.crossing(time, dout, t_in, opposite[edge] if drive.inverts else edge)
        delays.append(1e12 * measure.delay(t_in, t_out, f"{drive.describe()}, {edge} {drive.toggled}"))
    return delays


def holds(chain):
    """Whether a chain passes at its frequency: its last cell swings FMAX_LIMIT_MV in every judged period, and the
    stage before lies within 1% of it.

    Near its fmax a chain through the select loses its swing over its last few stages, so that its last cell can
    still swing 200 mV at a frequency where the chain has no fixed point: at tt the search's last pass swung 212.2 mV
    there against 268.1 mV in the stage before. Requiring both keeps the search below every such frequency.
    """
    if not chain.passes:
        return False
    try:
        measure.converged("swing", chain.before_mv, chain.least_mv)
    except measure.MeasureError:
        return False
    return True


def fmax(header, netlist, vdd, folder, title, start, includes=(), threads=None):
    """fmax of the input taken as the slowest, searched from start, then one chain of each other input at the result.

    Fails unless the chain's last two stages agree at the result on every input, and unless every other input passes
    there, because the least over the inputs would then lie below the search's result.
    """
    found = {}

    def evaluate(frequencies):
        runs = [(FMAX_DRIVES[SLOWEST], frequency) for frequency in frequencies]
        found.update(run_chains(header, netlist, vdd, runs, folder, title, "fmax", includes=includes, threads=threads))
        return [holds(found[run]) for run in runs]

    reported, _ = measure.search(start, evaluate, cml.MOST_SIMULATIONS)
    searched = found[(FMAX_DRIVES[SLOWEST], reported)]
    measure.converged(f"{FMAX_DRIVES[SLOWEST].describe()}, swing at {reported:g} GHz", searched.before_mv, searched.least_mv)

    # Confirm every other input at the result
    runs = [(FMAX_DRIVES[name], reported) for name in CONFIRMED]
    confirmed = run_chains(header, netlist, vdd, runs, folder, title, "confirm", includes=includes, threads=threads)
    return reported, confirm(reported, searched, {run[0].toggled: chain for run, chain in confirmed.items()})


def confirm(reported, searched, chains):
    """Fail unless every other input's chain passes at the searched input's result, its last two stages agreeing;
    returns each input's least swing in mV there, the searched input's first."""
    swings = {SLOWEST: searched.least_mv}
    for name, chain in chains.items():
        if not chain.passes:
            swing = "never crosses" if chain.last.first is None else f"swings {chain.least_mv:.1f} mV at least"
            raise MuxError(f"input {name} fails at {reported:g} GHz, where the search on {SLOWEST}, taken as the slowest "
                           f"input, passed: its last cell {swing}, under {cml.FMAX_LIMIT_MV} mV, so fmax is the least "
                           f"over the inputs only after a search of {name} itself")
        measure.converged(f"{FMAX_DRIVES[name].describe()}, swing at {reported:g} GHz", chain.before_mv, chain.least_mv)
        swings[name] = chain.least_mv
    return swings


def greatest(delays):
    """The greatest of a table of delays {(drive, edge): ps} and where it lies, which fails on an empty table or a
    delay that is no positive finite number."""
    if not delays:
        raise MuxError("no delay to take the greatest of")
    for (drive, edge), value in delays.items():
        if measure.finite(f"{drive.describe()}, {edge} {drive.toggled}", value) <= 0:
            raise MuxError(f"{drive.describe()}, {edge} {drive.toggled}: a delay of {value:g} ps")
    case = max(delays, key=delays.get)
    return delays[case], case


def delays(chains):
    """The greatest data and select delays of the delay chains, and every delay in the order of the drives and edges,
    each chain checked for a fixed point over its last two stages."""
    found = {"delay": {}, "select_delay": {}}
    for (drive, frequency), chain in chains.items():
        measure.converged(f"{drive.describe()}, swing at {frequency:g} GHz", chain.before_mv, chain.least_mv)
        for edge, value in zip(("rising", "falling"), edge_delays(chain, drive, DELAY_CELLS)):
            found["select_delay" if drive.toggled == "S" else "delay"][(drive, edge)] = value
    figures = {}
    for name, table in found.items():
        value, (drive, edge) = greatest(table)
        say(f"{name.replace('_', ' ')}: greatest {value:.2f} ps, {edge} {drive.toggled} with {drive.describe()}")
        figures[f"{name}_ps"] = [value]
        figures[f"{name}_each_ps"] = list(table.values())
    return figures


def say(line):
    ngspice.say(sys.stderr, line)


def run(header, netlist, vdd, folder, title, corner):
    """Every figure of the multiplexer: the DC vectors, the data and select delays, and fmax."""
    folder = Path(folder)
    start = cml.start_ghz(MUX, corner)
    devices = read_tails(netlist)

    # Print progress on stderr, because stdout carries the figures
    found = dc(header, netlist, vdd, folder, title, devices)

    # Take every delay where each half period settles
    runs = [(drive, DELAY_GHZ) for drive in DATA_DRIVES] + [(drive, SELECT_DELAY_GHZ) for drive in SELECT_DRIVES]
    chains = run_chains(header, netlist, vdd, runs, folder, title, "delay", counted=1, cells_in_chain=DELAY_CELLS)
    found.update(delays(chains))

    frequency, swings = fmax(header, netlist, vdd, folder, title, start)
    found["fmax_ghz"] = [frequency]
    found["fmax_swing_mv"] = [swings[name] for name in (SLOWEST, *CONFIRMED)]
    return found


def read_tails(netlist):
    try:
        return latch.tails(Path(netlist).read_text(), MUX)
    except OSError as error:
        raise MuxError(f"the netlist {netlist} can't be read ({cli.first_line(error)})") from error


def main(argv=None):
    """Run as a signoff bench command and print each figure as 'name = number'."""
    prog = "python3 -m satlink.benches.mux2"
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print(f"{prog}: usage: {prog}", file=sys.stderr)
        return 2

    # Read what signoff sets
    found = cml.environment(prog)
    if found is None:
        return 2
    header, netlist, vdd, folder = found

    def figures():
        cml.print_figures(run(header, netlist, vdd, folder, cml.label(MUX), os.environ.get("SIGNOFF_CORNER", "")))
        return 0

    return cli.guarded(prog, figures)


if __name__ == "__main__":
    sys.exit(main())
