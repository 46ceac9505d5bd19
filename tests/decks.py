# Helpers for reading bench decks in tests
import re

from satlink import cells, fixture
from satlink.benches import cml
from satlink.char import ngspice

from common import CELL

HEADER = "/signoff/run/tt/header.sp"
NETLIST = "/signoff/run/tt/satlink_buf_1.extracted.spice"

# Delay the last stage of a synthetic chain behind the stage before it
STAGE_DELAY_PS = 20.0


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


def check_square_chains(lines, frequencies, cells_in_chain=cml.CHAIN_CELLS, vdd=1.2):
    """Assert one chain per frequency, each driven by its square-wave pair."""
    # Count the chains
    duts = [line for line in lines if re.match(r"xdut_f\d+ ", line)]
    assert len(duts) == len(frequencies)

    # Match sources to frequencies
    low, high = cml.levels(vdd)
    for n, frequency in enumerate(frequencies):
        a, a_n = cml.square(low, high, frequency)
        first = chain(lines, f"f{n}", cells_in_chain)[0]
        assert f"va_f{n} {first['A']} 0 {a}" in lines
        assert f"van_f{n} {first['A_N']} 0 {a_n}" in lines


def replaced(text, name, value):
    """Simulator output or values text with one line's value changed."""
    # Match both 'name = value' of ngspice and 'name,value' of a CSV row
    text, count = re.subn(rf"^({re.escape(name)}\s*[=,]\s*)[^,\s]+", rf"\g<1>{value}", text, flags=re.M)
    assert count == 1
    return text


def dc_values(output):
    """Every value that the DC deck prints, read from its output."""
    names = [f"{side}_{state}_{k}" for state in ("1", "0") for k in (cml.CHAIN_CELLS - 1, cml.CHAIN_CELLS) for side in ("y", "yn")]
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


def write_waves(path, frequencies, swings_mv, cells_in_chain=cml.CHAIN_CELLS, vdd=1.2, replica_mv=None, periods=cml.PERIODS,
                step_ps=2.0, dip=None, delay_ps=STAGE_DELAY_PS):
    """Write a wrdata file like the one of cml.square_deck, with trapezoids of given swings.

    swings_mv[n] gives chain n's swing of its stage before last and of its last stage. Each stage's Y runs
    between VDD and VDD less its swing and its Y_N the other way; the last stage lags by delay_ps. The file
    runs from 0 to cml.stop_ns, or to the end of another count of periods of the slowest chain. dip =
    (n, period, swing_mv) gives chain n's last stage that swing in that one period, counted from 0 where
    cml.read_waves starts counting.
    """
    replica_mv = 1000 * fixture.target(vdd) if replica_mv is None else replica_mv
    stop_ps = 1000 * (cml.stop_ns(frequencies, cells_in_chain) - (cml.PERIODS - periods) / min(frequencies))
    times = [step * step_ps * 1e-12 for step in range(int(stop_ps / step_ps) + 1)]
    if times[-1] < stop_ps * 1e-12:
        times.append(stop_ps * 1e-12)
    start = cml.settle_ns(cells_in_chain) * 1e-9

    def swing(n, stage, time):
        """Swing of one stage of chain n at a time, in volts."""
        if stage == 1 and dip and dip[0] == n:
            period = 1e-9 / frequencies[n]
            if start + dip[1] * period <= time <= start + (dip[1] + 1) * period:
                return dip[2] / 1000
        return swings_mv[n][stage] / 1000

    rows = []
    for time in times:
        row = [time]
        for n, frequency in enumerate(frequencies):
            for stage, lag in ((0, 0.0), (1, delay_ps * 1e-12)):
                level = shape(time - lag, frequency)
                row += [vdd - swing(n, stage, time) * (1 - level), vdd - swing(n, stage, time) * level]
        rows.append(row + [vdd, vdd - replica_mv / 1000])
    names = ["time"] + cml.probes(frequencies, cells_in_chain)
    text = [" ".join(f"{name:<14}" for name in names)]
    text += [" ".join(f"{value:.7e}" for value in row) for row in rows]
    path.write_text("\n".join(text) + "\n")
    return path
