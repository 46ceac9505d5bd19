# Exit statuses of the make stages, each run on a copy of the project
import os
import time

import pytest

from satlink import cells

from project import NETLISTS, copy_project, digest, environment, run

CELL = cells.CELLS[0]


@pytest.fixture
def project(tmp_path):
    return copy_project(tmp_path)


def stamp(paths, seconds_ago):
    moment = time.time() - seconds_ago
    for path in paths:
        os.utime(path, (moment, moment))


def built_up_to(project, netlist):
    """Lay out a build whose cells stage is up to date and whose extracted netlist is the given case."""
    stamp([path for path in project.rglob("*") if path.is_file()], 1000)
    outputs = [f"build/spice/{CELL}.spice", "build/lef/satlink.lef", f"build/lef/{CELL}.lef", f"build/verilog/{CELL}.v"]
    for name in [f"build/gds/{CELL}.gds"] + outputs + [f"build/extracted/{CELL}.spice"]:
        (project / name).parent.mkdir(parents=True, exist_ok=True)
        (project / name).write_text(f"stand-in for {name}\n")
    (project / f"build/extracted/{CELL}.spice").write_text(netlist.read_text())
    stamp([project / f"build/gds/{CELL}.gds"], 500)
    stamp([project / name for name in outputs], 400)
    stamp([project / f"build/extracted/{CELL}.spice"], 300)


def make(project, target, kit=True):
    before = digest(project)
    done = run(project, ["make", target], environment(project, kit))
    output = done.stdout + done.stderr
    assert digest(project) == before, output
    return done.returncode, output


def test_cells_without_kit_fail(project):
    status, output = make(project, "cells", kit=False)

    assert status != 0
    assert f"satlink/draw.py: PDK_ROOT={project.parent / 'nokit'} holds no IHP SG13G2 kit" in output
    assert "stage cells: " in output


@pytest.mark.parametrize("netlist", ["garbled.spice", "truncated.spice"])
def test_characterise_with_broken_netlist_fails(project, netlist):
    built_up_to(project, NETLISTS / netlist)

    status, output = make(project, "characterise")

    assert status != 0
    assert "python -m satlink.build: ngspice failed in build/char/runs/pincap." in output
    assert "stage characterise: " in output


def test_views_without_kit_copy_nothing(project):
    status, output = make(project, "views", kit=False)

    assert status != 0
    assert "views: " not in output


def test_views_with_broken_netlist_copy_nothing(project):
    built_up_to(project, NETLISTS / "garbled.spice")

    status, output = make(project, "views")

    assert status != 0
    assert "ngspice failed" in output
    assert "views: " not in output
