# One-line failures of the project's commands, each run on a copy of the project
import shutil
import sys

import pytest

from satlink import corners
from satlink.char import ngspice

from common import CASES
from decks import BIAS_SCHEMATIC, joined
from project import NETLISTS, copy_project, digest, environment, failure_line, run

BUILD = [sys.executable, "-m", "satlink.build"]
BENCH = [sys.executable, "-m", "satlink.benches.buf"]
CROSSCHECK = [sys.executable, "-m", "satlink.benches.crosscheck"]
EXTRACTED = "build/extracted/satlink_buf_1.spice"
BIAS_EXTRACTED = "build/extracted/satlink_bias_1.spice"


@pytest.fixture
def project(tmp_path):
    return copy_project(tmp_path)


def place(project, source, target):
    path = project / target
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, path)


def place_cells(project, netlist):
    """Place a buffer's netlist joined with the bias cell's schematic, as signoff joins a bench's cells."""
    joined(project / EXTRACTED, NETLISTS / netlist, BIAS_SCHEMATIC)


def failed(project, command, prefix, kit=True, stream="stderr", **extra):
    """Run a command on the copy and return its one failure line; no committed file may change."""
    before = digest(project)
    done = run(project, command, environment(project, kit, **extra))
    line = failure_line(done, prefix, stream)
    assert digest(project) == before
    return done.returncode, line


@pytest.mark.parametrize("arguments, said", [
    (["spice", "nosuch"], "unknown cell 'nosuch'; the library has satlink_buf_1"),
    (["lef", "nosuch"], "unknown cell 'nosuch'"),
    (["liberty", "nokit"], "unknown corner 'nokit'; the library has tt, ss"),
    (["pincap", "satlink_buf_1", "nokit"], "unknown corner 'nokit'"),
    (["pincap", "satlink_buf_1"], "give a cell and a corner, not satlink_buf_1"),
    (["spice"], "name at least one cell"),
    (["liberty"], "give one corner, not nothing"),
    (["lef", "satlink_buf_1"], "no layout build/gds/satlink_buf_1.gds"),
    (["pincap", "satlink_buf_1", "tt"], f"no extracted netlist {EXTRACTED}"),
    (["views"], "nothing built in build/spice; run make first"),
])
def test_build_step_fails_in_one_line(project, arguments, said):
    status, line = failed(project, BUILD + arguments, "python -m satlink.build: ")

    assert status == 1
    assert said in line


def test_build_without_step_fails_in_one_line(project):
    status, line = failed(project, BUILD, "python -m satlink.build: ")

    assert status == 2
    assert "the following arguments are required: step" in line
    assert "{spice,lef,site,verilog,pincap,liberty,views,cells}" in line


def test_lef_of_file_that_is_no_gds_fails(project):
    place(project, NETLISTS / "garbled.spice", "build/gds/satlink_buf_1.gds")

    _, line = failed(project, BUILD + ["lef", "satlink_buf_1"], "python -m satlink.build: ")

    assert "build/gds/satlink_buf_1.gds is not a GDS file (Stream has unknown format" in line


@pytest.mark.parametrize("netlist, said", [("garbled.spice", "Error: unknown subckt: x1 a a_n y y_n vbn vdd vss satlink_buf_1"),
                                           ("truncated.spice", "Error: Mismatch of .subckt ... .ends statements!")])
def test_pincap_of_broken_netlist_quotes_ngspice(project, netlist, said):
    place(project, NETLISTS / netlist, EXTRACTED)
    place(project, BIAS_SCHEMATIC, BIAS_EXTRACTED)

    _, line = failed(project, BUILD + ["pincap", "satlink_buf_1", "tt"], "python -m satlink.build: ")

    # Fail in the transient, after the bias cell's operating point has run
    assert line.startswith("python -m satlink.build: ngspice failed in build/char/runs/pincap.satlink_buf_1.tt/transient: ")
    assert line.endswith(said)
    assert (project / "build/char/runs/pincap.satlink_buf_1.tt/bias/run.log").is_file()


def test_pincap_without_the_bias_cells_netlist_fails_in_one_line(project):
    place(project, NETLISTS / "buffer.spice", EXTRACTED)

    status, line = failed(project, BUILD + ["pincap", "satlink_buf_1", "tt"], "python -m satlink.build: ")

    assert status == 1
    assert line == f"python -m satlink.build: no extracted netlist {BIAS_EXTRACTED} of satlink_bias_1"


def test_pincap_without_kit_names_pdk_root(project):
    place(project, NETLISTS / "buffer.spice", EXTRACTED)
    place(project, BIAS_SCHEMATIC, BIAS_EXTRACTED)

    _, line = failed(project, BUILD + ["pincap", "satlink_buf_1", "tt"], "python -m satlink.build: ", kit=False)

    assert line == f"python -m satlink.build: PDK_ROOT={project.parent / 'nokit'} holds no IHP SG13G2 kit (no ihp-sg13g2/libs.tech)"


def partial_kit(project, names):
    """Lay out in the folder nokit the given files of the kit's ngspice folder, taken from the kit."""
    kit = ngspice.SPICEINIT.parent
    for name in names:
        place(project.parent, kit / name, f"nokit/ihp-sg13g2/libs.tech/ngspice/{name}")
    (project.parent / "nokit" / "ihp-sg13g2" / "libs.tech").mkdir(parents=True, exist_ok=True)


@pytest.mark.parametrize("names, absent", [
    ([], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
    ([".spiceinit"], "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"),
    ([".spiceinit", "osdi/psp103.osdi", "osdi/psp103_nqs.osdi", "osdi/r3_cmc.osdi", "osdi/mosvar.osdi"],
     "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"),
])
def test_pincap_with_partial_kit_fails_before_ngspice_starts(project, names, absent):
    place(project, NETLISTS / "buffer.spice", EXTRACTED)
    place(project, BIAS_SCHEMATIC, BIAS_EXTRACTED)
    partial_kit(project, names)
    before = digest(project)

    done = run(project, BUILD + ["pincap", "satlink_buf_1", "tt"], environment(project, kit=False))
    line = failure_line(done, "python -m satlink.build: ")

    assert digest(project) == before
    assert line == f"python -m satlink.build: PDK_ROOT={project.parent / 'nokit'} holds no IHP SG13G2 kit (no {absent})"
    assert "started" not in done.stdout + done.stderr
    assert not (project / "build" / "char" / "runs").exists()


def draw(cell=None, out=None):
    command = ["klayout", "-zz", "-r", "satlink/draw.py"]
    for name, value in (("cell", cell), ("out", out)):
        if value:
            command += ["-rd", f"{name}={value}"]
    return command


@pytest.mark.parametrize("command, kit, said", [
    (draw("nosuch", "build/gds/nosuch.gds"), True, "satlink/draw.py: unknown cell 'nosuch'"),
    (draw("satlink_buf_1"), True, "satlink/draw.py: give -rd cell=NAME and -rd out=PATH"),
    (draw(out="build/gds/x.gds"), True, "satlink/draw.py: give -rd cell=NAME and -rd out=PATH"),
    (draw("satlink_buf_1", "build/gds/satlink_buf_1.gds"), False, "satlink/draw.py: PDK_ROOT="),
])
def test_layout_script_fails_in_one_line(project, command, kit, said):
    status, line = failed(project, command, "satlink/draw.py: ", kit, TMPDIR=str(project.parent))

    assert status == 1
    assert line.startswith(said)
    assert not (project / "build" / "gds").exists()


@pytest.fixture
def bench_environment(project):
    """The variables that signoff sets for a bench at tt, with the header written into the copy."""
    header = project / "build" / "header.spice"
    header.parent.mkdir(parents=True)
    header.write_text("\n".join(ngspice.header(corners.corner("tt"))) + "\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(project / EXTRACTED), "SIGNOFF_VDD": "1.2",
            "SIGNOFF_DIR": str(project / "build" / "bench"), "SIGNOFF_CORNER": "tt"}


@pytest.mark.parametrize("netlist, kit, said", [
    (None, True, f"the netlist {{project}}/{EXTRACTED} can't be read ("),
    ("garbled.spice", True, "Error: unknown subckt"),
    ("truncated.spice", True, "Error: Mismatch of .subckt ... .ends statements!"),
    ("buffer.spice", False, "holds no IHP SG13G2 kit"),
    ("floating_input.spice", True, "operating point is no CML state: state 1, inputs A/A_N true side is low"),
    ("pinned_output.spice", True, "operating point is no CML state: state 1, inputs A/A_N low side at 0.001 V"),
])
def test_bench_fails_in_one_line_before_any_transient(project, bench_environment, netlist, kit, said):
    if netlist:
        place_cells(project, netlist)
    said = said.format(project=project)

    status, line = failed(project, BENCH, "python3 -m satlink.benches.buf: ", kit, **bench_environment)

    assert status == 1
    assert said in line
    assert not (project / "build" / "bench" / "grid1").exists()


def test_bench_prints_progress_of_its_first_step(project, bench_environment):
    place_cells(project, "pinned_output.spice")

    done = run(project, BENCH, environment(project, **bench_environment))

    # Start and end each DC deck, which run side by side, so that their lines may come in any order
    text = done.stderr
    print(text)
    assert text.startswith("buf tt: fixed point at DC ")
    for what in ("", " with VSS 2 mV above the bias cell's", " with VSS 5 mV above the bias cell's"):
        assert f"buf tt: fixed point at DC{what} started" in text
        assert text.index(f"buf tt: fixed point at DC{what} started") < text.index(f"buf tt: fixed point at DC{what} ended in ")


def test_bench_with_folder_that_is_a_file_fails_in_one_line(project, bench_environment):
    place_cells(project, "buffer.spice")
    place(project, NETLISTS / "buffer.spice", "build/bench")

    status, line = failed(project, BENCH, "python3 -m satlink.benches.buf: ", **bench_environment)

    assert status == 1
    assert line.startswith("python3 -m satlink.benches.buf: ")
    assert line.endswith(f"({project / 'build' / 'bench' / 'dc'})")


@pytest.mark.parametrize("unset", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_bench_without_variable_fails(project, bench_environment, unset):
    del bench_environment[unset]

    status, line = failed(project, BENCH, "python3 -m satlink.benches.buf: ", **bench_environment)

    assert status == 2
    assert line == f"python3 -m satlink.benches.buf: {unset} is not set; signoff sets it"


@pytest.mark.parametrize("arguments", [["fmax"], ["mismatch", "tt"]])
def test_bench_with_unknown_argument_fails_with_usage(project, bench_environment, arguments):
    status, line = failed(project, BENCH + arguments, "python3 -m satlink.benches.buf: ", **bench_environment)

    assert status == 2
    assert line == "python3 -m satlink.benches.buf: usage: python3 -m satlink.benches.buf [mismatch]"
    assert not (project / "build" / "bench").exists()


def crosscheck(netlist=None):
    command = CROSSCHECK + ["satlink_buf_1", "--values", str(CASES / "crosscheck" / "values_signoff_run.csv")]
    return command + ["--netlist", netlist] if netlist else command


@pytest.mark.parametrize("netlist, kit, said", [
    (None, True, "Error: Could not find include file"),
    ("garbled.spice", True, "Error: unknown subckt"),
    ("truncated.spice", True, "Error: Mismatch of .subckt ... .ends statements!"),
    ("buffer.spice", False, "holds no IHP SG13G2 kit"),
])
def test_crosscheck_fails_in_one_line(project, netlist, kit, said):
    # Place the bias cell's schematic beside the buffer's netlist
    place(project, BIAS_SCHEMATIC, BIAS_EXTRACTED)
    if netlist:
        place(project, NETLISTS / netlist, EXTRACTED)

    status, line = failed(project, crosscheck(), "python -m satlink.benches.crosscheck: ", kit)

    assert status == 1
    assert said in line


def test_crosscheck_with_folder_that_is_a_file_fails_in_one_line(project):
    place(project, NETLISTS / "buffer.spice", EXTRACTED)
    place(project, BIAS_SCHEMATIC, BIAS_EXTRACTED)
    place(project, NETLISTS / "buffer.spice", "build/crosscheck/satlink_buf_1")

    status, line = failed(project, crosscheck(), "python -m satlink.benches.crosscheck: ")

    assert status == 1
    assert line.startswith("python -m satlink.benches.crosscheck: satlink_buf_1: ")
    assert line.endswith(f"({project / 'build' / 'crosscheck' / 'satlink_buf_1'})")


def test_crosscheck_of_unknown_cell_fails(project):
    command = CROSSCHECK + ["nosuch", "--values", str(CASES / "crosscheck" / "values_signoff_run.csv")]

    _, line = failed(project, command, "python -m satlink.benches.crosscheck: ")

    assert line.startswith("python -m satlink.benches.crosscheck: nosuch: unknown cell 'nosuch'")


def test_crosscheck_without_cell_fails(project):
    status, line = failed(project, CROSSCHECK, "python -m satlink.benches.crosscheck: ")

    assert status == 2
    assert "the following arguments are required: cell" in line
