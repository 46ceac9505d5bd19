# LEF writer, from the GDS
from pathlib import Path

import klayout.db as db

from satlink import SatlinkError, cells, cli, tech

GENERATOR = "satlink.writers.lef"
HEADER = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
USES = {"power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND"), "input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"),
        "inout": ("INOUT", "SIGNAL")}


class LefError(SatlinkError, ValueError):
    pass


def fmt(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def rects(region):
    """Split a Manhattan region into rectangles, in um."""
    found = []
    for polygon in region.each_merged():
        if not polygon.is_box() and any(edge.dx() and edge.dy() for edge in polygon.each_edge()):
            raise LefError("a shape is not Manhattan")
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            found.append((box.left * tech.DBU_UM, box.bottom * tech.DBU_UM, box.right * tech.DBU_UM, box.top * tech.DBU_UM))
    return sorted(found, key=lambda r: (r[1], r[0]))


def read_cell(gds, name):
    if not Path(gds).is_file():
        raise LefError(f"no layout {gds}")
    layout = db.Layout()
    cli.read_file(layout.read, gds, LefError, f"{gds} is not a GDS file")
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds} has no cell {name}")
    return layout, cell


def layer_region(layout, cell, layer):
    index = layout.find_layer(*tech.LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def pins_of(layout, cell):
    """Pin shapes of each net, found by the labels on each metal's text layer."""
    pins = {}
    for metal, (pin_layer, text_layer) in tech.METALS.items():
        shapes = layer_region(layout, cell, pin_layer)
        index = layout.find_layer(*tech.LAYERS[text_layer])
        if index is None:
            continue
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            point = text.position()
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            touched = shapes.interacting(probe)
            if touched.is_empty():
                raise LefError(f"label {text.string} on {metal} lies on no pin shape")
            pins.setdefault(text.string, {}).setdefault(metal, db.Region()).insert(touched)
    return pins


def macro(gds, name):
    """A cell's MACRO: a row cell on the Satlink site, or a block (CLASS BLOCK) of its own size."""
    circuit = cells.circuit(name)
    row = getattr(cells.module(name), "ROW", True)
    layout, cell = read_cell(gds, name)
    boundary = layer_region(layout, cell, "prBoundary")
    if boundary.is_empty():
        raise LefError(f"{name} has no prBoundary")
    box = boundary.bbox()
    width, height = box.width() * tech.DBU_UM, box.height() * tech.DBU_UM
    if row and (abs(height - tech.CELL_HEIGHT) > 1e-6 or abs(width / tech.SITE_WIDTH - round(width / tech.SITE_WIDTH)) > 1e-6):
        raise LefError(f"{name} is {width} by {height} um, not whole sites of {tech.SITE_NAME}")
    pins = pins_of(layout, cell)
    missing = [port for port in circuit.ports if port not in pins]
    extra = [net for net in pins if net not in circuit.ports]
    if missing or extra:
        raise LefError(f"{name}: pins {missing} have no label, labels {extra} are no port")

    lines = [f"MACRO {name}", f"  CLASS {'CORE' if row else 'BLOCK'} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {fmt(width)} BY {fmt(height)} ;"]
    if row:
        lines += ["  SYMMETRY X Y ;", f"  SITE {tech.SITE_NAME} ;"]
    for port in circuit.ports:
        direction, use = USES[circuit.direction(port)]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if row and use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, region in pins[port].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        RECT {fmt(a)} {fmt(b)} {fmt(c)} {fmt(d)} ;" for a, b, c, d in rects(region)]
        lines += ["    END", f"  END {port}"]
    obstruction = []
    for metal, (pin_layer, _) in tech.METALS.items():
        rest = layer_region(layout, cell, metal) - layer_region(layout, cell, pin_layer)
        if not rest.is_empty():
            obstruction.append(f"    LAYER {metal} ;")
            obstruction += [f"      RECT {fmt(a)} {fmt(b)} {fmt(c)} {fmt(d)} ;" for a, b, c, d in rects(rest)]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines += [f"END {name}", ""]
    return lines


def site():
    return [f"SITE {tech.SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY X Y ;",
            f"  SIZE {fmt(tech.SITE_WIDTH)} BY {fmt(tech.CELL_HEIGHT)} ;", f"END {tech.SITE_NAME}", ""]


def write_site(out_dir):
    path = Path(out_dir) / "satlink.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"# {tech.SITE_NAME}, the double-height site of Satlink", f"# Generated by {GENERATOR}; do not edit.", ""] + HEADER + site() + ["END LIBRARY", ""]))
    return path


def write(cell, gds, out_dir):
    path = Path(out_dir) / f"{cell}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    body = macro(gds, cell)
    path.write_text("\n".join([f"# {cell}", f"# Generated by {GENERATOR} from its GDS; do not edit.", ""] + HEADER + body + ["END LIBRARY", ""]))
    return path
