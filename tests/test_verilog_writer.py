# Tests of the Verilog writer
import pytest

from satlink.writers import verilog

from common import written_lines


@pytest.fixture
def lines(tmp_path):
    return written_lines(verilog, tmp_path)


def test_module_ports_leave_out_supplies(lines):
    assert "module satlink_buf_1 (A, A_N, Y, Y_N, VBN);" in lines


def test_port_directions(lines):
    assert [line for line in lines if line.startswith(("  input", "  output"))] == [
        "  input A;", "  input A_N;", "  output Y;", "  output Y_N;", "  input VBN;"]


def test_outputs_follow_input(lines):
    assert "  assign Y = A;" in lines
    assert "  assign Y_N = ~A;" in lines


def test_module_ends(lines):
    assert lines[-1] == "endmodule"
