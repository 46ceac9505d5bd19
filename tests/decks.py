# Helpers for reading bench decks in tests
import math
import re
from pathlib import Path

from satlink import cells, fixture
from satlink.benches import bias as bias_bench
from satlink.benches import cml, measure
from satlink.char import ngspice

from common import CASES, CELL

HEADER = "/signoff/run/tt/header.sp"
NETLIST = "/signoff/run/tt/satlink_buf_1.extracted.spice"

# Bias the decks of made-up netlists from a bias cell whose replica clock device is X77, as Magic names it
BIAS = fixture.BiasCell("x77")
# Read the bias cell from its extracted form cut down to a test case, or from its schematic where ngspice runs it
BIAS_NETLIST = CASES / "bias" / "satlink_bias_1.spice"
BIAS_SCHEMATIC = CASES / "netlists" / "bias.spice"
BUFFER_NETLIST = CASES / "netlists" / "buffer.spice"
LATCH_NETLIST = CASES / "latch" / "extracted.spice"
WARMUP_S = 1e-9 * fixture.WARMUP_NS
TAILS = {"satlink_buf_1": 1, "satlink_latch_1": 2}

# Delay the last stage of a synthetic chain behind the stage before it
STAGE_DELAY_PS = 20.0
# Sample synthetic waves every 5 ps, the chain deck's largest step
STEP_PS = 5.0


def control(lines):
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def instance(lines, name):
    """Nets of an instance by the cell's port names."""
    [line] = [line for line in lines if line.split()[:1] == [name]]
    words = line.split()
    assert words[-1] == CELL
    return dict(zip(cells.circuit(CELL).ports, words[1:-1]))


def multiplied(lines):
    """Subcircuit instances, and those of them that carry m=."""
    instances = [line for line in lines if line.lower().startswith("x")]
    return instances, [line for line in instances if re.search(r"\bm\s*=", line, re.I)]


def chain(lines, tag, cells_in_chain=cml.CHAIN_CELLS):
    """Nets of a chain's cells in order: the like cells, the device under test, the load and the end cell."""
    names = [f"xc{tag}_{k}" for k in range(1, cells_in_chain)] + [f"xdut_{tag}", f"xload_{tag}", f"xend_{tag}"]
    return [instance(lines, name) for name in names]


def check_chain_deck(lines, frequency, cells_in_chain=cml.CHAIN_CELLS, vdd=1.2):
    """Assert one chain, driven by the square-wave pair of its frequency."""
    # Count the chains
    duts = [line for line in lines if line.startswith("xdut_")]
    assert duts == [line for line in lines if line.startswith("xdut_ ")]
    assert len(duts) == 1

    # Match the source to the frequency
    low, high = cml.levels(vdd)
    a, a_n = cml.square(low, high, frequency)
    first = chain(lines, "", cells_in_chain)[0]
    assert f"va_ {first['A']} 0 {a}" in lines
    assert f"van_ {first['A_N']} 0 {a_n}" in lines


def joined(path, *netlists):
    """Write netlists into one file, as signoff joins a bench's cells for $SIGNOFF_NETLIST."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(["* The cells of a bench"] + [Path(netlist).read_text() for netlist in netlists]))
    return path


def joined_nets(text, net):
    """Every net that resistors of a deck's text join to a net, the net too."""
    links = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "rR":
            links.setdefault(words[1], set()).add(words[2])
            links.setdefault(words[2], set()).add(words[1])

    # Walk the links from the net
    seen, waiting = {net}, [net]
    while waiting:
        for other in links.get(waiting.pop(), ()):
            if other not in seen:
                seen.add(other)
                waiting.append(other)
    return seen


def bias_load(text):
    """A deck's tails on VBN, its bias cells, and those of them whose VBN pin reaches VBN through resistors, each
    counted from the deck's lines alone: a buffer is one tail, a latch two."""
    tails, sources, driving = 0, 0, 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        if words[-1] in TAILS:
            nets = dict(zip(cells.circuit(words[-1]).ports, words[1:-1]))
            tails += TAILS[words[-1]] if nets["VBN"] == "VBN" else 0
        elif words[-1] in (fixture.BIAS, bias_bench.OPEN):
            sources += 1
            driving += "VBN" in joined_nets(text, words[1])
    return tails, sources, driving


def replaced(text, name, value):
    """Simulator output or values text with one line's value changed."""
    # Match both 'name = value' of ngspice and 'name,value' of a CSV row
    text, count = re.subn(rf"^({re.escape(name)}\s*[=,]\s*)[^,\s]+", rf"\g<1>{value}", text, flags=re.M)
    assert count == 1
    return text


def dc_values(output, cells_in_chain=cml.DC_CELLS):
    """Every value that the DC deck prints, read from its output."""
    names = [f"{side}_{state}_{k}" for state in ("1", "0") for k in (cells_in_chain - 1, cells_in_chain) for side in ("y", "yn")]
    return ngspice.values(output, names + ["tail_1", "tail_0", "replica_difference", "replica_tail"])


def shape(time_s, frequency_ghz):
    """A trapezoid between 0 and 1 at a frequency, rising from time 0, with edges of a tenth of a period."""
    period = 1 / frequency_ghz
    phase = (1e9 * time_s) % period
    edge = period / 10
    if phase < edge:
        return phase / edge
    if phase < period / 2:
        return 1.0
    if phase < period / 2 + edge:
        return 1 - (phase - period / 2) / edge
    return 0.0


def sides(times, frequency, lag, swing, vdd=1.2):
    """True and complement side of a stage that holds its low state until lag, then follows the trapezoid lag later.

    swing(time) gives the true and the complement side's swing in volts at a time, each down from VDD.
    """
    true, complement = [], []
    for time in times:
        level = shape(time - lag, frequency) if time >= lag else 0.0
        true_swing, complement_swing = swing(time)
        true.append(vdd - true_swing * (1 - level))
        complement.append(vdd - complement_swing * level)
    return true, complement


def period_swing(swings, k):
    """Swing of period k, counted from 1 at the first crossing: the first entry before it, the last after the list."""
    return swings[min(max(k, 1), len(swings)) - 1]


def deck_periods(swings_mv, counted=cml.COUNTED_PERIODS, most=cml.MOST_PERIODS):
    """Periods after the first crossing at which the chain deck's loop stops, for the last stage's swings in mV."""
    agreed, last = 0, 0.0
    for n in range(1, most + counted + 2):
        swing = period_swing(swings_mv, n)
        if agreed == 0 and n > 1 and abs(swing - last) < 1000 * measure.SETTLED_V:
            agreed = n
        last = swing
        if (agreed and n >= agreed + counted + 1) or (not agreed and n >= most):
            break
    return n


def first_crossing_s(frequency, arrival_ps, shares=(1.0, 1.0)):
    """Time at which a stage that arrives at arrival_ps first crosses, on its first edge where its sides meet."""
    return 1e-12 * arrival_ps + 1e-9 / frequency / 10 * shares[0] / (shares[0] + shares[1])


def waves(frequency, swings_mv, cells_in_chain=cml.CHAIN_CELLS, vdd=1.2, replica_mv=None, counted=cml.COUNTED_PERIODS,
          periods=None, arrival_ps=None, delay_ps=STAGE_DELAY_PS, before=None, shares=(1.0, 1.0), step_ps=STEP_PS, bias=BIAS,
          start_mv=None):
    """Columns like those that cml.chain_deck writes, with trapezoids of given swings, by probe name.

    swings_mv lists the last stage's swing in each period from its first crossing, its last entry holding on; an
    empty list holds the last stage in its low state. The last stage arrives at arrival_ps, 20 ps a cell by default,
    and the stage before leads it by delay_ps. before(period, mV) gives the stage before's swing in a period of the
    last stage from that stage's swing, and shares scale the last stage's true and complement side. The columns end
    a step past where the deck stops: periods after the first crossing, by default where its loop ends, or where the
    deck gives up on a last stage that never moves.

    Where the bias has a warm-up, the chain holds still through it, sampled every nanosecond, and every time above
    moves by the warm-up. The bias's outputs differ by replica_mv, the target by default, and in their first row,
    the operating point, by start_mv, replica_mv by default.
    """
    replica_mv = 1000 * fixture.CELL.target(vdd) if replica_mv is None else replica_mv
    start_mv = replica_mv if start_mv is None else start_mv
    arrival_ps = cells_in_chain * STAGE_DELAY_PS if arrival_ps is None else arrival_ps
    before = before or (lambda k, swing: swing)
    period = 1e-9 / frequency
    origin = 1e-9 * bias.warmup_ns
    first = origin + first_crossing_s(frequency, arrival_ps, shares)

    # End at the first step past the time where the deck stops: a period and a half after a warm-up without a crossing
    if swings_mv:
        periods = deck_periods(swings_mv, counted) if periods is None else periods
        stop = first + periods * period
    else:
        stop = origin + (1.5 * period if origin else 1e-9 * cml.arrival_ns(cells_in_chain))
    times = [1e-9 * k for k in range(math.ceil(bias.warmup_ns))]
    times += [origin + k * step_ps * 1e-12 for k in range(math.floor((stop - origin) / (step_ps * 1e-12)) + 2)]

    def number(time):
        return math.floor((time - first) / period) + 1

    # Swing each stage by the period of the last stage's first crossing
    if swings_mv:
        def last(time):
            swing = period_swing(swings_mv, number(time)) / 1000
            return shares[0] * swing, shares[1] * swing

        def earlier(time):
            k = number(time)
            swing = before(k, period_swing(swings_mv, k)) / 1000
            return swing, swing

        lags = (origin + 1e-12 * (arrival_ps - delay_ps), origin + 1e-12 * arrival_ps)
    else:
        last = earlier = lambda time: (0.36, 0.36)
        lags = (2 * stop, 2 * stop)

    names = cml.probes(cells_in_chain, bias)
    columns = {"time": times}
    for (y, y_n), lag, swing in zip((names[0:2], names[2:4]), lags, (earlier, last)):
        columns[y], columns[y_n] = sides(times, frequency, lag, swing, vdd)
    high, low = bias.outputs
    columns[high] = [vdd] * len(times)
    columns[low] = [vdd - start_mv / 1000] + [vdd - replica_mv / 1000] * (len(times) - 1)
    return columns


def write_waves(path, frequency, swings_mv, cells_in_chain=cml.CHAIN_CELLS, **options):
    """Write a wrdata file like the one of cml.chain_deck; options are those of waves."""
    columns = waves(frequency, swings_mv, cells_in_chain, **options)
    return write_columns(path, columns, ["time"] + cml.probes(cells_in_chain, options.get("bias", BIAS)))


def write_columns(path, columns, names):
    """Write columns as wrdata does with wr_singlescale and wr_vecnames, to seven digits."""
    text = [" ".join(f"{name:<14}" for name in names)]
    text += [" ".join(f"{columns[name][k]:.7e}" for name in names) for k in range(len(columns["time"]))]
    path.write_text("\n".join(text) + "\n")
    return path
