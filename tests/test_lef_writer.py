# Tests of the LEF writer
import os
import subprocess

import klayout.db as db
import pytest

from satlink import tech
from satlink.writers import lef

from common import CELL, ROOT


def um(value):
    return int(round(value / tech.DBU_UM))


def small_gds(path, height=tech.CELL_HEIGHT, pin=True, name=CELL):
    """A cell of 14 sites with one Metal1 pin labelled A."""
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell(name)

    # Draw the boundary
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, um(6.72), um(height)))

    # Draw the pin and its label
    metal = db.Box(um(1.0), um(3.0), um(2.0), um(3.3))
    cell.shapes(layout.layer(8, 0)).insert(metal)
    if pin:
        cell.shapes(layout.layer(8, 2)).insert(metal)
    cell.shapes(layout.layer(8, 25)).insert(db.Text("A", db.Trans(um(1.5), um(3.15))))

    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def built_macro(tmp_path_factory):
    gds = tmp_path_factory.mktemp("gds") / f"{CELL}.gds"

    # Draw the buffer with the kit's PCells
    env = dict(os.environ, KLAYOUT_PATH=str(tech.KLAYOUT_TECH))
    subprocess.run(["klayout", "-zz", "-r", "satlink/draw.py", "-rd", f"cell={CELL}", "-rd", f"out={gds}"],
                   cwd=ROOT, env=env, check=True, capture_output=True, text=True)

    return lef.macro(gds, CELL)


def pin_rects(lines):
    """Map each PIN to its (layer, rectangle) pairs."""
    pins = {}
    port = layer = None
    for line in lines:
        words = line.split()
        if words[:1] == ["PIN"]:
            port = words[1]
            pins[port] = []
        elif words[:1] == ["END"] and port and words[1:] == [port]:
            port = None
        elif port and words[:1] == ["LAYER"]:
            layer = words[1]
        elif port and words[:1] == ["RECT"]:
            pins[port].append((layer, tuple(float(word) for word in words[1:5])))
    return pins


def test_fmt_drops_trailing_zeros():
    assert lef.fmt(6.72) == "6.72"
    assert lef.fmt(0) == "0"
    assert lef.fmt(7.0) == "7"
    assert lef.fmt(-0.22) == "-0.22"
    assert lef.fmt(2.3450000000000002) == "2.345"


def test_rects_of_l_shape_cover_its_area():
    points = [db.Point(*xy) for xy in [(0, 0), (3000, 0), (3000, 1000), (1000, 1000), (1000, 4000), (0, 4000)]]
    region = db.Region(db.Polygon(points))

    found = lef.rects(region)

    # Compare areas in um2
    total = sum((right - left) * (top - bottom) for left, bottom, right, top in found)
    assert len(found) >= 2
    assert total == pytest.approx(region.area() * tech.DBU_UM ** 2)


def test_rects_of_45_degree_polygon_fails():
    points = [db.Point(*xy) for xy in [(0, 0), (2000, 0), (2000, 1000), (1000, 2000), (0, 2000)]]

    with pytest.raises(lef.LefError, match="not Manhattan"):
        lef.rects(db.Region(db.Polygon(points)))


def test_read_cell_of_missing_file_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no layout"):
        lef.read_cell(tmp_path / "missing.gds", CELL)


def test_read_cell_without_named_cell_fails(tmp_path):
    gds = small_gds(tmp_path / "other.gds", name="other")

    with pytest.raises(lef.LefError, match=f"has no cell {CELL}"):
        lef.read_cell(gds, CELL)


def test_label_on_no_pin_shape_fails(tmp_path):
    gds = small_gds(tmp_path / "bare.gds", pin=False)

    with pytest.raises(lef.LefError, match="label A on Metal1 lies on no pin shape"):
        lef.macro(gds, CELL)


def test_boundary_of_wrong_height_fails(tmp_path):
    gds = small_gds(tmp_path / "short.gds", height=tech.ROW_HEIGHT)

    with pytest.raises(lef.LefError, match="not whole sites of satlink_site"):
        lef.macro(gds, CELL)


def test_cell_missing_port_labels_fails(tmp_path):
    gds = small_gds(tmp_path / "small.gds")

    with pytest.raises(lef.LefError, match=r"pins \['A_N', 'Y', 'Y_N', 'VBN', 'VDD', 'VSS'\] have no label"):
        lef.macro(gds, CELL)


def test_built_macro_has_size_of_thirty_three_sites(built_macro):
    assert "  SIZE 15.84 BY 7.56 ;" in built_macro


def test_built_macro_sits_on_satlink_site(built_macro):
    assert "  SITE satlink_site ;" in built_macro


def test_built_macro_has_every_port_as_pin(built_macro, buffer):
    assert list(pin_rects(built_macro)) == buffer.ports


def test_built_macro_vss_has_two_rails(built_macro):
    assert len(pin_rects(built_macro)["VSS"]) == 2


def test_built_macro_vbn_is_metal3_off_the_sides(built_macro):
    shapes = pin_rects(built_macro)["VBN"]

    assert shapes
    assert {layer for layer, _ in shapes} == {"Metal3"}
    for _, (left, bottom, right, top) in shapes:
        assert left >= 0.48 - 1e-9
        assert right <= 15.84 - 0.48 + 1e-9


def test_site_has_size_and_symmetry(tmp_path):
    text = lef.write_site(tmp_path).read_text()

    assert "SIZE 0.48 BY 7.56" in text
    assert "SYMMETRY X Y" in text
