# Helpers for reading bench decks in tests
import re

from satlink import cells
from satlink.benches import cml

from common import CELL

HEADER = "/signoff/run/tt/header.sp"
NETLIST = "/signoff/run/tt/satlink_buf_1.extracted.spice"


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


def check_square_chains(lines, prefix, frequencies, vdd=1.2):
    """Assert one chain per frequency, driven by its square-wave pair and printing its swings."""
    # Count the chains
    duts = [line for line in lines if re.match(rf"xdut_{prefix}\d+ ", line)]
    assert len(duts) == len(frequencies)

    # Match sources to frequencies
    low, high = cml.levels(vdd)
    for n, frequency in enumerate(frequencies):
        a, a_n = cml.square(low, high, frequency)
        driver = instance(lines, f"xdrv_{prefix}{n}")
        assert f"va_{prefix}{n} {driver['A']} 0 {a}" in lines
        assert f"van_{prefix}{n} {driver['A_N']} 0 {a_n}" in lines
        assert f"print {prefix}{n}y_pp" in control(lines)
        assert f"print {prefix}{n}yn_pp" in control(lines)


def replaced(text, name, value):
    """Simulator output or values text with one line's value changed."""
    # Match both 'name = value' of ngspice and 'name,value' of a CSV row
    text, count = re.subn(rf"^({re.escape(name)}\s*[=,]\s*)[^,\s]+", rf"\g<1>{value}", text, flags=re.M)
    assert count == 1
    return text
