# Review runs of the extracted latch
import bisect
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from satlink import SatlinkError, cli, corners, fixture
from satlink.benches import cml, divider, measure
from satlink.benches import latch as bench
from satlink.benches.latch import BUFFER, LATCH, LatchDeck
from satlink.char import ngspice

PROG = "python -m satlink.studies.latch_review"
CHAIN_CELLS = cml.CHAIN_CELLS
DELAY_GHZ = cml.DELAY_GHZ
# Clock the start-up runs where the divider divides from a held state
START_UP_GHZ = {"tt": 3.0, "ss": 2.0}
# Kick one latch's Q with a current pulse of this length, searched on a geometric scale between these charges
KICK_PS = 20
LEAST_KICK_FC = 0.01
MOST_KICK_FC = 10.0
KICK_STEPS = 8
# Call a start balanced when each latch's outputs lie this close at the operating point
BALANCED_MV = 10.0
# Show how the split grows from the balanced state at the clock's first rising crossings
GROWTH_EDGES = 3
# Name the latch's inner clock nets as the extraction keeps them
INNER = ("ck", "ck_n")


class ReviewError(SatlinkError, ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    """One printed figure: its finding, what it is, its values, their unit and their format."""
    finding: str
    what: str
    values: tuple
    unit: str
    form: str = ".2f"

    def line(self, corner):
        numbers = ", ".join(f"{measure.finite(self.what, value):{self.form}}" for value in self.values)
        return f"{corner} {self.finding}: {self.what}: {numbers} {self.unit}".rstrip()


def files(corner, extracted, folder):
    """The corner's header, written into the folder, and both extracted netlists, which must exist."""
    paths = {}
    for cell in (BUFFER, LATCH):
        path = Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise ReviewError(f"no extracted netlist {path}; signoff extract writes it")
        paths[cell] = path.resolve()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = (folder / "header.spice").resolve()
    header.write_text("\n".join(ngspice.header(corner)) + "\n")
    return header, paths[BUFFER], paths[LATCH]


def stage(k):
    """The true and complement net of the data chain's stage k."""
    return f"bd_{k}", f"bnd_{k}"


def transparent_deck(header, buffer, latch, vdd, frequency, drive=1):
    """A transparent latch behind a chain of buffers whose last stage is drive buffers in parallel, its Q loaded by a
    like latch, run until Q has settled; writes the last three stages, Q and the replica."""
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise ReviewError(f"a drive of {drive!r} buffers is no driver")
    low, high = cml.levels(vdd)
    deck = LatchDeck(f"D through {CHAIN_CELLS} buffers, the last of drive {drive}, into a transparent latch at {frequency:g} GHz",
                     header, buffer, vdd, [latch], fixture.LOOP)
    before = deck.buffers("d", cml.square(low, high, frequency), CHAIN_CELLS - 1)

    # Repeat the last buffer for a higher drive, because ngspice can drop m= on a subcircuit
    data = stage(CHAIN_CELLS)
    for number in range(1, drive + 1):
        deck.instance(f"bd_{CHAIN_CELLS}_{number}", {"A": before[0], "A_N": before[1], "Y": data[0], "Y_N": data[1]})
    deck.wiring(*data)

    # Hold the clock high, and load Q with a like latch
    deck.transparent(data)

    # List D first, as the bench's reader of D to Q takes it
    names = [f"v({net})" for net in (*data, "q", "qn", "rep_y", "rep_y_n", *stage(CHAIN_CELLS - 1), *stage(CHAIN_CELLS - 2))]
    control = cml.settle_control(frequency, False, ("q", "qn"), cml.arrival_ns(CHAIN_CELLS + 1), 1)
    control += ["set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata waves.txt {' '.join(names)}"]
    return deck.text(control, klu=False), names


def kick_current(charge_fc, at_ns):
    """A current pulse that carries a charge in KICK_PS, with 1 ps edges, from a time."""
    amps = 1e-15 * charge_fc / (1e-12 * KICK_PS)
    start = 1000 * at_ns
    corners_ps = (start, start + 1, start + KICK_PS - 1, start + KICK_PS)
    return f"pwl(0 0 {corners_ps[0]:.3f}p 0 {corners_ps[1]:.3f}p {amps:.6g} {corners_ps[2]:.3f}p {amps:.6g} {corners_ps[3]:.3f}p 0)"


def divider_deck(header, buffer, latch, vdd, frequency, periods=divider.PERIODS, held=True, kick=None):
    """The bench's divider clocked through a chain, started from a held state or from the balanced one, with an optional
    kick (charge in fC, time in ns) into latch A's Q; writes the bench's waves, then each latch's CK and CK_N."""
    low, high = cml.levels(vdd)
    start = "a held state" if held else "its balanced state"
    deck = LatchDeck(f"divide-by-2 of two latches at {frequency:g} GHz, clock through a chain, from {start}", header, buffer, vdd, [latch], fixture.LOOP)
    clock = deck.buffers("c", cml.square(low, high, frequency), CHAIN_CELLS)
    a, b = deck.divider("", clock)

    # Drop the divider's held state, so that the operating point settles on the balanced one
    if not held:
        conditions = [line for line in deck.lines if line.startswith(".ic ")]
        if len(conditions) != 1:
            raise ReviewError(f"the bench's divider writes {len(conditions)} .ic lines, not one")
        deck.lines.remove(conditions[0])
    if kick is not None:
        charge, at_ns = kick
        deck.lines.append(f"ikick 0 {a[0]} {kick_current(charge, at_ns)}")
    deck.lines.append(f"bclock_diff clock_diff 0 v=v({clock[0]})-v({clock[1]})")

    # Keep the bench's order of probes, so that its readers apply
    names = [f"v({net})" for net in (*clock, *b, *a, "rep_y", "rep_y_n")]
    names += [f"v(x{latch_name}.{net})" for latch_name in ("la", "lb") for net in INNER]
    control = bench.divider_control(frequency, names, bench.bound_ns(frequency), periods)
    return deck.text(control, klu=False), names


def stage_delays(table, frequency, k):
    """Delay of the data chain's stage k for a rising and a falling input, in its own judged periods, as the buffer
    bench takes a buffer's delay."""
    period = 1e-9 / frequency
    try:
        last = measure.settled(table["time"], table[f"v(bd_{k})"], table[f"v(bnd_{k})"], period, 1, cml.MOST_PERIODS)
        renamed = {"time": table["time"]}
        for number in (k - 1, k):
            renamed[f"v(y_{number})"], renamed[f"v(yn_{number})"] = (table[f"v({net})"] for net in stage(number))
        return cml.edge_delays(cml.Chain(frequency, renamed, last, 0.0), k)
    except measure.MeasureError as error:
        raise ReviewError(f"stage {k} of the data chain at {frequency:g} GHz: {error}") from error


def read_transparent(folder, frequency, names, vdd):
    """The waves of a transparent deck, after checking the replica at the end of the run."""
    table = ngspice.table(Path(folder) / "waves.txt", ["time"] + names)
    fixture.LOOP.check(table["v(rep_y)"][-1] - table["v(rep_y_n)"][-1], vdd, f"at the end of {Path(folder).name}")
    return table


def difference(table, true, complement):
    """A differential waveform from two columns."""
    return [p - q for p, q in zip(table[true], table[complement])]


def clock_breakdown(table, names, frequency, periods=bench.CLOCK_TO_Q_PERIODS):
    """From each latch's opening clock edge at its pins to its CK - CK_N crossing (the pre-stage), and from there to
    its Q's next crossing (the core), with their sum, each the greatest over the judged edges.

    Latch A opens as the clock rises and latch B as it falls; each latch's own CK - CK_N rises as it opens. Returns
    {"rising": {...}, "falling": {...}}, each with prestage, core and total in ps.
    """
    time = table["time"]
    clock = difference(table, names[0], names[1])
    period = 1e-9 / frequency
    start = divider.judged_start(time, clock, period, 1e-9 * bench.bound_ns(frequency), periods)
    if start is None:
        raise ReviewError(f"clock breakdown at {frequency:g} GHz: the clock never reached the divider")
    found = {}
    for opening, output_names, inner_names in (("rising", names[4:6], names[8:10]), ("falling", names[2:4], names[10:12])):
        output, inner = difference(table, *output_names), difference(table, *inner_names)
        parts = {"prestage": [], "core": [], "total": []}
        after = start
        for _ in range(2 * periods - 1):
            try:
                edge = measure.crossing(time, clock, after, opening)
                inside = measure.crossing(time, inner, edge, "rising")
                following = min(measure.crossing(time, output, edge, sense) for sense in ("rising", "falling"))
            except measure.MeasureError as error:
                raise ReviewError(f"clock breakdown at {frequency:g} GHz, clock {opening}: {error}") from error

            # Require each step within half a clock period of the edge, before the other latch opens
            for name, when in (("CK - CK_N", inside), ("Q", following)):
                if when - edge >= period / 2:
                    raise ReviewError(f"clock breakdown at {frequency:g} GHz: {name} does not cross within half a clock "
                                      f"period of the {opening} edge at {1e9 * edge:.4f} ns")
            parts["prestage"].append(1e12 * measure.delay(edge, inside, f"pre-stage, clock {opening}"))
            parts["core"].append(1e12 * measure.delay(inside, following, f"core, clock {opening}"))
            parts["total"].append(1e12 * measure.delay(edge, following, f"clock to Q, clock {opening}"))
            after = edge + period / 2
        found[opening] = {name: max(values) for name, values in parts.items()}
    return found


def balanced(table, names, limit_mv=BALANCED_MV):
    """Each latch's outputs at the operating point, which must lie within limit_mv of each other; returns their mean level
    and the greater split in mV."""
    splits, levels = [], []
    for true, complement in (names[4:6], names[2:4]):
        sides = [measure.finite(f"{name} at the operating point", table[name][0]) for name in (true, complement)]
        splits.append(1000 * abs(sides[0] - sides[1]))
        levels += sides
    if max(splits) >= limit_mv:
        raise ReviewError(f"the divider's operating point is no balanced start: its latches' outputs lie "
                          f"{splits[0]:.3f} and {splits[1]:.3f} mV apart, not under {limit_mv:g} mV")
    return 1000 * sum(levels) / len(levels), max(splits)


@dataclass(frozen=True)
class Start:
    """The search for the least kick that starts a divider: the greatest charge tried that failed and the least that
    started it, either None where the search's end already holds, and every charge tried with its verdict."""
    fails_fc: float
    starts_fc: float
    tried: dict


def least_kick(evaluate, least=LEAST_KICK_FC, most=MOST_KICK_FC, steps=KICK_STEPS):
    """Bisect the least charge that starts the divider on a geometric scale, in a fixed count of steps.

    evaluate takes a list of charges in fC and returns whether each starts the divider. The first call tries both
    ends; a divider that the greatest charge does not start, or that the least already starts, ends the search.
    """
    least, most = measure.finite("least kick", least), measure.finite("greatest kick", most)
    if not 0 < least < most:
        raise ReviewError(f"kicks from {least:g} to {most:g} fC are no range")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise ReviewError(f"{steps!r} bisection steps are no search")
    tried = {}

    def judged(charges):
        verdicts = list(evaluate(charges))
        if len(verdicts) != len(charges):
            raise ReviewError(f"{len(verdicts)} verdicts for {len(charges)} kicks")
        for charge, starts in zip(charges, verdicts):
            if not isinstance(starts, bool):
                raise ReviewError(f"the verdict of a {charge:.4g} fC kick is {starts!r}, not a start or a failure")
            tried[charge] = starts
        return verdicts

    # Try both ends
    low_starts, high_starts = judged([least, most])
    if not high_starts:
        return Start(most, None, tried)
    if low_starts:
        return Start(None, least, tried)

    # Halve the bracket's ratio each step
    low, high = least, most
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if judged([middle])[0]:
            high = middle
        else:
            low = middle
    return Start(low, high, tried)


def pool(jobs, threads=None):
    """Run independent jobs, each a function without arguments, over the workers; returns their results in order."""
    with ThreadPoolExecutor(max_workers=max(1, min(threads or cml.workers(), len(jobs)))) as workers:
        return list(workers.map(lambda job: job(), jobs))


def simulate(label, deck, folder):
    """Run one deck into its folder after removing an earlier run's waves, so that a failed run is never read."""
    folder = Path(folder)
    (folder / "waves.txt").unlink(missing_ok=True)
    return ngspice.simulate(label, deck, folder, sys.stderr)


def load_in_inputs(into_buffer, into_latch, into_two):
    """The latch's D and D_N as a load in buffer inputs, from a buffer's greater delay into one buffer input, into the
    latch and into two buffer inputs, taking the delay as linear in the load."""
    one, latch, two = (max(measure.finite("delay", value) for value in delays) for delays in (into_buffer, into_latch, into_two))
    if two <= one:
        raise ReviewError(f"a buffer into two buffer inputs takes {two:.2f} ps, no more than into one ({one:.2f} ps), "
                          f"so a buffer input's share of the delay is unknown")
    return 1 + (latch - one) / (two - one)


def early_splits(table, names, count=GROWTH_EDGES):
    """Q - Q_N of latch A and of latch B, in mV, at the clock's first count rising crossings at the divider."""
    time = table["time"]
    clock = difference(table, names[0], names[1])
    found = {"A": [], "B": []}
    after = -math.inf
    for _ in range(count):
        try:
            after = measure.crossing(time, clock, after, "rising")
        except measure.MeasureError as error:
            raise ReviewError(f"the clock rises {len(found['A'])} times at the divider, not {count}: {error}") from error
        index = bisect.bisect_left(time, after)
        for latch_name, (true, complement) in (("A", names[4:6]), ("B", names[2:4])):
            # Interpolate within the step that holds the crossing
            share = (after - time[index - 1]) / (time[index] - time[index - 1])
            before, at = (table[true][k] - table[complement][k] for k in (index - 1, index))
            found[latch_name].append(1000 * (before + share * (at - before)))
    return found


def arrival_ns(table, names):
    """The clock's first rising crossing at the divider's pins."""
    try:
        return 1e9 * measure.crossing(table["time"], difference(table, names[0], names[1]), -math.inf, "rising")
    except measure.MeasureError as error:
        raise ReviewError(f"the clock never reaches the divider: {error}") from error


def review(corner, extracted, folder, threads=None, stream=None):
    """Every run of the review at one corner; prints each finding's figures once they are checked and returns them."""
    stream = stream or sys.stdout
    folder = Path(folder)
    header, buffer, latch = files(corner, extracted, folder)
    vdd, title = corner.vdd, f"latch review {corner.name}"
    frequency = START_UP_GHZ[corner.name]

    def show(*lines):
        for line in lines:
            print(line.line(corner.name) if isinstance(line, Figure) else f"{corner.name} {line}", file=stream, flush=True)

    def into_buffer():
        deck = cml.chain_deck(BUFFER, header, buffer, vdd, DELAY_GHZ, bias=fixture.LOOP, counted=1)
        simulate(f"{title}: V3 buffer into a like buffer", deck, folder / "v3_buffer")
        return cml.edge_delays(cml.read_chain(folder / "v3_buffer", DELAY_GHZ, vdd, bias=fixture.LOOP, counted=1))

    def transparent(drive):
        deck, names = transparent_deck(header, buffer, latch, vdd, DELAY_GHZ, drive)
        run = folder / f"transparent_drive{drive}"
        simulate(f"{title}: V3 and V5 transparent latch behind a drive-{drive} buffer", deck, run)
        return run, names, read_transparent(run, DELAY_GHZ, names, vdd)

    def clocked():
        deck, names = divider_deck(header, buffer, latch, vdd, DELAY_GHZ, bench.CLOCK_TO_Q_PERIODS)
        simulate(f"{title}: V5 divider at {DELAY_GHZ:g} GHz", deck, folder / "v5_divider")
        table, verdict = bench.read_divider(folder / "v5_divider", DELAY_GHZ, names, vdd, bench.bound_ns(DELAY_GHZ),
                                            bench.CLOCK_TO_Q_PERIODS, fixture.LOOP)
        if not verdict.divides:
            raise ReviewError(f"the divider does not divide at {DELAY_GHZ:g} GHz from a held state: {verdict.reason}")
        return clock_breakdown(table, names, DELAY_GHZ)

    def held():
        deck, names = bench.divider_deck(header, buffer, vdd, frequency, [latch], bias=fixture.LOOP)
        simulate(f"{title}: V4 divider at {frequency:g} GHz from a held state", deck, folder / "v4_held")
        return bench.read_divider(folder / "v4_held", frequency, names, vdd, bench.bound_ns(frequency), bias=fixture.LOOP)[1]

    def kicked(kick):
        run = folder / ("v4_balanced" if kick is None else f"v4_kick_{kick[0]:.4g}fC")
        deck, names = divider_deck(header, buffer, latch, vdd, frequency, held=False, kick=kick)
        what = "no kick" if kick is None else f"a {kick[0]:.4g} fC kick"
        simulate(f"{title}: V4 divider at {frequency:g} GHz from its balanced state, {what}", deck, run)
        table, verdict = bench.read_divider(run, frequency, names, vdd, bench.bound_ns(frequency), bias=fixture.LOOP)
        return table, names, verdict

    # Run every independent deck, the longest first
    started = time.monotonic()
    control, (table, names, verdict), clock, reference, drive1, drive2 = pool(
        [held, lambda: kicked(None), clocked, into_buffer, lambda: transparent(1), lambda: transparent(2)], threads)

    # Take the buffer's delay into the latch, and into a drive-2 buffer and from it into the latch
    into_latch = stage_delays(drive1[2], DELAY_GHZ, CHAIN_CELLS)
    into_two = stage_delays(drive2[2], DELAY_GHZ, CHAIN_CELLS - 1)
    drive2_into_latch = stage_delays(drive2[2], DELAY_GHZ, CHAIN_CELLS)
    found = {"V3": [
        Figure("V3", f"a chain's buffer into a like buffer at {DELAY_GHZ:g} GHz, rising and falling input", tuple(reference), "ps"),
        Figure("V3", "a chain's buffer into the transparent latch's D and D_N", tuple(into_latch), "ps"),
        Figure("V3", "a chain's buffer into a drive-2 buffer (two buffers in parallel)", tuple(into_two), "ps"),
        Figure("V3", "the drive-2 buffer into the transparent latch's D and D_N", tuple(drive2_into_latch), "ps"),
        Figure("V3", "the latch's D and D_N as a load in buffer inputs, from the greater delays",
               (load_in_inputs(reference, into_latch, into_two),), "inputs"),
    ]}
    show(*found["V3"])

    # Break the clock to Q down, beside D to Q
    edges = f"the greatest of {2 * bench.CLOCK_TO_Q_PERIODS - 1} edges"
    found["V5"] = [
        Figure("V5", f"D to Q while transparent at {DELAY_GHZ:g} GHz, rising and falling D",
               tuple(bench.d_to_q(drive1[0], DELAY_GHZ, drive1[1], vdd, fixture.LOOP)), "ps"),
    ]
    for part, what in (("prestage", "CLK at the pins to CK - CK_N (pre-stage)"), ("core", "CK - CK_N to Q (core)"),
                       ("total", "CLK at the pins to Q")):
        found["V5"].append(Figure("V5", f"{what} at {DELAY_GHZ:g} GHz, the latch opening as CLK rises and as it falls, {edges}",
                                  (clock["rising"][part], clock["falling"][part]), "ps"))
    show(*found["V5"])

    # Start from the balanced state, and search the kick where the divider does not start by itself
    if not control.divides:
        raise ReviewError(f"the divider does not divide at {frequency:g} GHz from a held state, so its start from the "
                          f"balanced state shows nothing: {control.reason}")
    level, split = balanced(table, names)
    found["V4"] = [Figure("V4", "operating point with the clock held and no .ic, every latch output's mean level", (level,), "mV"),
                   Figure("V4", "the same, the greater split of a latch's Q and Q_N", (split,), "mV")]
    splits = early_splits(table, names)
    for latch_name in ("A", "B"):
        found["V4"].append(Figure("V4", f"latch {latch_name}'s Q - Q_N from the balanced state at the clock's first "
                                        f"{GROWTH_EDGES} rising crossings at the divider", tuple(splits[latch_name]), "mV"))
    show(*found["V4"], f"V4: the divider at {frequency:g} GHz divides from a held state, and from its balanced state "
                       f"{'it divides' if verdict.divides else 'it does not: ' + verdict.reason}")
    if not verdict.divides:
        # Kick where the unkicked run's clock first rises at the divider, a time that the chain alone sets
        arrival = arrival_ns(table, names)

        def evaluate(charges):
            results = pool([lambda charge=charge: kicked((charge, arrival))[2].divides for charge in charges], threads)
            for charge, starts in zip(charges, results):
                print(f"{title}: V4 a {charge:.4g} fC kick {'starts' if starts else 'does not start'} the divider",
                      file=sys.stderr, flush=True)
            return results

        search = least_kick(evaluate)
        found["kick"] = search
        if search.starts_fc is None:
            show(f"V4: no kick up to {MOST_KICK_FC:g} fC starts the divider")
        elif search.fails_fc is None:
            show(f"V4: the least kick tried, {LEAST_KICK_FC:g} fC, already starts the divider")
        else:
            figure = Figure("V4", f"a {KICK_PS} ps kick into latch A's Q at the clock's first rising crossing at the divider "
                                  f"({arrival:.4f} ns), the greatest that fails and the least that starts it, "
                                  f"{KICK_STEPS} bisection steps", (search.fails_fc, search.starts_fc), "fC", ".4g")
            found["V4"].append(figure)
            show(figure)
    print(f"{title} ended in {time.monotonic() - started:.1f} s", file=sys.stderr, flush=True)
    return found


def main(argv=None):
    parser = cli.Parser(prog=PROG)
    parser.add_argument("--corner", choices=list(corners.CORNERS))
    parser.add_argument("--folder", default="build/studies/latch_review")
    parser.add_argument("--extracted", default="build/extracted")
    args = parser.parse_args(argv)

    def body():
        for name in [args.corner] if args.corner else list(corners.CORNERS):
            review(corners.corner(name), args.extracted, Path(args.folder) / name)
        return 0

    return cli.guarded(PROG, body)


if __name__ == "__main__":
    sys.exit(main())
