# Tests of the replica fixture
import math
import tomllib

import pytest

from common import ROOT
from satlink import fixture
from satlink.cells import buf
from satlink.circuit import MOS_MODELS, Mos
from satlink.corners import CORNERS

# Map each buffer device to its replica's nets: drain, gate, source, body for a MOS and a, b, body for an rppd
NETS = {
    "M1": ["rep_y_n", "VDD", "rep_t", "VSS"],
    "M2": ["rep_y", "rep_a_n", "rep_t", "VSS"],
    "M3": ["rep_t", "VBN", "rep_s", "VSS"],
    "R1": ["VDD", "rep_y_n", "VSS"],
    "R2": ["VDD", "rep_y", "VSS"],
}


def line(start):
    """The one fixture line that begins with the given words."""
    found = [text for text in fixture.LINES if text.startswith(start + " ")]
    assert len(found) == 1, found
    return found[0]


def micrometres(word):
    """A size such as 4.6u in um."""
    return float(word.removesuffix("u"))


@pytest.mark.parametrize("name", NETS)
def test_lines_hold_buffer_device_with_circuit_sizes(name):
    device = buf.CIRCUIT.device(name)
    words = line(f"Xrep_{name}").split()
    sizes = dict(word.split("=") for word in words if "=" in word)
    count = len(NETS[name])

    assert words[1:1 + count] == NETS[name]
    assert micrometres(sizes["w"]) == device.w
    assert micrometres(sizes["l"]) == device.l

    # Check model and fingers
    if isinstance(device, Mos):
        assert words[1 + count] == MOS_MODELS[device.kind]
        assert int(sizes["ng"]) == device.ng
    else:
        assert words[1 + count] == "rppd"


def test_lines_hold_other_gate_at_low_level():
    assert line("vrep_a_n") == "vrep_a_n rep_a_n 0 {0.70*vdd}"


def test_lines_clamp_amplifier_by_tanh_between_zero_and_vdd():
    words = line("brep_amp").split()

    assert words[1:3] == ["rep_amp", "0"]
    assert words[3].startswith("v={vdd}*(0.5+0.5*tanh(")
    assert "(0.30*{vdd}-v(rep_y)+v(rep_y_n))/{vdd}" in words[3]


def test_lines_put_resistor_and_capacitor_pole_on_vbn():
    assert line("rrep_pole").split()[1:3] == ["rep_amp", "VBN"]
    assert line("crep_pole").split()[1:3] == ["VBN", "0"]


def test_lines_measure_tail_current_in_replica_source():
    assert line("vrep_tail") == "vrep_tail rep_s VSS 0"


def test_lines_match_fixture_of_signoff_config():
    config = tomllib.loads((ROOT / "signoff" / "satlink.toml").read_text())

    assert [text.strip() for text in config["library"]["fixture"].splitlines()] == fixture.LINES


@pytest.mark.parametrize("share", [0.9901, 1.0099])
def test_check_passes_just_inside_one_percent(share):
    assert fixture.check(0.36 * share, 1.2, "at DC") == 0.36 * share


@pytest.mark.parametrize("share, percent", [(0.9899, "-1.01"), (1.0101, "+1.01")])
def test_check_fails_just_past_one_percent(share, percent):
    with pytest.raises(fixture.FixtureError, match=rf"replica output at DC is .* mV, \{percent}% from its target 360\.0 mV"):
        fixture.check(0.36 * share, 1.2, "at DC")


@pytest.mark.parametrize("difference", [math.nan, "0.36"])
def test_check_of_value_that_is_no_number_fails(difference):
    with pytest.raises(fixture.FixtureError, match="replica output at DC is .*, not a number"):
        fixture.check(difference, 1.2, "at DC")


@pytest.mark.parametrize("vdd", [math.nan, math.inf, 0, 0.0, -1e-9, -1.2, "1.2", True, None])
def test_check_at_vdd_that_is_no_finite_positive_number_fails(vdd):
    print(f"checking the replica at VDD {vdd!r}")
    with pytest.raises(fixture.FixtureError, match=r"replica output at DC: VDD .* is not a finite positive number"):
        fixture.check(0.36, vdd, "at DC")


def test_check_at_vdd_just_above_zero_passes():
    print("checking the replica at VDD 1 nV")
    assert fixture.check(0.3e-9, 1e-9, "at DC") == 0.3e-9


def test_nodeset_names_vbn():
    assert "v(VBN)=0.84" in fixture.nodeset(1.2).split()


def test_startup_deck_starts_vbn_at_zero_with_fixture_lines():
    lines = fixture.startup_deck(CORNERS["tt"]).splitlines()
    first = lines.index(fixture.LINES[0])

    assert ".ic v(VBN)=0" in lines
    assert lines[first:first + len(fixture.LINES)] == fixture.LINES


# VBN that the loop sets at each corner, as the Satlink design notes and the README give it
VBN_V = {"tt": 0.467, "ss": 0.475}


@pytest.mark.parametrize("name", CORNERS)
def test_startup_from_zero_reaches_target_and_the_stated_vbn(name, tmp_path):
    corner = CORNERS[name]

    found = fixture.startup(corner, tmp_path / name)
    print(f"{name}: VBN {found['vbn_end']:.4f} V, replica output {1000 * found['difference_end']:.1f} mV")

    assert found["vbn_start"] == pytest.approx(0, abs=1e-12)
    assert found["difference_end"] == pytest.approx(0.30 * corner.vdd, rel=0.01)
    assert found["vbn_end"] == pytest.approx(VBN_V[name], abs=0.001)


def test_startup_of_amplifier_stuck_at_zero_fails(monkeypatch, tmp_path):
    # Hold the amplifier at 0 V
    lines = [text if not text.startswith("brep_amp ") else "brep_amp rep_amp 0 v=0" for text in fixture.LINES]
    monkeypatch.setattr(fixture.LOOP, "lines", lines)

    with pytest.raises(fixture.FixtureError, match=r"replica output 2000 ns after starting from VBN = 0 V is .* from its target 360\.0 mV"):
        fixture.startup(CORNERS["tt"], tmp_path / "tt")


def test_loop_at_another_swing_drives_its_low_gate_and_targets_that_swing():
    print("writing a loop at 0.33 VDD")
    loop = fixture.Loop(fixture.buf.CIRCUIT, 0.33)

    assert loop.lines[0] == "vrep_a_n rep_a_n 0 {0.67*vdd}"
    assert "(0.33*{vdd}-v(rep_y)+v(rep_y_n))" in loop.lines[-3]
    assert loop.target(1.2) == pytest.approx(0.396)
    assert loop.low(1.08) == pytest.approx(0.7236)


@pytest.mark.parametrize("fraction", [0, 1, -0.3, 1.3])
def test_loop_at_a_swing_that_is_no_share_of_vdd_fails(fraction):
    print(f"writing a loop at {fraction} VDD")
    with pytest.raises(fixture.FixtureError):
        fixture.Loop(fixture.buf.CIRCUIT, fraction)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_loop_at_028_vdd_settles_from_zero_within_one_percent(corner, tmp_path):
    loop = fixture.Loop(fixture.buf.CIRCUIT, 0.28)
    found = fixture.startup(CORNERS[corner], tmp_path / corner, loop)

    assert found["difference_end"] == pytest.approx(0.28 * CORNERS[corner].vdd, rel=0.01)
