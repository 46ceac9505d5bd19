# Layout helpers for KLayout
import pya

from satlink import tech

LIBRARY = "SG13_dev"


def um(value):
    return tech.to_dbu(value)


class Box:
    """A rectangle in um."""

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    @classmethod
    def of(cls, box):
        return cls(box.left * tech.DBU_UM, box.bottom * tech.DBU_UM, box.right * tech.DBU_UM, box.top * tech.DBU_UM)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def __repr__(self):
        return f"Box({self.x1:.3f}, {self.y1:.3f}, {self.x2:.3f}, {self.y2:.3f})"


class Placed:
    """A PCell instance with its shapes in the top cell's um."""

    def __init__(self, layout, instance):
        self.instance = instance
        self.shapes = {}
        cell = instance.cell
        for name, (number, datatype) in tech.LAYERS.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            found = []
            shapes = cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if not shape.is_text():
                    found.append(Box.of(shape.bbox().transformed(shapes.trans()).transformed(instance.trans)))
                shapes.next()
            if found:
                self.shapes[name] = found

    def boxes(self, layer):
        return sorted(self.shapes.get(layer, []), key=lambda box: (box.x1, box.y1))

    def extent(self, layer):
        boxes = self.shapes.get(layer, [])
        if not boxes:
            raise ValueError(f"no {layer} in {self.instance.cell.name}")
        return Box(min(b.x1 for b in boxes), min(b.y1 for b in boxes), max(b.x2 for b in boxes), max(b.y2 for b in boxes))


class Canvas:
    """One cell under construction, on the Satlink site."""

    def __init__(self, name, sites):
        self.layout = pya.Layout()
        self.layout.dbu = tech.DBU_UM
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name
        self.sites = sites
        self.width = round(sites * tech.SITE_WIDTH, 6)
        self.height = tech.CELL_HEIGHT
        self.pins = []

    def index(self, layer):
        number, datatype = tech.LAYERS[layer]
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index(layer)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))
        return Box(x1, y1, x2, y2)

    def text(self, layer, string, x, y):
        self.top.shapes(self.index(layer)).insert(pya.Text(string, pya.Trans(um(x), um(y))))

    def pin(self, metal, net, x1, y1, x2, y2):
        """Draw a pin's metal; flatten() adds its pin shape and label."""
        self.pins.append((metal, net, self.box(metal, x1, y1, x2, y2)))

    def device(self, pcell, params, x, y, rotation=0):
        """Place a kit PCell with its origin at x, y (um)."""
        variant = self.layout.create_cell(pcell, LIBRARY, {key: str(value) for key, value in params.items()})
        if variant is None:
            raise RuntimeError(f"the kit's library {LIBRARY} has no PCell {pcell}")
        trans = pya.Trans(rotation, False, um(x), um(y))
        instance = self.top.insert(pya.CellInstArray(variant.cell_index(), trans))
        return Placed(self.layout, instance)

    # Frame of every cell

    def frame(self, vdd_half=tech.RAIL_HALF):
        """Draw the boundary, rails, edge implant and NWell band."""
        w, h = self.width, self.height
        self.box("prBoundary", 0, 0, w, h)
        for y1, y2 in tech.VSS_RAILS:
            self.pin("Metal1", "VSS", 0, y1, w, y2)
        self.pin("Metal1", "VDD", 0, tech.ROW_HEIGHT - vdd_half, w, tech.ROW_HEIGHT + vdd_half)
        over = tech.PSD_EDGE_OVERHANG
        half = tech.PSD_EDGE_HALF
        self.box("pSD", -over, -half, w + over, half)
        self.box("pSD", -over, h - half, w + over, h + half)
        self.box("NWell", 0, tech.NWELL_BAND[0], w, tech.NWELL_BAND[1])

    # Wiring

    def contact_row(self, layer, x1, y1, x2, y2):
        """Fill a box with a row of contacts or vias, centred."""
        size, space = {"Cont": (0.16, 0.18), "Via1": (0.19, 0.22), "Via2": (0.19, 0.22)}[layer]
        count = max(1, int((x2 - x1 + space) // (size + space)))
        span = count * size + (count - 1) * space
        start = tech.snap((x1 + x2 - span) / 2)
        cy = (y1 + y2) / 2
        for n in range(count):
            left = start + n * (size + space)
            self.box(layer, left, cy - size / 2, left + size, cy + size / 2)

    def contact_column(self, layer, x1, y1, x2, y2):
        size, space = {"Cont": (0.16, 0.18), "Via1": (0.19, 0.22), "Via2": (0.19, 0.22)}[layer]
        count = max(1, int((y2 - y1 + space) // (size + space)))
        span = count * size + (count - 1) * space
        start = tech.snap((y1 + y2 - span) / 2)
        cx = (x1 + x2) / 2
        for n in range(count):
            bottom = start + n * (size + space)
            self.box(layer, cx - size / 2, bottom, cx + size / 2, bottom + size)

    def via1(self, x, y, along="x", cuts=1):
        """Via1 centred at x, y with Metal1 and Metal2 pads."""
        return self._via("Via1", "Metal1", "Metal2", x, y, along, cuts)

    def via2(self, x, y, along="x", cuts=1):
        return self._via("Via2", "Metal2", "Metal3", x, y, along, cuts)

    def _via(self, cut, lower, upper, x, y, along, cuts):
        size, space, end, side = 0.19, 0.22, 0.05, 0.01
        span = cuts * size + (cuts - 1) * space
        if along == "x":
            half_x, half_y = span / 2, size / 2
            pad = (half_x + end, half_y + side) if cut == "Via1" else (half_x + end, half_y + 0.005)
        else:
            half_x, half_y = size / 2, span / 2
            pad = (half_x + side, half_y + end) if cut == "Via1" else (half_x + 0.005, half_y + end)
        for n in range(cuts):
            offset = -span / 2 + size / 2 + n * (size + space)
            cx, cy = (x + offset, y) if along == "x" else (x, y + offset)
            self.box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        # Give both metals the endcap in the via's long direction
        self.box(lower, x - pad[0], y - pad[1], x + pad[0], y + pad[1])
        self.box(upper, x - pad[0], y - pad[1], x + pad[0], y + pad[1])
        return Box(x - pad[0], y - pad[1], x + pad[0], y + pad[1])

    def gate_bar(self, placed, y, net_box=True):
        """Join the poly fingers of a MOS above or below its Activ and contact them."""
        fingers = placed.boxes("GatPoly")
        activ = placed.extent("Activ")
        x1 = min(f.x1 for f in fingers)
        x2 = max(f.x2 for f in fingers)
        above = y > activ.cy
        height = 0.16 + 2 * 0.07
        if above:
            y1 = max(y - height / 2, activ.y2 + tech.RULES["Gat_c"])
        else:
            y1 = min(y - height / 2, activ.y1 - tech.RULES["Gat_c"] - height)
        y2 = y1 + height
        # Widen the bar so that it holds at least one contact
        if x2 - x1 < 0.30:
            x1, x2 = (x1 + x2) / 2 - 0.15, (x1 + x2) / 2 + 0.15
        self.box("GatPoly", x1, y1, x2, y2)
        for f in fingers:
            if above:
                self.box("GatPoly", f.x1, f.y2 - 0.01, f.x2, y1 + 0.01)
            else:
                self.box("GatPoly", f.x1, y2 - 0.01, f.x2, f.y1 + 0.01)
        self.contact_row("Cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        return self.box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02) if net_box else None

    # Output

    def flatten(self):
        """Flatten the PCells, keeping only the tap labels and the cell's own pins."""
        self.top.flatten(-1, True)
        pin_layers = [self.index(pin) for pin, _ in tech.METALS.values()] + [self.index("GatPoly.pin"), self.index("NWell.pin")]
        for index in pin_layers:
            self.top.shapes(index).clear()
        # Drop the ntap1 PCell's nBuLay, which no tie needs and which breaks NBL.a and NBL.e in a row cell
        self.top.shapes(self.index("nBuLay")).clear()
        for index in self.layout.layer_indexes():
            texts = [shape for shape in self.top.shapes(index).each() if shape.is_text()]
            for shape in texts:
                if shape.text_string not in ("sub!", "well"):
                    self.top.shapes(index).erase(shape)
        for metal, net, box in self.pins:
            pin_layer, text_layer = tech.METALS[metal]
            self.box(pin_layer, box.x1, box.y1, box.x2, box.y2)
            self.text(text_layer, net, box.cx, box.cy)

    def write(self, path):
        self.layout.write(str(path))
