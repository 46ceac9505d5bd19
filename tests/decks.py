# Helpers for reading bench decks in tests
import re

from satlink import cells

CELL = "satlink_buf_1"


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
