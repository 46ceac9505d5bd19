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


# The termination is a block: CLASS BLOCK of its drawn size, with no site and no abutting rails

TERM = "satlink_term_1"


@pytest.fixture(scope="module")
def block_macro(tmp_path_factory):
    gds = tmp_path_factory.mktemp("gds") / f"{TERM}.gds"

    # Draw the termination with the kit's PCells
    env = dict(os.environ, KLAYOUT_PATH=str(tech.KLAYOUT_TECH))
    print(f"lef test: drawing {TERM}")
    subprocess.run(["klayout", "-zz", "-r", "satlink/draw.py", "-rd", f"cell={TERM}", "-rd", f"out={gds}"],
                   cwd=ROOT, env=env, check=True, capture_output=True, text=True)

    return lef.macro(gds, TERM)


def pin_words(lines, port):
    """The lines of one PIN, from its name to its END."""
    start = lines.index(f"  PIN {port}")
    return lines[start:lines.index(f"  END {port}", start) + 1]


def test_block_macro_is_class_block_of_its_drawn_size(block_macro):
    print(f"macro head {block_macro[:5]}")
    assert block_macro[:5] == [f"MACRO {TERM}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {TERM} 0 0 ;",
                               "  SIZE 13.44 BY 27.43 ;"]


def test_block_macro_has_no_site_symmetry_or_abutment(block_macro):
    words = [line.split()[0] for line in block_macro if line.split()]
    print(f"macro keywords {sorted(set(words))}")
    assert "SITE" not in words and "SYMMETRY" not in words
    assert "    SHAPE ABUTMENT ;" not in block_macro


@pytest.mark.parametrize("port, direction, use, layer", [
    ("P", "INOUT", "SIGNAL", "Metal5"), ("N", "INOUT", "SIGNAL", "Metal5"),
    ("VDD", "INOUT", "POWER", "Metal5"), ("VSS", "INOUT", "GROUND", "Metal1")])
def test_block_pins_have_their_direction_use_and_layer(block_macro, port, direction, use, layer):
    lines = pin_words(block_macro, port)
    print(f"{port}: {lines}")
    assert f"    DIRECTION {direction} ;" in lines
    assert f"    USE {use} ;" in lines
    assert {entry for entry, _ in pin_rects(block_macro)[port]} == {layer}


def test_block_pins_are_in_port_order(block_macro):
    assert list(pin_rects(block_macro)) == ["P", "N", "VDD", "VSS"]


def test_block_of_a_height_off_the_site_is_no_fault(tmp_path):
    # A row cell of this outline fails on its size, while a block fails only on its missing labels
    gds = small_gds(tmp_path / "short.gds", height=tech.ROW_HEIGHT, name=TERM)
    print("writing a block 3.78 um tall")
    with pytest.raises(lef.LefError, match=r"pins \['P', 'N', 'VDD', 'VSS'\] have no label, labels \['A'\] are no port"):
        lef.macro(gds, TERM)


def test_row_cell_keeps_its_core_class_site_and_abutment(built_macro):
    print(f"buffer macro head {built_macro[:7]}")
    assert "  CLASS CORE ;" in built_macro
    assert "  SYMMETRY X Y ;" in built_macro
    assert built_macro.count("    SHAPE ABUTMENT ;") == 2
