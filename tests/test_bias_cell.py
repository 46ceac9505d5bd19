# Tests of satlink_bias_1's circuit
import pytest

from satlink import cells
from satlink.cells import bias, latch
from satlink.circuit import Mos, Rppd

BIAS = "satlink_bias_1"


@pytest.fixture
def circuit():
    return cells.circuit(BIAS)


def device(circuit, name):
    return circuit.device(name)


@pytest.mark.parametrize("name, width, length", [
    ("MRT", latch.TAIL_W, latch.TAIL_L),
    ("MRC", latch.CLOCK_W, latch.PAIR_L),
    ("MRU1", latch.PAIR_W, latch.PAIR_L),
    ("MRU2", latch.PAIR_W, latch.PAIR_L),
])
def test_replica_copies_the_latch_path_at_two_thirteenths(circuit, name, width, length):
    # The tail takes 2 of the latch tail's 13 fingers; the others are 2/13 of the latch's widths on the 5 nm grid
    mos = device(circuit, name)
    assert mos.w == pytest.approx(width * 2 / 13, abs=0.005)
    assert mos.l == length


def test_replica_on_devices_sit_at_vdd_and_the_off_device_at_ref(circuit):
    assert (device(circuit, "MRC").g, device(circuit, "MRU1").g, device(circuit, "MRU2").g) == ("VDD", "VDD", "REF")
    assert device(circuit, "MRT").g == "VBN"


def test_divider_is_ten_equal_units_with_ref_after_the_third_from_vdd(circuit):
    units = [each for each in circuit.devices if isinstance(each, Rppd) and each.name.startswith("RD")]
    assert len(units) == 10
    assert len({(unit.w, unit.l) for unit in units}) == 1
    chain = [units[0].a] + [unit.b for unit in units]
    assert chain[0] == "VDD" and chain[-1] == "VSS" and chain.index("REF") == 3


def test_nothing_but_the_replica_tail_and_the_capacitors_has_its_gate_on_vbn(circuit):
    # The amplifier's bias must not come from VBN, or the loop would not start from VBN = 0 V
    gates = sorted(each.name for each in circuit.devices if isinstance(each, Mos) and each.g == "VBN")
    assert gates == ["MCB", "MCC", "MRT"]


def test_capacitors_have_channel_and_body_on_vss(circuit):
    for name in ("MCC", "MCB"):
        mos = device(circuit, name)
        assert (mos.d, mos.s, mos.b) == ("VSS", "VSS", "sub!")


def test_vbn_and_ref_are_the_analog_outputs(circuit):
    assert circuit.ports == ["VBN", "REF", "VDD", "VSS"]
    assert [circuit.direction(port) for port in circuit.ports] == ["output", "output", "power", "ground"]


def test_cell_fits_its_sites():
    assert max(bias.UPPER, bias.LOWER) + 2 * 0.55 <= bias.SITES * 0.48
