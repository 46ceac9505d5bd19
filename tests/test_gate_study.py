# Tests of the gate study
import copy
import inspect
import re

import pytest

from satlink import SatlinkError, corners, fixture
from satlink.benches import cml, measure
from satlink.char import ngspice
from satlink.studies import gate

# A record that meets every rule at both corners
GOOD = {
    "name": "good",
    "drawable": True,
    "tt": {"swing_mv": 360.0, "sigma_mv": 10.0, "tail_ua": 240.0, "steering_pct": 98.0, "margin_mv": 200.0,
           "term_pct": -0.1, "delay_ps": 18.0, "fmax_ghz": 6.0},
    "ss": {"swing_mv": 320.0, "sigma_mv": 11.0, "tail_ua": 210.0, "steering_pct": 96.0, "margin_mv": 70.0,
           "term_pct": -0.3, "delay_ps": 24.0, "fmax_ghz": 4.0},
}


def record(name, **changes):
    """A copy of the good record with figures changed, as corner_figure=value."""
    found = copy.deepcopy(GOOD)
    found["name"] = name
    for key, value in changes.items():
        corner, figure = key.split("_", 1)
        found[corner][figure] = value
    return found


def test_good_record_breaks_no_rule():
    print("checking the good record")
    assert gate.misses(GOOD) == []


@pytest.mark.parametrize("key, value, said", [
    ("tt_tail_ua", 265.1, "tt tail over 265 uA"),
    ("ss_tail_ua", 265.1, "ss tail over 265 uA"),
    ("ss_steering_pct", 94.99, "ss steering under 95%"),
    ("ss_margin_mv", 49.9, "ss tail margin under 50 mV"),
    ("tt_term_pct", 2.01, "tt steering term over 2% from the replica's"),
    ("ss_term_pct", -2.01, "ss steering term over 2% from the replica's"),
    ("ss_delay_ps", 30.1, "ss delay over 30 ps"),
    ("tt_swing_mv", 370.1, "tt swing without 3 sigma to spare inside 250 to 400 mV"),
    ("ss_swing_mv", 282.9, "ss swing without 3 sigma to spare inside 250 to 400 mV"),
])
def test_point_just_past_a_limit_is_never_chosen(key, value, said):
    print(f"checking {key} = {value}")
    faster = record("faster", **{key: value}, ss_fmax_ghz=5.0)

    assert said in gate.misses(faster)
    assert gate.choose([faster, GOOD])["name"] == "good"
    assert gate.choose([GOOD, faster])["name"] == "good"


@pytest.mark.parametrize("key, value", [
    ("tt_tail_ua", 265.0), ("ss_steering_pct", 95.0), ("ss_margin_mv", 50.0), ("tt_term_pct", 2.0),
    ("ss_delay_ps", 30.0), ("tt_swing_mv", 370.0), ("ss_swing_mv", 283.0),
])
def test_point_on_a_limit_may_be_chosen(key, value):
    print(f"checking {key} = {value}")
    assert gate.misses(record("edge", **{key: value})) == []


def test_swing_without_sigma_is_held_to_its_limits_alone():
    print("checking a swing over 400 mV before mismatch ran")
    found = record("wide", tt_swing_mv=400.1)
    del found["tt"]["sigma_mv"]

    assert "tt swing outside 250 to 400 mV" in gate.misses(found)


@pytest.mark.parametrize("order", [0, 1])
def test_higher_fmax_at_ss_is_chosen_in_either_order(order):
    print(f"checking order {order}")
    slow = record("slow", ss_fmax_ghz=3.9, tt_fmax_ghz=7.0)
    fast = record("fast", ss_fmax_ghz=4.1, tt_fmax_ghz=5.0)
    records = [slow, fast] if order == 0 else [fast, slow]

    assert gate.choose(records)["name"] == "fast"


def test_point_not_run_at_tt_is_never_chosen():
    print("checking a point without its tt transient")
    faster = record("faster", ss_fmax_ghz=5.0)
    del faster["tt"]["fmax_ghz"]

    assert "tt fmax_ghz not run" in gate.misses(faster)
    assert gate.choose([faster, GOOD])["name"] == "good"


def test_point_that_cannot_be_drawn_is_never_chosen():
    print("checking a point with a finger too wide for the band")
    faster = record("faster", ss_fmax_ghz=5.0)
    faster["drawable"] = False

    assert gate.choose([faster, GOOD])["name"] == "good"


def test_no_point_meeting_every_rule_chooses_none():
    print("checking a sweep where every point misses")
    assert gate.choose([record("hot", tt_tail_ua=300.0)]) is None


@pytest.mark.parametrize("value", ["12.0", float("nan"), True, [1.0]])
def test_garbled_figure_fails_the_study(value):
    print(f"checking a figure of {value!r}")
    with pytest.raises(gate.StudyError):
        gate.misses(record("garbled", ss_fmax_ghz=value))


def test_finger_too_wide_for_the_band_is_not_drawable():
    print("checking finger widths against the band")
    assert gate.Point(3.6, 2, 2.78, 0.30, 16.0, 10).drawable()
    assert not gate.Point(4.0, 2, 2.78, 0.30, 16.0, 10).drawable()
    assert not gate.Point(3.6, 2, 2.78, 0.30, 16.0, 8).drawable()


# The first buffer: pair 4.6 um in 4 fingers, load l 2.65 um, tail 3.6 um in 2 fingers of l 0.5 um
FIRST = gate.Point(4.6, 4, 2.65, 0.30, 3.6, 2, 0.5)


def test_fingers_of_first_pair_match_its_extraction():
    # Magic listed the first buffer's 4-finger pair as four 1.15 um devices, outer diffusions 0.391p and 2.98u
    print("checking the modelled fingers of the first buffer's pair")
    lines = gate.fingers(FIRST.circuit().device("M1"))

    assert len(lines) == 4
    assert lines[0] == "XM1_1 Y_N A T VSS sg13_lv_nmos w=1.15u l=0.13u ng=1 ad=0.2185p pd=1.53u as=0.391p ps=2.98u"
    assert lines[1] == "XM1_2 Y_N A T VSS sg13_lv_nmos w=1.15u l=0.13u ng=1 ad=0.2185p pd=1.53u as=0.2185p ps=1.53u"
    assert lines[3] == "XM1_4 Y_N A T VSS sg13_lv_nmos w=1.15u l=0.13u ng=1 ad=0.2185p pd=1.53u as=0.391p ps=2.98u"


def test_fingers_of_first_tail_match_its_extraction():
    # Magic listed the first buffer's 2-finger tail with a shared drain of 0.342p and outer sources of 0.612p
    print("checking the modelled fingers of the first buffer's tail")
    lines = gate.fingers(FIRST.circuit().device("M3"))

    assert lines == ["XM3_1 T VBN VSS VSS sg13_lv_nmos w=1.8u l=0.5u ng=1 ad=0.342p pd=2.18u as=0.612p ps=4.28u",
                     "XM3_2 T VBN VSS VSS sg13_lv_nmos w=1.8u l=0.5u ng=1 ad=0.342p pd=2.18u as=0.612p ps=4.28u"]


def test_fingers_of_drawn_pair_match_its_extraction():
    # Magic lists the drawn 3-finger pair as 1.34 um devices with outer diffusions of 0.4556p and 3.36u
    print("checking the modelled fingers of the drawn pair")
    lines = gate.fingers(gate.DRAWN.circuit().device("M1"))

    assert lines == ["XM1_1 Y_N A T VSS sg13_lv_nmos w=1.34u l=0.13u ng=1 ad=0.2546p pd=1.72u as=0.4556p ps=3.36u",
                     "XM1_2 Y_N A T VSS sg13_lv_nmos w=1.34u l=0.13u ng=1 ad=0.2546p pd=1.72u as=0.2546p ps=1.72u",
                     "XM1_3 Y_N A T VSS sg13_lv_nmos w=1.34u l=0.13u ng=1 ad=0.4556p pd=3.36u as=0.2546p ps=1.72u"]


def test_merged_tail_sums_its_fingers_diffusions():
    # Fourteen 1.714 um fingers: seven shared drains and six shared sources of 0.38 um, two outer sources of 0.34 um
    print("merging a 14-finger tail")
    text = gate.merged(gate.Point(4.0, 3, 2.78, 0.30, 24.0, 14).circuit().device("M3"))
    width = 24.0 / 14

    assert text.startswith("XM3 T VBN VSS VSS sg13_lv_nmos w=24u l=0.3u ng=14 ")
    assert f"ad={7 * 0.38 * width:.5g}p" in text
    assert f"as={(2 * 0.34 + 6 * 0.38) * width:.5g}p" in text


def test_netlist_is_a_subcircuit_of_the_buffers_ports_without_taps():
    print("writing a point's netlist")
    text = gate.netlist(gate.Point(4.0, 3, 2.78, 0.30, 24.0, 14))

    assert text.startswith("* ")
    assert ".subckt satlink_buf_1 A A_N Y Y_N VBN VDD VSS" in text
    assert "ptap1" not in text and "ntap1" not in text and "sub!" not in text
    assert sum(line.startswith("XM1_") for line in text.splitlines()) == 3
    assert sum(line.startswith("XM3") for line in text.splitlines()) == 1
    assert "XR1 VDD Y_N VSS rppd w=0.5u l=2.78u b=0" in text


def test_mismatch_header_draws_with_a_fixed_seed():
    print("writing a mismatch header")
    lines = gate.header(corners.corner("ss"), 7)

    assert ".lib cornerMOSlv.lib mos_ss_mismatch" in lines
    assert ".lib cornerRES.lib res_wcs_mismatch" in lines
    assert ".option seed=7" in lines


def test_dc_deck_prints_tail_margin_vectors():
    print("writing a study's DC deck")
    point = gate.Point(4.0, 3, 2.78, 0.30, 24.0, 14)
    from satlink import fixture
    deck = cml.dc_deck(gate.CELL, "header.spice", "gate.spice", 1.08, fixture.Loop(point.circuit(), point.fraction), gate.extra_vectors())

    assert "let tail_vdss_1 = @n.xdut_1.xm3.nsg13_lv_nmos[vdss]" in deck
    assert "let rep_vds = @n.xrep_m3.nsg13_lv_nmos[vds]" in deck
    assert "vrep_a_n rep_a_n 0 {0.70*vdd}" in deck


@pytest.mark.parametrize("output", ["", "swing = 1\n", "Error: no such vector tail_vds_1\n"])
def test_missing_or_garbled_dc_run_fails_the_study(monkeypatch, tmp_path, output):
    print(f"checking a DC run that printed {output!r}")
    monkeypatch.setattr(ngspice, "simulate", lambda label, deck, folder, stream=None: output)

    with pytest.raises(SatlinkError):
        gate.dc(gate.Point(4.0, 3, 2.78, 0.30, 24.0, 14), corners.corner("ss"), tmp_path)


def test_missing_extracted_netlist_fails_calibration(tmp_path):
    print("checking calibration without an extracted netlist")
    with pytest.raises(gate.StudyError):
        gate.calibrate(tmp_path / "missing.spice", tmp_path)


def test_report_names_the_chosen_point_and_each_miss(tmp_path):
    print("writing a study report")
    out = tmp_path / "table.md"
    gate.report([record("hot", tt_tail_ua=300.0), GOOD], out, "a test")
    text = out.read_text()

    assert text.startswith("<!-- Generated by satlink.studies.gate from a test; do not edit. -->")
    assert "Chosen point: good, 4.00 GHz at ss." in text
    assert "| hot | tt | 360.0 | 10.0 | 300.0 |" in text
    assert text.count("tail over 265 uA") == 1


def test_report_without_an_eligible_point_says_so(tmp_path):
    print("writing a report where every point misses")
    out = tmp_path / "table.md"
    gate.report([record("hot", tt_tail_ua=300.0)], out, "a test")

    assert "No point meets every rule." in out.read_text()


def test_drawn_point_is_the_buffer_as_drawn():
    # A tail of 24 um written as 2 fingers instead of 14 draws half as much current again at the replica's VBN
    print("comparing the drawn point with the buffer's circuit")
    circuit = gate.DRAWN.circuit()

    for name in ("M1", "M3", "R1"):
        assert circuit.device(name) == gate.buf.CIRCUIT.device(name)


# Let a synthetic chain's last stage follow the stage before by these delays, and sample 100 times a period
RISING_PS, FALLING_PS = 21.0, 26.0
POINTS_A_PERIOD = 100


def trapezoid(time, period, rising, falling):
    """A level between 0 and 1 that rises at rising after each period's start and falls at falling after its middle,
    over a tenth of a period each time."""
    edge = period / 10
    fall = period / 2 + falling - rising
    found = []
    for t in time:
        phase = (t - rising) % period
        if phase < edge:
            found.append(phase / edge)
        elif phase < fall:
            found.append(1.0)
        elif phase < fall + edge:
            found.append(1 - (phase - fall) / edge)
        else:
            found.append(0.0)
    return found


def chain_waves(deck, fmax_ghz, delays_ps, never_crosses=False):
    """wrdata text like a chain deck's: both stages swing 300 mV up to fmax_ghz and 150 mV above it, over 10 periods.

    The last stage follows the stage before by delays_ps for a rising and a falling edge, or stays still.
    """
    frequency = float(re.search(r"square wave at ([0-9.]+) GHz", deck.splitlines()[0]).group(1))
    vdd = float(re.search(r"^vdd VDD 0 (\S+)$", deck, re.M).group(1))
    period = 1e-9 / frequency
    time = [k * period / POINTS_A_PERIOD for k in range(10 * POINTS_A_PERIOD + 1)]
    swing = 0.3 if frequency <= fmax_ghz else 0.15
    before = trapezoid(time, period, 0.0, 0.0)
    last = [0.0] * len(time) if never_crosses else trapezoid(time, period, *(1e-12 * delay for delay in delays_ps))
    columns = [[vdd - swing * (1 - level) for level in before], [vdd - swing * level for level in before],
               [vdd - swing * (1 - level) for level in last], [vdd - swing * level for level in last],
               [vdd] * len(time), [vdd * (1 - corners.SWING_OF_VDD)] * len(time)]
    rows = [" ".join(f"{value:.9e}" for value in [t] + [column[i] for column in columns]) for i, t in enumerate(time)]
    return "\n".join([" ".join(["time"] + cml.probes(bias=fixture.LOOP))] + rows) + "\n"


def fake_chains(monkeypatch, fmax_ghz, delays_ps=(RISING_PS, FALLING_PS), never_crosses=False):
    """Replace ngspice with one that writes chain waves, and record each call of cml.run_chains."""
    calls = []
    run_chains = cml.run_chains

    def simulate(label, deck, folder, stream=None):
        ngspice.check_deck(deck)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "waves.txt").write_text(chain_waves(deck, fmax_ghz, delays_ps, never_crosses))
        return ""

    def spy(*arguments, **options):
        given = inspect.signature(run_chains).bind(*arguments, **options).arguments
        calls.append((given["frequencies"], given["stage"], given.get("counted"), given.get("threads")))
        return run_chains(*arguments, **options)

    monkeypatch.setattr(ngspice, "simulate", simulate)
    monkeypatch.setattr(cml, "run_chains", spy)
    return calls


@pytest.mark.parametrize("corner, fmax_ghz, reported", [("ss", 4.0, 3.9996), ("tt", 5.0, 4.9729)])
def test_transient_searches_fmax_from_its_corners_start_and_takes_the_delay_at_delay_ghz(monkeypatch, tmp_path, corner, fmax_ghz, reported):
    print(f"running the drawn point's transients at {corner} on chains that pass up to {fmax_ghz} GHz")
    calls = fake_chains(monkeypatch, fmax_ghz)
    found = gate.transient(gate.DRAWN, corners.corner(corner), tmp_path)
    start = measure.grid_index(gate.START_GHZ[corner])

    assert calls[0] == ([cml.DELAY_GHZ], "delay", 1, 1)
    assert calls[1][:2] == ([measure.grid_frequency(start), measure.grid_frequency(start + 1)], "fmax")
    assert all(call[3] == 1 for call in calls[1:])
    assert found["fmax_ghz"] == reported
    assert measure.grid_frequency(measure.grid_index(reported) + 1) > fmax_ghz
    assert found["delay_ps"] == pytest.approx(max(RISING_PS, FALLING_PS), abs=0.01)


@pytest.mark.parametrize("delays_ps", [(21.0, 26.0), (26.0, 21.0)])
def test_transient_takes_the_greater_edge_delay_in_either_order(monkeypatch, tmp_path, delays_ps):
    print(f"running the drawn point's transients with rising and falling delays of {delays_ps} ps")
    fake_chains(monkeypatch, 4.0, delays_ps)

    assert gate.transient(gate.DRAWN, corners.corner("ss"), tmp_path)["delay_ps"] == pytest.approx(26.0, abs=0.01)


def test_transient_whose_delay_chain_never_crosses_fails(monkeypatch, tmp_path):
    print("running the drawn point's transients on a chain whose last stage stays still")
    fake_chains(monkeypatch, 4.0, never_crosses=True)

    with pytest.raises(measure.MeasureError, match="at 1.5 GHz the device under test never crossed"):
        gate.transient(gate.DRAWN, corners.corner("ss"), tmp_path)


def test_transient_without_waves_fails(monkeypatch, tmp_path):
    print("running the drawn point's transients where ngspice writes no waves")
    monkeypatch.setattr(ngspice, "simulate", lambda label, deck, folder, stream=None: "")

    with pytest.raises(SatlinkError, match="no waveform file"):
        gate.transient(gate.DRAWN, corners.corner("ss"), tmp_path)


def test_transient_at_a_corner_without_a_start_fails(tmp_path):
    print("running the drawn point's transients at a corner the study has no start for")
    with pytest.raises(gate.StudyError, match="no starting fmax at nokit"):
        gate.transient(gate.DRAWN, corners.Corner("nokit", "tt", 1.2, 25, "typ"), tmp_path)
