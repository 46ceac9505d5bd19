# Tests of the schematic writer
import re

import pytest

from satlink.writers import spice

from common import written_lines


@pytest.fixture
def lines(tmp_path):
    return written_lines(spice, tmp_path)


def test_subckt_line_lists_ports_in_order(lines):
    assert ".subckt satlink_buf_1 A A_N Y Y_N VBN VDD VSS" in lines


def test_one_line_per_device(lines, buffer):
    start = lines.index(".subckt satlink_buf_1 A A_N Y Y_N VBN VDD VSS")
    end = lines.index(".ends satlink_buf_1")

    # Strip the instance prefixes
    names = [line.split()[0][1:] for line in lines[start + 1:end]]

    assert names == [device.name for device in buffer.devices]


def test_first_lines_are_title_and_generator(lines):
    assert lines[0] == "* satlink_buf_1 schematic"
    assert lines[1].startswith("*")
    assert "satlink.writers.spice" in lines[1]


def test_no_line_has_multiplier(lines):
    assert not [line for line in lines if re.search(r"(^|\s)m\s*=", line, re.I)]
