# Tests of the tap check with the kit's LVS
import os
import subprocess
import sys

import pytest

from satlink import tech
from satlink.taps import __main__ as command
from satlink.taps import kit_lvs, report

from common import ROOT

SCHEMATIC = ROOT / "spice" / "satlink_buf_1.spice"


@pytest.fixture
def fake(cases, tmp_path, monkeypatch):
    """Run the driver on a stand-in of the kit's script that acts out one case."""
    layout = tmp_path / "satlink_buf_1.gds"
    layout.write_text("stand-in layout\n")

    def run(case, guard=kit_lvs.GUARD_SECONDS):
        monkeypatch.setenv("FAKE_LVS_CASE", case)
        print(f"taps test: fake kit LVS, case {case}")
        return kit_lvs.run("satlink_buf_1", layout, SCHEMATIC, tmp_path / "run", cases / "taps" / "fake_run_lvs.py", guard)

    return run


# Schematic in the kit's forms

def test_kit_netlist_rewrites_device_calls_and_keeps_taps():
    netlist = kit_lvs.kit_netlist(SCHEMATIC.read_text()).splitlines()

    assert netlist[0] == ".subckt satlink_buf_1 A A_N Y Y_N VBN VDD VSS"
    assert "MM1 Y_N A T sub! sg13_lv_nmos w=4.02u l=0.13u ng=3" in netlist
    assert "RR2 VDD Y sub! rppd w=0.5u l=2.6u b=0" in netlist
    assert "RT1 VSS sub! ptap1 A=4.26p P=29u" in netlist
    assert not [line for line in netlist if line.upper().startswith("X")]


def test_kit_netlist_joins_continuations():
    text = ".subckt c A VSS\nXM1 A A VSS sub! sg13_lv_nmos w=1u\n* length and fingers\n+ l=0.13u ng=2\n.ends c\n"

    assert "MM1 A A VSS sub! sg13_lv_nmos w=1u l=0.13u ng=2" in kit_lvs.kit_netlist(text)


@pytest.mark.parametrize("text, message", [
    (".subckt c A VSS\nC1 A VSS 1f\n.ends c\n", r"c.sp:2: unparsed line 'C1 A VSS 1f'"),
    (".subckt c A VSS\nX1 A VSS other_cell\n.ends c\n", r"c.sp:2: unparsed line 'X1 A VSS other_cell'"),
    ("+ w=1u\n.subckt c A\n.ends c\n", "line 1: a continuation with no line before it"),
    ("* only a title\n", "c.sp: no .subckt"),
])
def test_kit_netlist_fails_on_lines_it_cannot_read(text, message):
    with pytest.raises(kit_lvs.TapCheckError, match=message):
        kit_lvs.kit_netlist(text, "c.sp")


def test_devices_count_mos_and_fingers():
    netlist = kit_lvs.kit_netlist(SCHEMATIC.read_text())

    assert kit_lvs.devices(netlist) == (3, 20)


# Verdicts from the kit's results

def test_matching_cell_passes(fake):
    result = fake("match+match")

    assert result.matched, result.reason
    assert [(tap.kind, tap.name, tap.layout) for tap in result.taps] == [
        ("ntap1", "T2", {"A": 0.3, "P": 2.6}),
        ("ptap1", "T1", {"A": 2.25, "P": 15.6}),
    ]
    assert (result.mos_devices, result.transistors) == (3, 20)
    assert result.line() == "taps: satlink_buf_1 match; ntap1 T2 A 0.3 P 2.6, ptap1 T1 A 2.25 P 15.6"


def test_result_that_says_different_fails_although_the_script_exits_0(fake):
    result = fake("different+different")

    assert not result.matched
    assert "although its script exits 0" in result.reason
    assert "ptap1 T1 A 2.475 P 15.6 against layout A 2.25 P 15.6 (MatchWithWarning)" in result.line()


@pytest.mark.parametrize("case, message", [
    ("none+match", "the kit's LVS wrote no result satlink_buf_1.lvsdb"),
    ("match+none", "the kit's LVS wrote no log satlink_buf_1.log"),
    ("nothing", "the kit's LVS wrote no log satlink_buf_1.log"),
    ("match+truncated", "the kit's log satlink_buf_1.log is truncated or garbled"),
    ("match+both", "the kit's log satlink_buf_1.log is truncated or garbled"),
    ("truncated+match", "the kit's result satlink_buf_1.lvsdb can't be read"),
    ("different+match", "the kit's log says match but its result says NoMatch"),
    ("match+different", "the kit's log says no match but its result says Match"),
    ("crash", "the kit's LVS exited 1: Traceback: KLayout LVS execution failed."),
])
def test_missing_garbled_or_crashed_result_fails(fake, case, message):
    result = fake(case)

    assert not result.matched
    assert message in result.reason
    assert "FAIL" in result.line()


def test_time_out_fails(fake):
    result = fake("hang", guard=2)

    assert not result.matched
    assert result.reason == "the kit's LVS did not finish within 2 s (time-out)"


def test_result_is_saved_in_the_run_folder(fake, tmp_path):
    result = fake("different+different")

    assert kit_lvs.Result.load(tmp_path / "run" / "taps.json") == result


def test_garbled_saved_result_fails(tmp_path):
    (tmp_path / "taps.json").write_text('{"cell": "satlink_buf_1"')

    with pytest.raises(kit_lvs.TapCheckError, match="is no tap result"):
        kit_lvs.Result.load(tmp_path / "taps.json")


def test_missing_layout_or_kit_fails(tmp_path):
    with pytest.raises(kit_lvs.TapCheckError, match="no layout .*; run make cells first"):
        kit_lvs.run("satlink_buf_1", tmp_path / "none.gds", SCHEMATIC, tmp_path / "run")

    layout = tmp_path / "satlink_buf_1.gds"
    layout.write_text("stand-in layout\n")
    with pytest.raises(kit_lvs.TapCheckError, match=r"no kit LVS script .*nokit.*; is PDK_ROOT"):
        kit_lvs.run("satlink_buf_1", layout, SCHEMATIC, tmp_path / "run", tmp_path / "nokit" / "run_lvs.py")


# Command line

@pytest.mark.parametrize("argv, message", [
    (["lvs", "satlink_nocell_1"], "taps: unknown cell 'satlink_nocell_1'"),
    (["lvs"], "taps: name at least one cell"),
])
def test_command_fails_with_one_line(argv, message):
    done = subprocess.run([sys.executable, "-m", "satlink.taps", *argv], cwd=ROOT, capture_output=True, text=True)

    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith(message) and done.stderr.count("\n") == 1


def test_workers_follow_the_cores():
    assert command.workers() == len(os.sched_getaffinity(0))


# Report

def result(cell, taps, transistors):
    pairs = [kit_lvs.TapPair(kind, name, "Match", {"A": 1.0, "P": 4.0}, {"A": 1.0, "P": 4.0}) for kind, name in taps]
    return kit_lvs.Result(cell, True, "", pairs, transistors, 2)


def test_report_gives_transistors_per_tap(tmp_path):
    for each in (result("satlink_buf_1", [("ptap1", "T1"), ("ntap1", "T2")], 10), result("satlink_x_1", [], 4)):
        (tmp_path / each.cell).mkdir()
        each.save(tmp_path / each.cell / "taps.json")

    text = report.write(["satlink_buf_1", "satlink_x_1"], tmp_path, tmp_path / "doc" / "taps.md").read_text()

    assert text.startswith("<!-- Generated by satlink.taps report")
    assert "| satlink_buf_1 | 1 | 1 | ptap1 T1, 1, 4; ntap1 T2, 1, 4 | 2 | 10 | 5.0 | match |" in text
    assert "| satlink_x_1 | 0 | 0 |  | 2 | 4 | no taps | match |" in text


def test_report_fails_on_a_cell_without_result(tmp_path):
    with pytest.raises(kit_lvs.TapCheckError, match="no tap result .*satlink_buf_1.*; run python -m satlink.taps lvs first"):
        report.write(["satlink_buf_1"], tmp_path, tmp_path / "taps.md")


# Hand calculation on the drawn buffer

def test_reported_tap_area_and_perimeter_equal_the_drawn_tie(tmp_path):
    import klayout.db as db

    # Draw the buffer and run the kit's LVS on it
    layout = tmp_path / "satlink_buf_1.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(tech.KLAYOUT_TECH), TMPDIR=str(tmp_path))
    print("taps test: drawing satlink_buf_1")
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "satlink" / "draw.py"), "-rd", "cell=satlink_buf_1",
                    "-rd", f"out={layout}"], env=env, check=True, capture_output=True)
    print("taps test: kit LVS on satlink_buf_1")
    result = kit_lvs.run("satlink_buf_1", layout, SCHEMATIC, tmp_path / "run")
    assert result.matched, result.reason

    # Measure each tie's Activ under its marker layer
    drawn = db.Layout()
    drawn.read(str(layout))
    top = drawn.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(drawn.layer(*tech.LAYERS[name])))

    ties = {"ptap1": region("Activ") & region("Substrate"), "ntap1": region("Activ") & region("NWell")}
    for tap in result.taps:
        [polygon] = list(ties[tap.kind].each())
        box = polygon.bbox()
        width, length = box.width() * tech.DBU_UM, box.height() * tech.DBU_UM
        assert polygon.is_box()
        assert tap.layout["A"] == pytest.approx(width * length, abs=1e-6)
        assert tap.layout["P"] == pytest.approx(2 * (width + length), abs=1e-6)
    assert {tap.kind: tap.layout["A"] for tap in result.taps} == pytest.approx({"ptap1": 14.2 * 0.3, "ntap1": 1.0 * 0.3})
