# Bench of satlink_bias_1
import cmath
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from satlink import cells, cli, fixture
from satlink.benches import cml, measure
from satlink.char import ngspice

BIAS = "satlink_bias_1"
BUFFER = "satlink_buf_1"
LATCH = "satlink_latch_1"

# Load VBN at its two ends: the rated 32 drive-1 tails, a latch counting as two, with 200 um of Metal3, and one
# buffer's tail with a net's short wiring
RATED_TAILS = fixture.RATED_TAILS
LATCH_TAILS = fixture.TAILS[LATCH]
ENDS = ("one", "rated")

# Ramp VDD from 0 V and take the last time VBN lies outside 2% of its final value; the run is three times the
# specification's 200 ns, and VBN must lie within 0.2% of its final value over its last 200 ns
RAMP_NS = 10
SETTLE_BAND = 0.02
START_NS = 600
QUIET_NS = 200
QUIET_SHARE = 0.002

# Step REF by 50 mV up and back down, each step given 300 ns, the last 100 ns of which must hold VBN within 1% of
# the step's move; a step must move VBN by 1 mV at least
STEP_MV = 50
STEP_AT_NS = 20
STEP_WINDOW_NS = 300
STEP_QUIET_NS = 100
STEP_QUIET_SHARE = 0.01
LEAST_MOVE_V = 0.001

# Step at most a fiftieth of the loop's period at each end's crossover, about 150 MHz at one tail and 30 MHz at the
# rated load in the design's hand figures
MAX_STEP_NS = {"one": 0.1, "rated": 0.5}

# Open the loop at the gate of the follower on the replica's on side, rn, and sweep it
OPEN = f"{BIAS}_open"
OPENED_NET = "rn"
BROKEN_PORT = "RNB"
AC_POINTS = "dec 50 10k 10g"
# The opened loop's phase at its lowest frequency must lie this near 0 degrees, or the loop is no negative feedback
PHASE_AT_DC_DEG = 20

PROG = "python3 -m satlink.benches.bias"


class BiasError(measure.MeasureError):
    pass


def latch_count(other_tails=0):
    """Latches that make up the rated load beside other tails on VBN."""
    count, rest = divmod(RATED_TAILS - other_tails, LATCH_TAILS)
    if rest or count < 0:
        raise BiasError(f"{other_tails} other tails leave no whole count of latches for a load of {RATED_TAILS} tails")
    return count


def load(end, latches=None):
    """The load on VBN at one end: static cells whose inputs sit at VDD and LOW, the library's levels, each output with
    wiring; latches makes the rated load of fewer latches beside other tails."""
    if end not in ENDS:
        raise BiasError(f"no load end {end!r}; the ends are {', '.join(ENDS)}")
    lines = []
    if end == "one":
        ports = {"A": "VDD", "A_N": "LOW", "Y": "yl", "Y_N": "ynl", "VBN": "VBN", "VDD": "VDD", "VSS": "VSS"}
        lines.append(f"xl_buf {' '.join(ports[port] for port in cells.circuit(BUFFER).ports)} {BUFFER}")
        lines += [f"cl_y yl 0 {cml.WIRING_FF}f", f"cl_yn ynl 0 {cml.WIRING_FF}f"]
        return lines
    for k in range(latch_count() if latches is None else latches):
        ports = {"D": "VDD", "D_N": "LOW", "CLK": "VDD", "CLK_N": "LOW", "Q": f"ql{k}", "Q_N": f"qnl{k}",
                 "VBN": "VBN", "VDD": "VDD", "VSS": "VSS"}
        lines.append(f"xl_latch{k} {' '.join(ports[port] for port in cells.circuit(LATCH).ports)} {LATCH}")
        lines += [f"cl_q{k} ql{k} 0 {cml.WIRING_FF}f", f"cl_qn{k} qnl{k} 0 {cml.WIRING_FF}f"]
    return lines


def reach(end, near, far, tag):
    """The wiring from the bias cell's pin to its load: 200 um of Metal3 at the rated end, a short net otherwise."""
    if end == "rated":
        return fixture.wire(near, far, tag)
    return [f"rw{tag} {near} {far} 1", f"cw{tag} {far} 0 {cml.WIRING_FF}f"]


def ports():
    """Every cell's ports, the opened bias cell's too, for the check of a deck's bias."""
    found = {cell: cells.circuit(cell).ports for cell in cells.CELLS}
    found[OPEN] = found[BIAS] + [BROKEN_PORT]
    return found


def dc_deck(header, netlist, vdd, cells_in_chain=cml.DC_CELLS, bias=None):
    """A DC chain of buffers in each state and latches up to the rated load, all on VBN from the bias cell, which
    draws its current from its own VDDB."""
    bias = bias or fixture.BiasCell.from_netlist(netlist, supply="VDDB")
    deck = cml.Deck(f"{BIAS} at DC with buffer chains and latches making its rated load", BUFFER, header, netlist, vdd, bias)
    low, high = cml.levels(vdd)
    prints = []
    for state, drive in (("1", (high, low)), ("0", (low, high))):
        stages = deck.chain(state, drive, state == "1", cells_in_chain)
        names = []
        for k in (cells_in_chain - 1, cells_in_chain):
            y, y_n = stages[k]
            prints += [f"let y_{state}_{k} = v({y})", f"let yn_{state}_{k} = v({y_n})"]
            names += [f"y_{state}_{k}", f"yn_{state}_{k}"]
        prints.append(f"print {' '.join(names)}")

    # Count the chains' buffers, a tail each, and make up the rated load with latches
    buffers = sum(1 for line in deck.lines if line.lower().startswith("x") and line.split()[-1] == BUFFER)
    deck.lines.append(f"vlow LOW 0 {low}")
    deck.lines += load("rated", latches=latch_count(buffers))
    high, low = bias.outputs
    prints += ["let supply = -i(vvddb)", "let vbn = v(VBN)", f"let replica_high = {high}", f"let replica_low = {low}",
               "print supply vbn replica_high replica_low"]
    return deck.text(["op"] + prints)


def dc_figures(output, vdd, cells_in_chain=cml.DC_CELLS):
    """The chain's swing at its fixed point, the cell's own current, VBN and the replica's outputs."""
    last = cells_in_chain
    names = [f"{side}_{state}_{k}" for state in ("1", "0") for k in (last - 1, last) for side in ("y", "yn")]
    dc = ngspice.values(output, names + ["supply", "vbn", "replica_high", "replica_low"])
    cml.operating_point(BUFFER, dc, vdd, cells_in_chain)
    swings = {}
    for k in (last - 1, last):
        swing, _, _ = measure.least_swing({state: {"Y": dc[f"y_{state}_{k}"], "Y_N": dc[f"yn_{state}_{k}"]} for state in ("1", "0")})
        swings[k] = 1000 * swing
    measure.converged("DC swing", swings[last - 1], swings[last])
    if dc["supply"] <= 0:
        raise BiasError(f"the bias cell draws {1e6 * dc['supply']:.3g} uA from VDD")
    return {"swing_mv": swings[last], "supply_ua": 1e6 * dc["supply"], "vbn": dc["vbn"],
            "replica_mv": 1000 * (dc["replica_high"] - dc["replica_low"])}


def checked(lines, control):
    """A deck's text, after checking that its bias cell drives at most its rated load."""
    text = "\n".join(lines + ngspice.control(control))
    fixture.check_bias(text, ports(), (BIAS, OPEN))
    return text


def transient_lines(header, netlist, vdd_source, end, title):
    """A deck's lines up to its control section: the bias cell on a supply that a source sets, and one load end."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}", vdd_source, "vss VSS 0 0",
             "blow LOW 0 v=0.7*v(VDD)", f"xbias VBN0 REF VDD VSS {BIAS}"]
    return lines + reach(end, "VBN0", "VBN", "l") + load(end)


def start_deck(header, netlist, vdd, end):
    """VDD ramped from 0 V in RAMP_NS with the cell's REF open, VBN written for the settling judge."""
    stop = f"{START_NS}n"
    lines = transient_lines(header, netlist, f"vdd VDD 0 pwl(0 0 {RAMP_NS}n {vdd})", end,
                            f"{BIAS} started by a {RAMP_NS} ns VDD ramp, load {end}")
    control = [*ngspice.transient(f"{MAX_STEP_NS[end]}n", stop, f"{MAX_STEP_NS[end]}n"),
               "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "wrdata waves.txt v(vbn0)"]
    return checked(lines, control)


def step_times():
    up = STEP_AT_NS
    down = up + STEP_WINDOW_NS
    return up, down, down + STEP_WINDOW_NS


def step_deck(header, netlist, vdd, end):
    """REF held at 0.70 VDD by a source, stepped up by STEP_MV and back down, VBN written for the overshoot judge."""
    up, down, stop = step_times()
    ref = 0.7 * vdd
    high = ref + STEP_MV / 1000
    lines = transient_lines(header, netlist, f"vdd VDD 0 {vdd}", end, f"{BIAS} with REF stepped by {STEP_MV} mV, load {end}")
    lines.append(f"vref REF 0 pwl(0 {ref:.6g} {up}n {ref:.6g} {up + 0.1:g}n {high:.6g} {down}n {high:.6g} {down + 0.1:g}n {ref:.6g})")
    control = [*ngspice.transient(f"{MAX_STEP_NS[end]}n", f"{stop}n", f"{MAX_STEP_NS[end]}n"),
               "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "wrdata waves.txt v(vbn0)"]
    return checked(lines, control)


def opened(text):
    """The bias cell's subcircuit renamed OPEN, its loop cut at the one MOS gate on rn and that gate made a port."""
    try:
        lines = fixture.subcircuit(text, BIAS)
    except fixture.FixtureError as error:
        raise BiasError(str(error)) from error
    cut = [number for number, line in enumerate(lines)
           if re.match(r"^[xm]", line, re.I) and len(line.split()) > 5 and "mos" in line.split()[5].lower()
           and line.split()[2].lower() == OPENED_NET]
    if len(cut) != 1:
        raise BiasError(f"{BIAS}: {len(cut)} MOS gates sit on {OPENED_NET}, not the one follower where the loop opens")
    words = lines[cut[0]].split()
    words[2] = BROKEN_PORT
    lines[cut[0]] = " ".join(words)
    header = lines[0].split()
    lines[0] = " ".join([header[0], OPEN] + header[2:] + [BROKEN_PORT])
    lines[-1] = f".ends {OPEN}"
    return "\n".join(lines) + "\n"


def ac_deck(header, netlist, opened_path, vdd, end):
    """The loop opened at the follower's gate, biased there by a closed copy's rn, with one load end on VBN."""
    lines = [f"* {BIAS} loop opened at the gate on {OPENED_NET}, load {end}", f".include {header}", f".include {netlist}",
             f".include {opened_path}", f"vdd VDD 0 {vdd}", "vss VSS 0 0", f"vlow LOW 0 {0.7 * vdd:.6g}",
             f"xclosed VBNC REFC VDD VSS {BIAS}", f"bdc RNDC 0 v=v(xclosed.{OPENED_NET})", f"vac {BROKEN_PORT} RNDC dc 0 ac 1",
             f"xbias VBN0 REF VDD VSS {BROKEN_PORT} {OPEN}"]
    lines += reach(end, "VBN0", "VBN", "l") + load(end)
    control = ["op", f"let rn_closed = v(xclosed.{OPENED_NET})", f"let rn_open = v(xbias.{OPENED_NET})", "print rn_closed rn_open",
               f"ac {AC_POINTS}", f"let loop_re = real(-v(xbias.{OPENED_NET}))", f"let loop_im = imag(-v(xbias.{OPENED_NET}))",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "wrdata waves.txt loop_re loop_im"]
    return checked(lines, control)


def settle_ns(time, values, band=SETTLE_BAND, quiet_ns=QUIET_NS, quiet_share=QUIET_SHARE):
    """The last time a waveform lies outside band of its final value, after checking that its end is quiet."""
    if len(time) != len(values) or len(time) < 2:
        raise BiasError(f"a settling waveform of {len(time)} times and {len(values)} values")
    measure.increasing(time)
    final = values[-1]
    if not final > 0:
        raise BiasError(f"VBN ends at {final:.4g} V")
    quiet = [abs(value - final) for t, value in zip(time, values) if t >= time[-1] - 1e-9 * quiet_ns]
    if max(quiet) > quiet_share * final:
        raise BiasError(f"VBN never settles: it moves {1000 * max(quiet):.3g} mV in the run's last {quiet_ns:g} ns, more than {100 * quiet_share:g}% of {final:.4g} V")
    limit = band * final
    outside = [k for k, value in enumerate(values) if abs(value - final) > limit]
    if not outside:
        raise BiasError("VBN starts within its settling band, so the run shows no start")
    k = outside[-1]
    if k + 1 >= len(values):
        raise BiasError("VBN lies outside its settling band at the run's end")
    # Interpolate where it enters the band for the last time
    a, b = abs(values[k] - final) - limit, abs(values[k + 1] - final) - limit
    share = a / (a - b) if a != b else 0.0
    return 1e9 * (time[k] + share * (time[k + 1] - time[k]))


def overshoot_pct(time, values, start_s, end_s, quiet_s, quiet_share=STEP_QUIET_SHARE, least_move=LEAST_MOVE_V):
    """The overshoot of one step's response between start and end, as a share of its move, after checking that it
    starts and ends quiet."""
    window = [(t, value) for t, value in zip(time, values) if start_s - quiet_s <= t <= end_s]
    before = [value for t, value in window if t <= start_s]
    after = [(t, value) for t, value in window if t >= start_s]
    if len(before) < 2 or len(after) < 2:
        raise BiasError(f"the waveform holds no step from {1e9 * start_s:g} to {1e9 * end_s:g} ns")
    initial, final = before[-1], after[-1][1]
    move = final - initial
    if abs(move) < least_move:
        raise BiasError(f"the step at {1e9 * start_s:g} ns moves VBN by {1000 * move:.3g} mV, under {1000 * least_move:g} mV")
    for name, values_in, reference in (("before", before, initial), ("at the end of", [v for t, v in after if t >= end_s - quiet_s], final)):
        spread = max(abs(value - reference) for value in values_in)
        if spread > quiet_share * abs(move):
            raise BiasError(f"VBN is not settled {name} the step at {1e9 * start_s:g} ns: it moves {1000 * spread:.3g} mV against a move of {1000 * move:.3g} mV")
    sense = 1 if move > 0 else -1
    beyond = max(sense * (value - final) for _, value in after)
    # Count a response that never passes its final value as no overshoot, never as a negative one
    return 100 * beyond / abs(move) if beyond > 0 else 0.0


def worst_overshoot(time, values, windows, quiet_s):
    """The greatest overshoot over several steps, each given as its start and end in seconds."""
    if not windows:
        raise BiasError("no step to judge")
    return max(overshoot_pct(time, values, start, end, quiet_s) for start, end in windows)


def phase_margin(frequency, real, imaginary, phase_at_dc=PHASE_AT_DC_DEG):
    """Phase margin, crossover frequency and gain at the lowest frequency of an opened loop's response."""
    if not (len(frequency) == len(real) == len(imaginary)) or len(frequency) < 2:
        raise BiasError("the opened loop's response has too few or uneven columns")
    measure.increasing(frequency)
    response = [complex(a, b) for a, b in zip(real, imaginary)]
    magnitude = [abs(value) for value in response]

    # Unwrap the phase from the lowest frequency
    phase, last = [], None
    for value in response:
        angle = math.degrees(cmath.phase(value))
        if last is not None:
            angle += 360 * round((last - angle) / 360)
        phase.append(angle)
        last = angle
    if abs(phase[0]) > phase_at_dc:
        raise BiasError(f"the opened loop's phase is {phase[0]:.1f} degrees at {frequency[0]:g} Hz, so the loop is no negative feedback")
    if magnitude[0] <= 1:
        raise BiasError(f"the opened loop's gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, so it never crosses unity")
    for k in range(len(magnitude) - 1):
        if magnitude[k] > 1 >= magnitude[k + 1]:
            # Interpolate on log scales
            share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
            crossover = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
            angle = phase[k] + share * (phase[k + 1] - phase[k])
            return 180 + angle, crossover, magnitude[0]
    raise BiasError(f"the opened loop's gain stays above unity up to {frequency[-1]:g} Hz")


def run(header, netlist, vdd, folder, part="response", threads=None):
    """The decks of one part of the bench at one corner, spread over the workers; returns each figure's values.

    The part "response" runs the DC chain, the starts and the steps, and the part "loop" the opened loop's AC runs,
    so that a loop that oscillates still has its phase margin measured.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title = cml.label(BIAS)
    if part == "loop":
        opened_path = folder / "opened.spice"
        try:
            opened_path.write_text(f"* {BIAS} with its loop opened, written by {PROG} from {netlist}\n"
                                   + opened(Path(netlist).read_text()))
        except OSError as error:
            raise BiasError(f"the netlist {netlist} can't be read ({cli.first_line(error)})") from error
        decks = {f"ac_{end}": ac_deck(header, netlist, opened_path, vdd, end) for end in ENDS}
    elif part == "response":
        decks = {"dc": dc_deck(header, netlist, vdd)}
        for end in ENDS:
            decks[f"start_{end}"] = start_deck(header, netlist, vdd, end)
            decks[f"step_{end}"] = step_deck(header, netlist, vdd, end)
    else:
        raise BiasError(f"no part {part!r} of the bench; the parts are response and loop")

    def one(name):
        # Remove an earlier run's waveforms, so that a failed run is never read as passing
        (folder / name / "waves.txt").unlink(missing_ok=True)
        return ngspice.simulate(f"{title}: {name}", decks[name], folder / name, sys.stderr)

    with ThreadPoolExecutor(max_workers=threads or cml.workers()) as pool:
        outputs = dict(zip(decks, pool.map(one, decks)))
    return judge_loop(folder, outputs) if part == "loop" else judge(folder, outputs, vdd)


def replica_pct(replica_mv, vdd):
    """The replica's rp - rn as a share of its target, 0.30 VDD."""
    return replica_mv / (10 * fixture.CELL.target(vdd))


def judge(folder, outputs, vdd):
    """The DC, start and step figures from each deck's output and waveforms."""
    dc = dc_figures(outputs["dc"], vdd)
    found = {"swing_mv": [dc["swing_mv"]], "supply_ua": [dc["supply_ua"]], "replica_pct": [replica_pct(dc["replica_mv"], vdd)],
             "settle_ns": [], "overshoot_pct": [], "overshoot_light_pct": []}
    up, down, stop = step_times()
    for end in ENDS:
        table = ngspice.table(folder / f"start_{end}" / "waves.txt", ["time", "v(vbn0)"])
        found["settle_ns"].append(settle_ns(table["time"], table["v(vbn0)"]))
        table = ngspice.table(folder / f"step_{end}" / "waves.txt", ["time", "v(vbn0)"])
        worst = worst_overshoot(table["time"], table["v(vbn0)"], [(1e-9 * up, 1e-9 * down), (1e-9 * down, 1e-9 * stop)],
                                1e-9 * STEP_QUIET_NS)
        found["overshoot_pct" if end == "rated" else "overshoot_light_pct"].append(worst)
    print(f"{cml.label(BIAS)}: VBN {1000 * dc['vbn']:.2f} mV, replica rp - rn {dc['replica_mv']:.2f} mV", file=sys.stderr)
    return found


def judge_loop(folder, outputs):
    """The phase margin at each load end from the opened loop's response."""
    found, notes = {"phase_margin_deg": []}, []
    for end in ENDS:
        ac = ngspice.values(outputs[f"ac_{end}"], ["rn_closed", "rn_open"])
        if abs(ac["rn_closed"] - ac["rn_open"]) > 0.001:
            raise BiasError(f"the opened loop at load {end} sits at rn = {ac['rn_open']:.4f} V, not at the closed loop's {ac['rn_closed']:.4f} V")
        table = ngspice.table(folder / f"ac_{end}" / "waves.txt", ["frequency", "loop_re", "loop_im"])
        margin, crossover, gain = phase_margin(table["frequency"], table["loop_re"], table["loop_im"])
        found["phase_margin_deg"].append(margin)
        notes.append(f"load {end}: loop gain {gain:.1f}, crossover {crossover / 1e6:.3g} MHz")
    print(f"{cml.label(BIAS)}: " + "; ".join(notes), file=sys.stderr)
    return found


def main(argv=None):
    """Run as a signoff bench command and print each figure as 'name = number'."""
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["loop"]):
        print(f"{PROG}: usage: {PROG} [loop]", file=sys.stderr)
        return 2
    found = cml.environment(PROG)
    if found is None:
        return 2
    header, netlist, vdd, folder = found

    def figures():
        cml.print_figures(run(header, netlist, vdd, folder, "loop" if argv else "response"))
        return 0

    return cli.guarded(PROG, figures)


if __name__ == "__main__":
    sys.exit(main())
