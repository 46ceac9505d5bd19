# Bench decks of two-level CML cells
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from satlink import cells, cli, corners, fixture
from satlink.benches import measure
from satlink.char import ngspice
from satlink.writers import liberty

# Drive the cell under test through a chain of like cells, so that its swing is the chain's fixed point
CHAIN_CELLS = 24
# Solve the DC chain with more cells than its last two need to agree within 0.1 mV on nominal models, 4 at tt and 7 at ss
DC_CELLS = 8
WIRING_FF = 5
EDGE_PS = 10
# Step at most 5 ps, which moved the settled swing by 0.5 mV and the delay by 0.05% against 2 ps
STEP_PS = 5
# Bound the first crossing of the cell under test by 60 ps a cell, over twice a cell's delay at ss
ARRIVAL_PS_A_CELL = 60
# Judge the counted periods after two successive ones agree, which must happen within MOST_PERIODS
COUNTED_PERIODS = 4
MOST_PERIODS = 12
FMAX_LIMIT_MV = 200
# Look this many periods past a warm-up for the first crossing
LOOK_PERIODS = 1.5
# Raise the gates' VSS above the bias cell's by the block's limit and by the larger rise that shows why it is 2 mV
VSS_RISES = (0, 0.002, 0.005)
# Take the delay in a chain at this frequency, where each half period settles fully
DELAY_GHZ = 1.5
# Cap each corner's fmax search, which needs 2 simulations from a start on the figure and 14 from one 2x off
MOST_SIMULATIONS = 20
# Start each search from the last committed figures
STARTS = Path(__file__).with_name("fmax_start.toml")


def levels(vdd, fraction=corners.SWING_OF_VDD):
    """Low and high CML input levels: the replica's swing under VDD."""
    return round((1 - fraction) * vdd, 6), vdd


def workers():
    """Count the cores that this process may use, which taskset narrows."""
    return max(1, len(os.sched_getaffinity(0)))


class Deck:
    """A deck of chains of like cells, biased by the bias cell of its netlists, or by the source that bias gives.

    includes names more netlists to read; rise holds the gates' VSS above the bias cell's.
    """

    def __init__(self, title, cell, header, netlist, vdd, bias=None, includes=(), rise=0):
        self.cell = cell
        self.circuit = cells.circuit(cell)
        self.vdd = vdd
        self.bias = bias or fixture.BiasCell.from_netlist([netlist, *includes], "VSSB" if rise else "VSS")
        self.lines = [f"* {title}", f".include {header}", f".include {netlist}", *(f".include {path}" for path in includes),
                      f"vdd VDD 0 {vdd}", f"vss VSS 0 {rise:g}"] + self.bias.lines + [self.bias.nodeset(vdd)]

    def instance(self, name, pins, vss="VSS"):
        nets = {"VBN": "VBN", "VDD": "VDD", "VSS": vss, **pins}
        self.lines.append(f"x{name} {' '.join(nets[port] for port in self.circuit.ports)} {self.cell}")

    def wiring(self, *nets):
        for net in nets:
            self.lines.append(f"cw_{net} {net} 0 {WIRING_FF}f")

    def chain(self, tag, source, true_high, cells_in_chain=CHAIN_CELLS, dut_vss="VSS"):
        """Drive a chain from a source pair; its last cell is the device under test, loaded by one more.

        The load drives a last cell in turn, so that the device under test sees the load of a cell inside the
        chain. Returns the output pair of every stage up to the device under test, the source's first.
        true_high gives the source's state at the operating point.
        """
        stages = [(f"y{tag}_{k}", f"yn{tag}_{k}") for k in range(cells_in_chain + 3)]
        self.lines.append(f"va_{tag} {stages[0][0]} 0 {source[0]}")
        self.lines.append(f"van_{tag} {stages[0][1]} 0 {source[1]}")

        # Guess each cell's state, because Newton steps on a long chain otherwise fall back to gmin stepping; the
        # sources set the first pair, and a nodeset there stops KLU when a broken cell leaves the pair unloaded
        low, high = levels(self.vdd, self.bias.fraction)
        for k, (y, y_n) in enumerate(stages[1:], 1):
            up = follows(self.cell, true_high, k)
            self.lines.append(f".nodeset v({y})={high if up else low} v({y_n})={low if up else high}")

        names = {cells_in_chain: f"dut_{tag}", cells_in_chain + 1: f"load_{tag}", cells_in_chain + 2: f"end_{tag}"}
        for k in range(1, cells_in_chain + 3):
            (a, a_n), (y, y_n) = stages[k - 1], stages[k]
            self.instance(names.get(k, f"c{tag}_{k}"), {"A": a, "A_N": a_n, "Y": y, "Y_N": y_n}, dut_vss if k == cells_in_chain else "VSS")
            if k <= cells_in_chain + 1:
                self.wiring(y, y_n)
        return stages[:cells_in_chain + 1]

    def text(self, control, klu=True):
        """The deck's text, after checking that bias cells drive every tail within their rating."""
        text = "\n".join(self.lines + ngspice.control(control, klu))
        if isinstance(self.bias, fixture.BiasCell):
            fixture.check_bias(text, {cell: cells.circuit(cell).ports for cell in cells.CELLS})
        return text


def follows(cell, true_high, stages):
    """Whether a chain's true output is high after a count of stages, from the function of Y."""
    sense = {"A": True, "!A": False}
    function = liberty.FUNCTIONS[cell]["Y"]
    if function not in sense:
        raise measure.MeasureError(f"{cell}: the chain benches drive cells whose Y is A or !A, not {function}")
    return true_high if sense[function] or stages % 2 == 0 else not true_high


def square(low, high, frequency_ghz):
    period = 1000 / frequency_ghz
    width = period / 2 - EDGE_PS
    return (f"pulse({low} {high} 0 {EDGE_PS}p {EDGE_PS}p {width:.3f}p {period:.3f}p)",
            f"pulse({high} {low} 0 {EDGE_PS}p {EDGE_PS}p {width:.3f}p {period:.3f}p)")


def dc_deck(cell, header, netlist, vdd, bias=None, extra=(), cells_in_chain=DC_CELLS, includes=(), rise=0):
    """Two chains at DC, one in each state; extra names more vectors to print, as (name, expression)."""
    deck = Deck(f"DC swing and tail current of {cell} at a chain's fixed point"
                + (f", gates' VSS {1000 * rise:g} mV above the bias cell's" if rise else ""), cell, header, netlist, vdd, bias, includes, rise)
    low, high = levels(vdd, deck.bias.fraction)
    prints = []
    for state, source in (("1", (high, low)), ("0", (low, high))):
        deck.lines.append(f"vmeas_{state} vssdut_{state} VSS 0")
        stages = deck.chain(state, source, state == "1", cells_in_chain, dut_vss=f"vssdut_{state}")
        names = []
        for k in (cells_in_chain - 1, cells_in_chain):
            y, y_n = stages[k]
            prints += [f"let y_{state}_{k} = v({y})", f"let yn_{state}_{k} = v({y_n})"]
            names += [f"y_{state}_{k}", f"yn_{state}_{k}"]
        prints += [f"let tail_{state} = i(vmeas_{state})", f"print {' '.join(names)} tail_{state}"]
    prints += [f"let replica_difference = {deck.bias.difference}", f"let replica_tail = {deck.bias.tail}",
               "print replica_difference replica_tail"]
    for name, expression in extra:
        prints += [f"let {name} = {expression}", f"print {name}"]
    return deck.text(["op"] + prints)


def probes(cells_in_chain=CHAIN_CELLS, bias=fixture.CELL):
    """Names of the waveforms that a chain deck writes: the last two stages, then the replica's outputs."""
    return [f"v(y_{cells_in_chain - 1})", f"v(yn_{cells_in_chain - 1})", f"v(y_{cells_in_chain})", f"v(yn_{cells_in_chain})",
            *bias.outputs]


def after(table, start):
    """The rows of a written run from a time on, where a warm-up ends."""
    if not start:
        return table
    keep = [k for k, time in enumerate(table["time"]) if time >= start]
    if len(keep) < 2:
        raise measure.MeasureError(f"the run ends {1e9 * table['time'][-1]:.4f} ns in, before its warm-up of {1e9 * start:g} ns is over")
    return {name: [values[k] for k in keep] for name, values in table.items()}


def arrival_ns(cells_in_chain):
    return cells_in_chain * ARRIVAL_PS_A_CELL / 1000


def stop_ns(frequency, cells_in_chain=CHAIN_CELLS, counted=COUNTED_PERIODS, arrival=None):
    """Latest end of a chain run: the bound on the first crossing, then every period the deck may count, and one more."""
    return (arrival_ns(cells_in_chain) if arrival is None else arrival) + (MOST_PERIODS + counted + 2) / frequency


def first_crossing_control(frequency, rising, arrival, warmup, stop, probe="v(dut_diff)", edge="cross"):
    """Control lines that start a deck's run of stop ns and run it to the first crossing of a probe, or to the bound on
    it, and set first to its time, or to -1 where it never crosses.

    Without a warm-up the run stops where the probe leaves its starting sense, which rising gives. With one, it runs
    through the warm-up and a period and a half more, and takes the first crossing after the warm-up, where the probe
    is already moving.
    """
    limit = ngspice.points(f"{STEP_PS}p", f"{stop:.4f}n", f"{STEP_PS}p")
    stop = f"{stop:.4f}n"
    true_high = not rising
    if not warmup:
        sense = "<" if true_high else ">"
        return [
            f"stop after {limit}",
            f"stop when {probe} {sense} 0",
            f"stop when time > {arrival:.4f}n",
            f"tran {STEP_PS}p {stop} 0 {STEP_PS}p",
            "let first = -1",
            f"let moved = {'vecmin' if true_high else 'vecmax'}({probe})",
            f"if moved {sense} 0",
            f"  meas tran first when {probe}=0 {edge}=1",
            "end",
        ]
    return [
        f"stop after {limit}",
        f"stop when time > {warmup + LOOK_PERIODS / frequency:.4f}n",
        f"tran {STEP_PS}p {stop} 0 {STEP_PS}p",
        "let first = -1",
        f"meas tran probe_high max {probe} from={warmup:g}n",
        f"meas tran probe_low min {probe} from={warmup:g}n",
        "if (probe_high > 0) and (probe_low < 0)",
        f"  meas tran first when {probe}=0 {edge}=1 td={warmup:g}n",
        "end",
    ]


def settle_control(frequency, true_high, outputs, arrival, counted, warmup=0):
    """Control lines that run a chain until its last cell's outputs have settled and swung counted periods more.

    The run stops first where the cell under test crosses, or at the bound on that crossing, after a warm-up where
    the bias source needs one. It then goes on a period at a time, and ends counted + 1 periods after two successive
    periods swing within SETTLED_V of each other, or after MOST_PERIODS without that. The bench judges the written
    waveform again, so the deck only chooses where to stop, with one period to spare.
    """
    period = 1 / frequency
    y, y_n = outputs
    stop = warmup + stop_ns(frequency, counted=counted, arrival=arrival)
    limit = ngspice.points(f"{STEP_PS}p", f"{stop:.4f}n", f"{STEP_PS}p")
    return [
        # Run to the first crossing, or to the bound on it
        *first_crossing_control(frequency, not true_high, arrival, warmup, stop),

        # Swing one period at a time until settled and counted
        f"let period = {period:.6g}n",
        "let n = 0",
        "let agreed = 0",
        "let last = 0",
        "let t = first + period",
        f"while (first > 0) and (n < {MOST_PERIODS + counted + 1})",
        "  delete all",
        f"  stop after {limit}",
        "  stop when time > $&t",
        "  resume",
        "  let t0 = t - period",
        f"  meas tran y_high max v({y}) from=$&t0 to=$&t",
        f"  meas tran y_low min v({y}) from=$&t0 to=$&t",
        f"  meas tran yn_high max v({y_n}) from=$&t0 to=$&t",
        f"  meas tran yn_low min v({y_n}) from=$&t0 to=$&t",
        "  let swing = y_high - y_low",
        "  if yn_high - yn_low < swing",
        "    let swing = yn_high - yn_low",
        "  end",
        "  let n = n + 1",
        f"  if (agreed = 0) and (n > 1) and (abs(swing - last) < {measure.SETTLED_V:g})",
        "    let agreed = n",
        "  end",
        "  let last = swing",
        f"  if ((agreed > 0) and (n >= agreed + {counted + 1})) or ((agreed = 0) and (n >= {MOST_PERIODS}))",
        "    break",
        "  end",
        "  let t = t + period",
        "end",
        "let chain_first = first",
        "let chain_periods = n",
        "let chain_agreed = agreed",
        "print chain_first chain_periods chain_agreed",
    ]


def chain_deck(cell, header, netlist, vdd, frequency, cells_in_chain=CHAIN_CELLS, bias=None, counted=COUNTED_PERIODS, includes=()):
    """One chain of like cells driven by a square wave, run until its last cell has settled, writing its last two stages."""
    deck = Deck(f"square wave at {frequency:g} GHz through a chain of {cells_in_chain} {cell}", cell, header, netlist, vdd, bias, includes)
    low, high = levels(vdd, deck.bias.fraction)
    stages = deck.chain("", square(low, high, frequency), False, cells_in_chain)
    y, y_n = stages[-1]
    deck.lines.append(f"bdut_diff dut_diff 0 v=v({y})-v({y_n})")
    control = settle_control(frequency, follows(cell, False, cells_in_chain), stages[-1], arrival_ns(cells_in_chain), counted,
                             deck.bias.warmup_ns)
    control += ["set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata waves.txt {' '.join(probes(cells_in_chain, deck.bias))}"]
    return deck.text(control)


def operating_point(cell, dc, vdd, cells_in_chain=DC_CELLS):
    """Fail unless the device under test's inputs and outputs sit in CML states that follow the drive."""
    for state, driven in (("1", True), ("0", False)):
        for k, name in ((cells_in_chain - 1, "inputs A/A_N"), (cells_in_chain, "outputs Y/Y_N")):
            measure.cml_state(f"state {state}, {name}", dc[f"y_{state}_{k}"], dc[f"yn_{state}_{k}"], vdd, follows(cell, driven, k))


def dc_figures(cell, output, vdd, converge=True, bias=fixture.CELL, cells_in_chain=DC_CELLS):
    """Swing, steering and tail current of the device under test at the chain's fixed point.

    converge=False leaves out the check that the last two stages agree, for mismatch samples, where each
    cell's swing differs from its neighbour's by its own mismatch.
    """
    last = cells_in_chain
    names = [f"{side}_{state}_{k}" for state in ("1", "0") for k in (last - 1, last) for side in ("y", "yn")]
    dc = ngspice.values(output, names + ["tail_1", "tail_0", "replica_difference", "replica_tail"])
    bias.check(dc["replica_difference"], vdd, "at DC")
    operating_point(cell, dc, vdd, cells_in_chain)

    # Compare the last two stages' swings
    swings = {}
    for k in (last - 1, last):
        swing, _, _ = measure.least_swing({state: {"Y": dc[f"y_{state}_{k}"], "Y_N": dc[f"yn_{state}_{k}"]} for state in ("1", "0")})
        swings[k] = 1000 * swing
    if converge:
        measure.converged("DC swing", swings[last - 1], swings[last])

    # Take each state's steering from its load drops, which share one resistance
    steering = [measure.steering(vdd, dc[f"y_{state}_{last}"], dc[f"yn_{state}_{last}"]) for state in ("1", "0")]
    tails = [abs(dc["tail_1"]), abs(dc["tail_0"])]
    replica = bias.replica_tail(dc["replica_tail"])
    if replica <= 0:
        raise measure.MeasureError("the replica carries no tail current")
    return {
        "swing_mv": [swings[last]],
        "tail_ua": [1e6 * tail for tail in tails],
        "steering_pct": [100 * min(steering)],
        "tail_ratio": [tail / replica for tail in tails],
        "replica_tail_ua": [1e6 * replica],
    }


@dataclass
class Chain:
    """A chain run at one frequency: its waveforms, its last cell judged, and the stage before over the same periods."""
    frequency: float
    table: dict
    last: measure.Settled
    before_mv: float

    @property
    def least_mv(self):
        return 1000 * self.last.least

    @property
    def passes(self):
        return self.last.first is not None and self.least_mv >= FMAX_LIMIT_MV

    def judged_start(self):
        """Start of the first judged period."""
        return self.last.first + (self.last.judged.start - 1) / (1e9 * self.frequency)


def read_chain(folder, frequency, vdd, cells_in_chain=CHAIN_CELLS, bias=fixture.CELL, counted=COUNTED_PERIODS):
    """Judge a chain run's last cell from its waveforms, after checking the replica at the end of the run."""
    names = probes(cells_in_chain, bias)
    table = ngspice.table(Path(folder) / "waves.txt", ["time"] + names)
    bias.check_run(table, vdd, f"at the end of {Path(folder).name}")
    table = after(table, 1e-9 * bias.warmup_ns)
    period = 1e-9 / frequency
    try:
        last = measure.settled(table["time"], table[names[2]], table[names[3]], period, counted, MOST_PERIODS)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"at {frequency:g} GHz, {error}") from error

    # Swing the stage before over the judged periods
    before = 0.0
    if last.first is not None:
        start = last.first + (last.judged.start - 1) * period
        before = min(min(measure.period_swings(table["time"], table[name], start, period, len(last.judged))) for name in names[:2])
    return Chain(frequency, table, last, 1000 * before)


def run_chains(cell, header, netlist, vdd, frequencies, folder, title, stage, bias=None, counted=COUNTED_PERIODS,
               cells_in_chain=CHAIN_CELLS, threads=None, includes=()):
    """Simulate one chain deck a frequency, spread over the workers, and judge each."""
    folders = {frequency: Path(folder) / f"{stage}_{frequency:g}" for frequency in frequencies}

    def one(frequency):
        # Remove an earlier run's waveforms, so that a failed run is never read as passing
        (folders[frequency] / "waves.txt").unlink(missing_ok=True)
        deck = chain_deck(cell, header, netlist, vdd, frequency, cells_in_chain, bias, counted, includes)
        ngspice.simulate(f"{title}: {stage} at {frequency:g} GHz", deck, folders[frequency], sys.stderr)
        return read_chain(folders[frequency], frequency, vdd, cells_in_chain, bias or fixture.CELL, counted)

    with ThreadPoolExecutor(max_workers=min(threads or workers(), len(frequencies))) as pool:
        return dict(zip(frequencies, pool.map(one, frequencies)))


def edge_delays(chain, cells_in_chain=CHAIN_CELLS):
    """Delay of the device under test for a rising and a falling input, in the chain's judged periods."""
    table, k = chain.table, cells_in_chain
    if chain.last.first is None:
        raise measure.MeasureError(f"at {chain.frequency:g} GHz the device under test never crossed")
    time = table["time"]
    din = [a - b for a, b in zip(table[f"v(y_{k - 1})"], table[f"v(yn_{k - 1})"])]
    dout = [a - b for a, b in zip(table[f"v(y_{k})"], table[f"v(yn_{k})"])]
    delays = []
    for edge in ("rising", "falling"):
        t_in = measure.crossing(time, din, chain.judged_start(), edge)
        t_out = measure.crossing(time, dout, t_in, edge)
        delays.append(1e12 * measure.delay(t_in, t_out, edge))
    return delays


def start_ghz(cell, corner):
    """The last committed fmax of a cell at a corner, where its search starts."""
    try:
        starts = tomllib.loads(STARTS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasureError(f"{STARTS.name} can't be read ({cli.first_line(error)})") from error
    table = starts.get(cell, {})
    value = table.get(corner) if isinstance(table, dict) else None
    if value is None:
        raise measure.MeasureError(f"{STARTS.name} holds no starting fmax of {cell} at {corner!r}")
    return measure.finite(f"the starting fmax of {cell} at {corner}", value)


def fmax(cell, header, netlist, vdd, folder, title, start, bias=None, threads=None):
    """Search fmax from start, and check at the result that the chain's last two stages agree."""
    found = {}

    def evaluate(frequencies):
        found.update(run_chains(cell, header, netlist, vdd, frequencies, folder, title, "fmax", bias, threads=threads))
        return [found[frequency].passes for frequency in frequencies]

    reported, _ = measure.search(start, evaluate, MOST_SIMULATIONS)
    chain = found[reported]
    measure.converged(f"swing at {reported:g} GHz", chain.before_mv, chain.least_mv)
    return reported, found


def run(cell, header, netlist, vdd, folder, title=None, corner=None):
    """Check the operating point at DC, also with the gates' VSS raised, take the delay at DELAY_GHZ, then search fmax
    from the committed figure."""
    folder = Path(folder)
    title = title or label(cell)
    start = start_ghz(cell, corner or os.environ.get("SIGNOFF_CORNER", ""))
    bias = fixture.BiasCell.from_netlist(netlist)

    # Print progress on stderr, because stdout carries the figures
    def fixed_point(rise):
        name = f"dc_vss{round(1e3 * rise)}" if rise else "dc"
        what = f" with VSS {1e3 * rise:g} mV above the bias cell's" if rise else ""
        deck = dc_deck(cell, header, netlist, vdd, rise=rise)
        return dc_figures(cell, ngspice.simulate(f"{title}: fixed point at DC{what}", deck, folder / name, sys.stderr), vdd)

    with ThreadPoolExecutor(max_workers=min(workers(), len(VSS_RISES))) as pool:
        found, within, beyond = pool.map(fixed_point, VSS_RISES)

    # Judge the rise that the block allows as the nominal case, and print the larger one apart
    for name in ("swing_mv", "tail_ua", "steering_pct", "tail_ratio"):
        found[name] += within[name]
    found.update({"swing_vss5_mv": beyond["swing_mv"], "tail_vss5_ua": beyond["tail_ua"], "tail_ratio_vss5": beyond["tail_ratio"]})

    slow = run_chains(cell, header, netlist, vdd, [DELAY_GHZ], folder, title, "delay", bias, counted=1)[DELAY_GHZ]
    found["delay_ps"] = edge_delays(slow)
    frequency, _ = fmax(cell, header, netlist, vdd, folder, title, start, bias)
    found["fmax_ghz"] = [frequency]
    return found


def run_mismatch(cell, header, netlist, vdd, folder, title=None):
    """The DC chain alone, for mismatch samples, without the check that its last two stages agree."""
    title = title or label(cell)
    output = ngspice.simulate(f"{title}: chain at DC", dc_deck(cell, header, netlist, vdd), Path(folder) / "dc", sys.stderr)
    return dc_figures(cell, output, vdd, converge=False)


def label(cell):
    """Name a bench's progress by its short name, the corner and the sample that signoff runs."""
    name = cell.removeprefix("satlink_").removesuffix("_1")
    words = [name]
    if os.environ.get("SIGNOFF_CORNER"):
        words.append(os.environ["SIGNOFF_CORNER"])
    if os.environ.get("SIGNOFF_SEED"):
        words.append(f"seed {os.environ['SIGNOFF_SEED']}")
    return " ".join(words)


def print_figures(found):
    """Print each figure as 'name = number', after checking every one, so that a failed bench prints none."""
    for name, values in found.items():
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) for value in values):
            raise measure.MeasureError(f"{name} = {values} holds a value that is not a finite number")
    for name, values in found.items():
        for value in values:
            # Print enough digits that a value just past a limit never rounds onto it
            print(f"{name} = {value:.7g}")


def environment(prog):
    """What signoff sets for a bench command: the header, the netlist, VDD and the run's folder.

    Prints a line that starts with the command's name and returns None when one is missing or VDD is no finite
    positive number.
    """
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, folder = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        print(f"{prog}: {error.args[0]} is not set; signoff sets it", file=sys.stderr)
        return None
    except ValueError:
        print(f"{prog}: SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number", file=sys.stderr)
        return None
    if not (math.isfinite(vdd) and vdd > 0):
        print(f"{prog}: SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a finite positive number", file=sys.stderr)
        return None
    return header, netlist, vdd, folder


def main(cell, argv=None):
    """Run as a signoff bench command and print each figure as 'name = number'."""
    # Name failures by the command that runs this bench
    prog = f"python3 -m satlink.benches.{cell.removeprefix('satlink_').removesuffix('_1')}"
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["mismatch"]):
        print(f"{prog}: usage: {prog} [mismatch]", file=sys.stderr)
        return 2

    # Read what signoff sets
    found = environment(prog)
    if found is None:
        return 2
    header, netlist, vdd, folder = found

    def figures():
        print_figures((run_mismatch if argv == ["mismatch"] else run)(cell, header, netlist, vdd, folder))
        return 0

    return cli.guarded(prog, figures)
