# Tests of the tap check with the kit's LVS
import os
import subprocess
import sys

import klayout.db as db
import pytest

from satlink import tech
from satlink.taps import __main__ as command
from satlink.taps import kit_lvs, report

from common import ROOT

SCHEMATIC = ROOT / "spice" / "satlink_buf_1.spice"


def write_layout(path, cell="satlink_buf_1", layers=("NWell",), sub_layers=(), other_layers=()):
    """Write a GDS whose cell holds a box on each named layer, with a sub cell and another top cell beside it."""
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell(cell)
    sub = layout.create_cell("sub")
    other = layout.create_cell("other")
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
    for target, names in ((top, layers), (sub, sub_layers), (other, other_layers)):
        for name in names:
            target.shapes(layout.layer(*tech.LAYERS[name])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


@pytest.fixture
def fake(cases, tmp_path, monkeypatch):
    """Run the driver on a stand-in of the kit's script that acts out one case."""
    def run(case, layers=("NWell",)):
        layout = write_layout(tmp_path / "satlink_buf_1.gds", layers=layers)
        monkeypatch.setenv("FAKE_LVS_CASE", case)
        print(f"taps test: fake kit LVS, case {case}")
        return kit_lvs.run("satlink_buf_1", layout, SCHEMATIC, tmp_path / "run", cases / "taps" / "fake_run_lvs.py")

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


def test_cell_without_nwell_passes_with_its_ntap1(fake):
    result = fake("match+match", layers=("Activ",))

    assert result.matched, result.reason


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
    ("match+unfinished", "the kit's log satlink_buf_1.log is truncated or garbled"),
    ("renamed+match", "the kit's result satlink_buf_1.lvsdb holds no comparison of satlink_buf_1"),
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


@pytest.mark.parametrize("case, messages", [
    ("layout_only+different",
     ["layout ptap1 with A 4.26 P 29 has no schematic device", "the schematic holds no ptap1"]),
    ("schematic_only+different", ["ptap1 T1 has no layout device", "the layout holds no ptap1"]),
])
def test_tap_on_one_side_only_fails_naming_the_tap(fake, case, messages):
    result = fake(case)

    assert not result.matched
    assert "the kit's LVS finds the netlists different (NoMatch)" in result.reason
    for message in messages:
        assert message in result.reason


def test_kit_script_runs_without_a_time_limit(fake, monkeypatch):
    calls = []
    real_run = subprocess.run

    def recording_run(*args, **options):
        calls.append(options)
        return real_run(*args, **options)

    monkeypatch.setattr(kit_lvs.subprocess, "run", recording_run)
    result = fake("match+match")

    assert result.matched, result.reason
    assert len(calls) == 1 and "timeout" not in calls[0]


# Ties each cell must hold

def counts(ptap1, ntap1):
    return {"ptap1": ptap1, "ntap1": ntap1}


@pytest.mark.parametrize("layout, schematic, nwell, faults", [
    (counts(1, 0), counts(1, 0), False, []),
    (counts(0, 0), counts(1, 0), False, ["the layout holds no ptap1"]),
    (counts(1, 0), counts(0, 0), False, ["the schematic holds no ptap1"]),
    (counts(0, 1), counts(0, 1), False, ["the layout and the schematic hold no ptap1"]),
    (counts(1, 1), counts(1, 1), True, []),
    (counts(1, 0), counts(1, 1), True, ["the layout draws NWell, but the layout holds no ntap1"]),
    (counts(1, 1), counts(1, 0), True, ["the layout draws NWell, but the schematic holds no ntap1"]),
    (counts(0, 0), counts(0, 0), True, ["the layout and the schematic hold no ptap1",
                                        "the layout draws NWell, but the layout and the schematic hold no ntap1"]),
])
def test_missing_ties_name_the_side_that_lacks_them(layout, schematic, nwell, faults):
    assert kit_lvs.missing_ties(layout, schematic, nwell) == faults


@pytest.mark.parametrize("layers, sub_layers, other_layers, nwell", [
    (("NWell",), (), (), True),
    ((), ("NWell",), (), True),
    (("Activ", "NWell.pin"), ("Activ",), ("NWell",), False),
])
def test_draws_nwell_reads_the_cell_and_its_sub_cells(tmp_path, layers, sub_layers, other_layers, nwell):
    layout = write_layout(tmp_path / "c.gds", layers=layers, sub_layers=sub_layers, other_layers=other_layers)

    assert kit_lvs.draws_nwell(layout, "satlink_buf_1") is nwell


def test_draws_nwell_fails_on_a_garbled_layout_or_a_missing_cell(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("stand-in layout\n")
    with pytest.raises(kit_lvs.TapCheckError, match="the layout .*garbled.gds can't be read"):
        kit_lvs.draws_nwell(garbled, "satlink_buf_1")

    layout = write_layout(tmp_path / "other.gds", cell="satlink_other_1")
    with pytest.raises(kit_lvs.TapCheckError, match="the layout .*other.gds holds no cell satlink_buf_1"):
        kit_lvs.draws_nwell(layout, "satlink_buf_1")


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

    layout = write_layout(tmp_path / "satlink_buf_1.gds")
    with pytest.raises(kit_lvs.TapCheckError, match=r"no kit LVS script .*nokit.*; is PDK_ROOT"):
        kit_lvs.run("satlink_buf_1", layout, SCHEMATIC, tmp_path / "run", tmp_path / "nokit" / "run_lvs.py")


# Command line

@pytest.mark.parametrize("argv, message", [
    (["lvs", "satlink_nocell_1"], "python -m satlink.taps: unknown cell 'satlink_nocell_1'"),
    (["lvs"], "python -m satlink.taps: name at least one cell"),
    (["report"], "python -m satlink.taps: no tap result build/taps/"),
])
def test_command_fails_with_one_line(argv, message, tmp_path):
    print(f"taps test: python -m satlink.taps {' '.join(argv)}")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "satlink.taps", *argv], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)

    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith(message) and done.stderr.count("\n") == 1


def test_workers_follow_the_cores():
    assert command.workers() == len(os.sched_getaffinity(0))


# Report

def result(cell, taps, transistors, reason=""):
    pairs = [kit_lvs.TapPair(kind, name, "Match", {"A": 1.0, "P": 4.0}, {"A": 1.0, "P": 4.0}) for kind, name in taps]
    return kit_lvs.Result(cell, not reason, reason, pairs, transistors, 2)


def test_report_gives_transistors_per_tap(tmp_path):
    untied = result("satlink_x_1", [], 4, "the layout and the schematic hold no ptap1")
    for each in (result("satlink_buf_1", [("ptap1", "T1"), ("ntap1", "T2")], 10), untied):
        (tmp_path / each.cell).mkdir()
        each.save(tmp_path / each.cell / "taps.json")

    text = report.write(["satlink_buf_1", "satlink_x_1"], tmp_path, tmp_path / "doc" / "taps.md").read_text()

    assert text.startswith("<!-- Generated by satlink.taps report")
    assert "| satlink_buf_1 | 1 | 1 | ptap1 T1, 1, 4; ntap1 T2, 1, 4 | 2 | 10 | 5.0 | match |" in text
    assert "| satlink_x_1 | 0 | 0 |  | 2 | 4 | no taps | FAIL |" in text


def test_report_fails_on_a_cell_without_result(tmp_path):
    with pytest.raises(kit_lvs.TapCheckError, match="no tap result .*satlink_buf_1.*; run python -m satlink.taps lvs first"):
        report.write(["satlink_buf_1"], tmp_path, tmp_path / "taps.md")


# The kit's LVS on the drawn buffer

@pytest.fixture(scope="module")
def drawn_buffer(tmp_path_factory):
    """The buffer's layout, drawn once for the tests that run the kit's LVS."""
    folder = tmp_path_factory.mktemp("drawn")
    layout = folder / "satlink_buf_1.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(tech.KLAYOUT_TECH), TMPDIR=str(folder))
    print("taps test: drawing satlink_buf_1")
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "satlink" / "draw.py"), "-rd", "cell=satlink_buf_1",
                    "-rd", f"out={layout}"], env=env, check=True, capture_output=True)
    return layout


def shapes(layout, name):
    """The top cell's shapes on one layer, merged."""
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))


def test_reported_tap_area_and_perimeter_equal_the_drawn_tie(drawn_buffer, tmp_path):
    # Run the kit's LVS on the buffer
    print("taps test: kit LVS on satlink_buf_1")
    result = kit_lvs.run("satlink_buf_1", drawn_buffer, SCHEMATIC, tmp_path / "run")
    assert result.matched, result.reason

    # Measure each tie's Activ under its marker layer
    drawn = db.Layout()
    drawn.read(str(drawn_buffer))

    def region(name):
        return shapes(drawn, name)

    ties = {"ptap1": region("Activ") & region("Substrate"), "ntap1": region("Activ") & region("NWell")}
    for tap in result.taps:
        [polygon] = list(ties[tap.kind].each())
        box = polygon.bbox()
        width, length = box.width() * tech.DBU_UM, box.height() * tech.DBU_UM
        assert polygon.is_box()
        assert tap.layout["A"] == pytest.approx(width * length, abs=1e-6)
        assert tap.layout["P"] == pytest.approx(2 * (width + length), abs=1e-6)
    assert {tap.kind: tap.layout["A"] for tap in result.taps} == pytest.approx({"ptap1": 14.2 * 0.3, "ntap1": 1.0 * 0.3})


def test_cell_without_ptap1_fails_although_the_kit_says_match(drawn_buffer, tmp_path):
    # Remove the ptap1 from a copy of the layout
    drawn = db.Layout()
    drawn.read(str(drawn_buffer))
    top = drawn.top_cell()
    [tie] = list((shapes(drawn, "Activ") & shapes(drawn, "Substrate")).each())
    for name in ("Activ", "pSD", "Substrate", "TEXT"):
        layer = top.shapes(drawn.layer(*tech.LAYERS[name]))
        removed = [shape for shape in layer.each_overlapping(tie.bbox())
                   if not shape.is_text() or shape.text_string == "sub!"]
        print(f"taps test: removing {len(removed)} {name} shapes of the ptap1")
        assert removed
        for shape in removed:
            layer.erase(shape)
    layout = tmp_path / "satlink_buf_1.gds"
    drawn.write(str(layout))

    # Remove the ptap1 from a copy of the schematic
    lines = SCHEMATIC.read_text().splitlines(keepends=True)
    schematic = tmp_path / "satlink_buf_1.spice"
    schematic.write_text("".join(line for line in lines if not line.startswith("RT1 ")))
    assert len(schematic.read_text().splitlines()) == len(lines) - 1

    # Run the kit's LVS on both copies
    print("taps test: kit LVS on satlink_buf_1 without its ptap1")
    result = kit_lvs.run("satlink_buf_1", layout, schematic, tmp_path / "run")

    assert kit_lvs.MATCHED in (tmp_path / "run" / "kit" / "satlink_buf_1.log").read_text()
    assert not result.matched
    assert result.reason == "the layout and the schematic hold no ptap1"
    assert [tap.kind for tap in result.taps] == ["ntap1"]
