# Helpers for reading bench decks in tests
import math
import re

from satlink import cells, fixture
from satlink.benches import cml, measure
from satlink.char import ngspice

from common import CELL

HEADER = "/signoff/run/tt/header.sp"
NETLIST = "/signoff/run/tt/satlink_buf_1.extracted.spice"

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
          periods=None, arrival_ps=None, delay_ps=STAGE_DELAY_PS, before=None, shares=(1.0, 1.0), step_ps=STEP_PS):
    """Columns like those that cml.chain_deck writes, with trapezoids of given swings, by probe name.

    swings_mv lists the last stage's swing in each period from its first crossing, its last entry holding on; an
    empty list holds the last stage in its low state. The last stage arrives at arrival_ps, 20 ps a cell by default,
    and the stage before leads it by delay_ps. before(period, mV) gives the stage before's swing in a period of the
    last stage from that stage's swing, and shares scale the last stage's true and complement side. The columns end
    a step past where the deck stops: periods after the first crossing, by default where its loop ends, or the bound
    on the first crossing when the last stage never moves.
    """
    replica_mv = 1000 * fixture.target(vdd) if replica_mv is None else replica_mv
    arrival_ps = cells_in_chain * STAGE_DELAY_PS if arrival_ps is None else arrival_ps
    before = before or (lambda k, swing: swing)
    period = 1e-9 / frequency
    first = first_crossing_s(frequency, arrival_ps, shares)

    # End at the first step past the time where the deck stops
    if swings_mv:
        periods = deck_periods(swings_mv, counted) if periods is None else periods
        stop = first + periods * period
    else:
        stop = 1e-9 * cml.arrival_ns(cells_in_chain)
    times = [k * step_ps * 1e-12 for k in range(math.floor(stop / (step_ps * 1e-12)) + 2)]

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

        lags = (1e-12 * (arrival_ps - delay_ps), 1e-12 * arrival_ps)
    else:
        last = earlier = lambda time: (0.36, 0.36)
        lags = (2 * stop, 2 * stop)

    names = cml.probes(cells_in_chain)
    columns = {"time": times}
    for (y, y_n), lag, swing in zip((names[0:2], names[2:4]), lags, (earlier, last)):
        columns[y], columns[y_n] = sides(times, frequency, lag, swing, vdd)
    columns["v(rep_y)"] = [vdd] * len(times)
    columns["v(rep_y_n)"] = [vdd - replica_mv / 1000] * len(times)
    return columns


def write_waves(path, frequency, swings_mv, cells_in_chain=cml.CHAIN_CELLS, **options):
    """Write a wrdata file like the one of cml.chain_deck; options are those of waves."""
    columns = waves(frequency, swings_mv, cells_in_chain, **options)
    names = ["time"] + cml.probes(cells_in_chain)
    text = [" ".join(f"{name:<14}" for name in names)]
    text += [" ".join(f"{columns[name][k]:.7e}" for name in names) for k in range(len(columns["time"]))]
    path.write_text("\n".join(text) + "\n")
    return path
