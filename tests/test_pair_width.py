# Tests of the pair-width study
import pytest

from satlink.studies import pair_width


def test_schematic_resizes_both_pair_devices():
    text = pair_width.schematic(4.2, 4)

    pair = [line for line in text.splitlines() if line.startswith(("XM1 ", "XM2 "))]
    assert len(pair) == 2
    assert all(line.endswith(" w=4.2u l=0.13u ng=4") for line in pair)


def test_schematic_keeps_the_tail():
    text = pair_width.schematic(4.2, 4)

    assert "XM3 T VBN VSS VSS sg13_lv_nmos w=3.6u l=0.5u ng=2" in text


def test_schematic_drops_taps_and_substrate_name():
    text = pair_width.schematic(4.6, 4)

    assert "ptap1" not in text and "ntap1" not in text
    assert "sub!" not in text


def test_schematic_without_two_pair_devices_fails(monkeypatch):
    # Replace the circuit's netlist with one that has a single pair device
    class Single:
        def spice(self):
            return ".subckt satlink_buf_1 A\nXM1 Y_N A T sub! sg13_lv_nmos w=4.6u l=0.13u ng=4\n.ends\n"

    monkeypatch.setattr(pair_width.cells, "circuit", lambda name: Single())

    with pytest.raises(ValueError, match="exactly two pair devices"):
        pair_width.schematic(4.2, 4)
