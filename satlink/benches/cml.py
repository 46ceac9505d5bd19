# Bench decks of two-level CML cells
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from satlink import cells, cli, corners, fixture
from satlink.benches import measure
from satlink.char import ngspice
from satlink.writers import liberty

# Drive the cell under test through a chain of like cells, so that its swing is the chain's fixed point
CHAIN_CELLS = 24
WIRING_FF = 5
EDGE_PS = 10
# Step no finer than 10 ps edges need; 1 ps moved no swing by more than 0.2 mV
STEP_PS = 2
# Settle for 60 ps a cell, twice a cell's delay at ss, before counting periods
SETTLE_PS_A_CELL = 60
PERIODS = 20
FMAX_LIMIT_MV = 200
# Space the grid by 1.25 and refine with 4 points, so that the reported fmax lies within 4.6% below the true one
GRID_GHZ = [round(1.5 * 1.25 ** k, 3) for k in range(9)]
CHAINS_A_DECK = 2
REFINE_POINTS = 4


def levels(vdd, fraction=corners.SWING_OF_VDD):
    """Low and high CML input levels: the replica's swing under VDD."""
    return round((1 - fraction) * vdd, 6), vdd


def workers():
    """Count the cores that this process may use, which taskset narrows."""
    return max(1, len(os.sched_getaffinity(0)))


class Deck:
    """A deck of chains of like cells, biased by the ideal replica loop."""

    def __init__(self, title, cell, header, netlist, vdd, loop=fixture.LOOP):
        self.cell = cell
        self.circuit = cells.circuit(cell)
        self.vdd = vdd
        self.loop = loop
        self.lines = [f"* {title}", f".include {header}", f".include {netlist}",
                      f"vdd VDD 0 {vdd}", "vss VSS 0 0"] + loop.lines + [loop.nodeset(vdd)]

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

        # Guess each stage's state, because Newton steps on a long chain otherwise fall back to gmin stepping
        low, high = levels(self.vdd, self.loop.fraction)
        for k, (y, y_n) in enumerate(stages):
            up = follows(self.cell, true_high, k)
            self.lines.append(f".nodeset v({y})={high if up else low} v({y_n})={low if up else high}")

        names = {cells_in_chain: f"dut_{tag}", cells_in_chain + 1: f"load_{tag}", cells_in_chain + 2: f"end_{tag}"}
        for k in range(1, cells_in_chain + 3):
            (a, a_n), (y, y_n) = stages[k - 1], stages[k]
            self.instance(names.get(k, f"c{tag}_{k}"), {"A": a, "A_N": a_n, "Y": y, "Y_N": y_n}, dut_vss if k == cells_in_chain else "VSS")
            if k <= cells_in_chain + 1:
                self.wiring(y, y_n)
        return stages[:cells_in_chain + 1]

    def text(self, control):
        return "\n".join(self.lines + ngspice.control(control))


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


def dc_deck(cell, header, netlist, vdd, loop=fixture.LOOP, extra=()):
    """Two chains at DC, one in each state; extra names more vectors to print, as (name, expression)."""
    low, high = levels(vdd, loop.fraction)
    deck = Deck(f"DC swing and tail current of {cell} at a chain's fixed point", cell, header, netlist, vdd, loop)
    prints = []
    for state, source in (("1", (high, low)), ("0", (low, high))):
        deck.lines.append(f"vmeas_{state} vssdut_{state} 0 0")
        stages = deck.chain(state, source, state == "1", dut_vss=f"vssdut_{state}")
        names = []
        for k in (CHAIN_CELLS - 1, CHAIN_CELLS):
            y, y_n = stages[k]
            prints += [f"let y_{state}_{k} = v({y})", f"let yn_{state}_{k} = v({y_n})"]
            names += [f"y_{state}_{k}", f"yn_{state}_{k}"]
        prints += [f"let tail_{state} = i(vmeas_{state})", f"print {' '.join(names)} tail_{state}"]
    prints += [f"let replica_difference = {fixture.DIFFERENCE}", f"let replica_tail = {fixture.TAIL}",
               "print replica_difference replica_tail"]
    for name, expression in extra:
        prints += [f"let {name} = {expression}", f"print {name}"]
    return deck.text(["op"] + prints)


def probes(frequencies, cells_in_chain=CHAIN_CELLS):
    """Names of the waveforms that a square-wave deck writes: the last two stages of each chain, then the replica."""
    names = []
    for n in range(len(frequencies)):
        for k in (cells_in_chain - 1, cells_in_chain):
            names += [f"v(yf{n}_{k})", f"v(ynf{n}_{k})"]
    return names + ["v(rep_y)", "v(rep_y_n)"]


def settle_ns(cells_in_chain=CHAIN_CELLS):
    return cells_in_chain * SETTLE_PS_A_CELL / 1000


def stop_ns(frequencies, cells_in_chain=CHAIN_CELLS):
    """End of a run: settling, the slowest chain's periods and one step more, so that rounding never cuts a period."""
    return settle_ns(cells_in_chain) + PERIODS / min(frequencies) + STEP_PS / 1000


def square_deck(cell, header, netlist, vdd, frequencies, cells_in_chain=CHAIN_CELLS, loop=fixture.LOOP):
    """Chains of like cells, each driven by a square wave, writing the last two stages' waveforms."""
    low, high = levels(vdd, loop.fraction)
    deck = Deck(f"square waves through chains of {cells_in_chain} {cell}", cell, header, netlist, vdd, loop)
    names = []
    for n, frequency in enumerate(frequencies):
        stages = deck.chain(f"f{n}", square(low, high, frequency), False, cells_in_chain)
        for y, y_n in stages[-2:]:
            names += [f"v({y})", f"v({y_n})"]
    names += ["v(rep_y)", "v(rep_y_n)"]
    control = [*ngspice.transient(f"{STEP_PS}p", f"{stop_ns(frequencies, cells_in_chain):.4f}n", f"{STEP_PS}p"),
               "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               f"wrdata waves.txt {' '.join(names)}"]
    return deck.text(control)


def operating_point(cell, dc, vdd):
    """Fail unless the device under test's inputs and outputs sit in CML states that follow the drive."""
    for state, driven in (("1", True), ("0", False)):
        for k, name in ((CHAIN_CELLS - 1, "inputs A/A_N"), (CHAIN_CELLS, "outputs Y/Y_N")):
            measure.cml_state(f"state {state}, {name}", dc[f"y_{state}_{k}"], dc[f"yn_{state}_{k}"], vdd, follows(cell, driven, k))


def dc_figures(cell, output, vdd, converge=True, loop=fixture.LOOP):
    """Swing, steering and tail current of the device under test at the chain's fixed point.

    converge=False leaves out the check that the last two stages agree, for mismatch samples, where each
    cell's swing differs from its neighbour's by its own mismatch.
    """
    names = [f"{side}_{state}_{k}" for state in ("1", "0") for k in (CHAIN_CELLS - 1, CHAIN_CELLS) for side in ("y", "yn")]
    dc = ngspice.values(output, names + ["tail_1", "tail_0", "replica_difference", "replica_tail"])
    loop.check(dc["replica_difference"], vdd, "at DC")
    operating_point(cell, dc, vdd)

    # Compare the last two stages' swings
    swings = {}
    for k in (CHAIN_CELLS - 1, CHAIN_CELLS):
        swing, _, _ = measure.least_swing({state: {"Y": dc[f"y_{state}_{k}"], "Y_N": dc[f"yn_{state}_{k}"]} for state in ("1", "0")})
        swings[k] = 1000 * swing
    if converge:
        measure.converged("DC swing", swings[CHAIN_CELLS - 1], swings[CHAIN_CELLS])

    # Take each state's steering from its load drops, which share one resistance
    steering = [measure.steering(vdd, dc[f"y_{state}_{CHAIN_CELLS}"], dc[f"yn_{state}_{CHAIN_CELLS}"]) for state in ("1", "0")]
    tails = [abs(dc["tail_1"]), abs(dc["tail_0"])]
    replica = abs(dc["replica_tail"])
    if replica <= 0:
        raise measure.MeasureError("the replica carries no tail current")
    return {
        "swing_mv": [swings[CHAIN_CELLS]],
        "tail_ua": [1e6 * tail for tail in tails],
        "steering_pct": [100 * min(steering)],
        "tail_ratio": [tail / replica for tail in tails],
        "replica_tail_ua": [1e6 * replica],
    }


def chain_swings(table, n, start, period, cells_in_chain=CHAIN_CELLS):
    """Least period swing of each of a chain's last two stages, over PERIODS periods from start."""
    found = []
    for k in (cells_in_chain - 1, cells_in_chain):
        sides = [measure.period_swings(table["time"], table[f"v({side}f{n}_{k})"], start, period, PERIODS) for side in ("y", "yn")]
        found.append(1000 * min(min(side) for side in sides))
    return found


def read_waves(folder, frequencies, vdd, cells_in_chain=CHAIN_CELLS, loop=fixture.LOOP):
    """Each chain's last two stages' least period swings, after checking the replica at the end of the run."""
    table = ngspice.table(Path(folder) / "waves.txt", ["time"] + probes(frequencies, cells_in_chain))
    loop.check(table["v(rep_y)"][-1] - table["v(rep_y_n)"][-1], vdd, f"at the end of {Path(folder).name}")
    return table, {frequency: chain_swings(table, n, settle_ns(cells_in_chain) * 1e-9, 1e-9 / frequency, cells_in_chain)
                   for n, frequency in enumerate(frequencies)}


def groups(frequencies):
    """Split frequencies into decks of CHAINS_A_DECK chains, slowest first, so that the longest runs start first."""
    ordered = sorted(frequencies)
    return [ordered[i:i + CHAINS_A_DECK] for i in range(0, len(ordered), CHAINS_A_DECK)]


def run_squares(cell, header, netlist, vdd, frequencies, folder, title, stage, loop=fixture.LOOP, threads=None):
    """Simulate square-wave chains in decks spread over the workers; return each frequency's swings and each deck's table."""
    jobs = groups(frequencies)
    folders = [Path(folder) / f"{stage}{i + 1}" for i in range(len(jobs))]

    def one(i):
        # Remove an earlier run's waveforms, so that a failed run is never read as passing
        (folders[i] / "waves.txt").unlink(missing_ok=True)
        deck = square_deck(cell, header, netlist, vdd, jobs[i], loop=loop)
        label = f"{title}: {stage} {i + 1} of {len(jobs)} ({', '.join(f'{f:g}' for f in jobs[i])} GHz)"
        ngspice.simulate(label, deck, folders[i], sys.stderr)
        return read_waves(folders[i], jobs[i], vdd, loop=loop)

    with ThreadPoolExecutor(max_workers=min(threads or workers(), len(jobs))) as pool:
        results = list(pool.map(one, range(len(jobs))))
    swings, tables = {}, {}
    for group, (table, found) in zip(jobs, results):
        swings.update(found)
        for n, frequency in enumerate(group):
            tables[frequency] = (table, n)
    return swings, tables


def edge_delays(table, n):
    """Delay of the device under test for a rising and a falling input, taken after the chain has settled."""
    k = CHAIN_CELLS
    time = table["time"]
    din = [a - b for a, b in zip(table[f"v(yf{n}_{k - 1})"], table[f"v(ynf{n}_{k - 1})"])]
    dout = [a - b for a, b in zip(table[f"v(yf{n}_{k})"], table[f"v(ynf{n}_{k})"])]
    start = settle_ns() * 1e-9
    delays = []
    for edge in ("rising", "falling"):
        t_in = measure.crossing(time, din, start, edge)
        t_out = measure.crossing(time, dout, t_in, edge)
        delays.append(1e12 * measure.delay(t_in, t_out, edge))
    return delays


def fmax(cell, header, netlist, vdd, folder, title, loop=fixture.LOOP, grid_ghz=GRID_GHZ, threads=None):
    """Search the grid, refine once between its last pass and first fail, and check convergence at the result."""
    grid, tables = run_squares(cell, header, netlist, vdd, grid_ghz, folder, title, "grid", loop, threads)
    least = {frequency: last for frequency, (_, last) in grid.items()}
    passed, failed = measure.bracket(least, FMAX_LIMIT_MV)
    points = measure.between(passed, failed, REFINE_POINTS)
    fine, _ = run_squares(cell, header, netlist, vdd, points, folder, title, "refine", loop, threads)
    found = {**grid, **fine}
    reported, _ = measure.bracket({frequency: last for frequency, (_, last) in found.items()}, FMAX_LIMIT_MV)
    before, last = found[reported]
    measure.converged(f"swing at {reported:g} GHz", before, last)
    return reported, tables


def run(cell, header, netlist, vdd, folder, title=None, loop=fixture.LOOP):
    """Check the operating point at DC, then search fmax and take the delay from the slowest chain."""
    folder = Path(folder)
    title = title or label(cell)

    # Print progress on stderr, because stdout carries the figures
    output = ngspice.simulate(f"{title}: fixed point at DC", dc_deck(cell, header, netlist, vdd, loop), folder / "dc", sys.stderr)
    found = dc_figures(cell, output, vdd, loop=loop)
    frequency, tables = fmax(cell, header, netlist, vdd, folder, title, loop)
    table, n = tables[min(GRID_GHZ)]
    found["delay_ps"] = edge_delays(table, n)
    found["fmax_ghz"] = [frequency]
    return found


def run_mismatch(cell, header, netlist, vdd, folder, title=None):
    """The DC chain alone, short enough for mismatch samples, without the check that its last two stages agree."""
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


def main(cell, argv=None):
    """Run as a signoff bench command and print each figure as 'name = number'."""
    # Name failures by the command that runs this bench
    prog = f"python3 -m satlink.benches.{cell.removeprefix('satlink_').removesuffix('_1')}"
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["mismatch"]):
        print(f"{prog}: usage: {prog} [mismatch]", file=sys.stderr)
        return 2

    # Read what signoff sets
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, folder = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        print(f"{prog}: {error.args[0]} is not set; signoff sets it", file=sys.stderr)
        return 2
    except ValueError:
        print(f"{prog}: SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number", file=sys.stderr)
        return 2
    if not (math.isfinite(vdd) and vdd > 0):
        print(f"{prog}: SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a finite positive number", file=sys.stderr)
        return 2

    def figures():
        found = (run_mismatch if argv == ["mismatch"] else run)(cell, header, netlist, vdd, folder)

        # Check every figure before printing any, so that a failed bench prints none
        for name, values in found.items():
            if not all(math.isfinite(value) for value in values):
                raise measure.MeasureError(f"{name} = {values} holds a value that is not a finite number")
        for name, values in found.items():
            for value in values:
                # Print enough digits that a value just past a limit never rounds onto it
                print(f"{name} = {value:.7g}")
        return 0

    return cli.guarded(prog, figures)
