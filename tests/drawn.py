# Helpers for reading drawn cells in tests
import os
import subprocess

import klayout.db as db

from satlink import tech

from common import ROOT


def draw(cell, folder):
    """A cell's layout, drawn with the kit's PCells into a folder."""
    path = folder / f"{cell}.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(tech.KLAYOUT_TECH), TMPDIR=str(folder))
    print(f"drawing {cell}")
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "satlink" / "draw.py"), "-rd", f"cell={cell}", "-rd", f"out={path}"],
                   env=env, check=True, capture_output=True)
    layout = db.Layout()
    layout.read(str(path))
    return layout


def layer_shapes(layout, name):
    """The top cell's boxes on one layer, in um, and its texts with their points."""
    shapes = layout.top_cell().shapes(layout.layer(*tech.LAYERS[name]))
    boxes = [shape.dbox for shape in shapes.each() if shape.is_box()]
    texts = [(shape.text_string, shape.text_dpos) for shape in shapes.each() if shape.is_text()]
    return boxes, texts


def region(layout, name):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))


def labelled(layout, net):
    """The pin shapes that hold the net's label, on each metal, and the labels' metals."""
    found, labels = {}, []
    for metal, (pin_layer, text_layer) in tech.METALS.items():
        boxes, _ = layer_shapes(layout, pin_layer)
        _, texts = layer_shapes(layout, text_layer)
        points = [point for string, point in texts if string == net]
        labels += [metal] * len(points)
        found[metal] = [box for box in boxes if any(box.contains(point) for point in points)]
    return found, labels
