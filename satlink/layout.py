# Layout helpers for KLayout
import pya

from satlink import tech

LIBRARY = "SG13_dev"

# Size and space the cuts
CUTS = {
    "Cont": (tech.RULES["Cnt_a"], tech.RULES["Cnt_b"]),
    "Via1": (tech.RULES["V1_a"], tech.RULES["V1_b"]),
    "Via2": (0.19, 0.22),
    "Via3": (0.19, 0.22),
    "Via4": (0.19, 0.22),
}

# Enclose vias at their sides
VIA_SIDE = {"Via1": 0.01, "Via2": 0.005, "Via3": 0.005, "Via4": 0.005}
# Use Via1's metal endcap for Via2 too, because the kit gives both 0.05 um
VIA_ENDCAP = tech.RULES["V1_c1"]

# Fit gate bars to contacts
GATE_BAR = round(tech.RULES["Cnt_a"] + 2 * tech.RULES["Cnt_d"], 6)
# Inset the bar's Metal1 so that it keeps just its endcap over the contacts
GATE_METAL_INSET = round(tech.RULES["Cnt_d"] - tech.RULES["M1_c1"], 6)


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


class Shapes:
    """The boxes of a cell on each named layer, in um after a transformation."""

    def __init__(self, layout, cell, trans):
        self.name = cell.name
        self.shapes = {}
        for layer, (number, datatype) in tech.LAYERS.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                continue

            # Collect boxes of every level
            found = []
            shapes = cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if not shape.is_text():
                    found.append(Box.of(shape.bbox().transformed(shapes.trans()).transformed(trans)))
                shapes.next()
            if found:
                self.shapes[layer] = found

    def boxes(self, layer):
        return sorted(self.shapes.get(layer, []), key=lambda box: (box.x1, box.y1))

    def extent(self, layer):
        boxes = self.shapes.get(layer, [])
        if not boxes:
            raise ValueError(f"no {layer} in {self.name}")
        return Box(min(b.x1 for b in boxes), min(b.y1 for b in boxes), max(b.x2 for b in boxes), max(b.y2 for b in boxes))


class Placed(Shapes):
    """A PCell instance with its shapes in the top cell's um."""

    def __init__(self, layout, instance):
        super().__init__(layout, instance.cell, instance.trans)
        self.instance = instance


class Canvas:
    """One cell under construction, on the Satlink site, or a block of its own height."""

    def __init__(self, name, sites, height=tech.CELL_HEIGHT):
        self.layout = pya.Layout()
        self.layout.dbu = tech.DBU_UM
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name
        self.sites = sites
        self.width = round(sites * tech.SITE_WIDTH, 6)
        self.height = height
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
        """Draw a pin's metal, to which flatten() adds the pin shape and label."""
        self.pins.append((metal, net, self.box(metal, x1, y1, x2, y2)))

    def variant(self, pcell, params):
        """Create a variant of a kit PCell without placing it."""
        variant = self.layout.create_cell(pcell, LIBRARY, {key: str(value) for key, value in params.items()})
        if variant is None:
            raise RuntimeError(f"the kit's library {LIBRARY} has no PCell {pcell}")
        return variant

    def outline(self, variant, rotation=0):
        """The shapes of a variant about its own origin, turned as it will be placed."""
        return Shapes(self.layout, variant, pya.Trans(rotation, False, 0, 0))

    def insert(self, variant, x, y, rotation=0):
        """Place a variant with its origin at x, y (um)."""
        trans = pya.Trans(rotation, False, um(x), um(y))
        instance = self.top.insert(pya.CellInstArray(variant.cell_index(), trans))
        return Placed(self.layout, instance)

    def device(self, pcell, params, x, y, rotation=0):
        """Place a kit PCell with its origin at x, y (um)."""
        return self.insert(self.variant(pcell, params), x, y, rotation)

    def frame(self, vdd_half=tech.RAIL_HALF):
        """Draw the boundary, rails, edge implant and NWell band."""
        w, h = self.width, self.height
        self.box("prBoundary", 0, 0, w, h)

        # Draw the rails as pins
        for y1, y2 in tech.VSS_RAILS:
            self.pin("Metal1", "VSS", 0, y1, w, y2)
        self.pin("Metal1", "VDD", 0, tech.ROW_HEIGHT - vdd_half, w, tech.ROW_HEIGHT + vdd_half)

        # Cover VSS bands with pSD
        over = tech.PSD_EDGE_OVERHANG
        half = tech.PSD_EDGE_HALF
        self.box("pSD", -over, -half, w + over, half)
        self.box("pSD", -over, h - half, w + over, h + half)

        # Draw the NWell band
        self.box("NWell", 0, tech.NWELL_BAND[0], w, tech.NWELL_BAND[1])

    def contact_row(self, layer, x1, y1, x2, y2, along="x"):
        """Fill a box with a centred row of contacts or vias, along x or y."""
        size, space = CUTS[layer]

        # Swap axes for a column
        if along == "y":
            x1, y1, x2, y2 = y1, x1, y2, x2

        # Fit cuts into the box
        count = max(1, int((x2 - x1 + space) // (size + space)))
        span = count * size + (count - 1) * space
        start = tech.snap((x1 + x2 - span) / 2)
        middle = (y1 + y2) / 2

        # Draw each cut
        for n in range(count):
            low = start + n * (size + space)
            cut = (low, middle - size / 2, low + size, middle + size / 2)
            if along == "y":
                cut = (cut[1], cut[0], cut[3], cut[2])
            self.box(layer, *cut)

    def via1(self, x, y, along="x", cuts=1):
        """Via1 centred at x, y with Metal1 and Metal2 pads."""
        return self._via("Via1", "Metal1", "Metal2", x, y, along, cuts)

    def via2(self, x, y, along="x", cuts=1):
        """Via2 centred at x, y with Metal2 and Metal3 pads."""
        return self._via("Via2", "Metal2", "Metal3", x, y, along, cuts)

    def _via(self, cut, lower, upper, x, y, along, cuts):
        size, space = CUTS[cut]
        span = cuts * size + (cuts - 1) * space

        # Draw the cuts
        for n in range(cuts):
            offset = -span / 2 + size / 2 + n * (size + space)
            cx, cy = (x + offset, y) if along == "x" else (x, y + offset)
            self.box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

        # Cap both metals lengthwise
        along_half = span / 2 + VIA_ENDCAP
        across_half = size / 2 + VIA_SIDE[cut]
        pad = (along_half, across_half) if along == "x" else (across_half, along_half)
        self.box(lower, x - pad[0], y - pad[1], x + pad[0], y + pad[1])
        self.box(upper, x - pad[0], y - pad[1], x + pad[0], y + pad[1])
        return Box(x - pad[0], y - pad[1], x + pad[0], y + pad[1])

    def gate_bar(self, placed, y, net_box=True):
        """Join the poly fingers of a MOS above or below its Activ and contact them."""
        fingers = placed.boxes("GatPoly")
        activ = placed.extent("Activ")
        x1 = min(f.x1 for f in fingers)
        x2 = max(f.x2 for f in fingers)

        # Keep the bar off Activ
        above = y > activ.cy
        if above:
            y1 = max(y - GATE_BAR / 2, activ.y2 + tech.RULES["Gat_c"])
        else:
            y1 = min(y - GATE_BAR / 2, activ.y1 - tech.RULES["Gat_c"] - GATE_BAR)
        y2 = y1 + GATE_BAR

        # Widen narrow bars
        if x2 - x1 < GATE_BAR:
            x1, x2 = (x1 + x2) / 2 - GATE_BAR / 2, (x1 + x2) / 2 + GATE_BAR / 2
        self.box("GatPoly", x1, y1, x2, y2)

        # Extend fingers to the bar
        for f in fingers:
            if above:
                self.box("GatPoly", f.x1, f.y2 - 0.01, f.x2, y1 + 0.01)
            else:
                self.box("GatPoly", f.x1, y2 - 0.01, f.x2, f.y1 + 0.01)

        # Contact the bar
        enclosure = tech.RULES["Cnt_d"]
        self.contact_row("Cont", x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)
        if not net_box:
            return None
        inset = GATE_METAL_INSET
        return self.box("Metal1", x1 + inset, y1 + inset, x2 - inset, y2 - inset)

    def flatten(self):
        """Flatten the PCells, keeping only the tap labels and the cell's own pins."""
        self.top.flatten(-1, True)

        # Clear the PCells' pin shapes
        pin_layers = [self.index(pin) for pin, _ in tech.METALS.values()] + [self.index("GatPoly.pin"), self.index("NWell.pin")]
        for index in pin_layers:
            self.top.shapes(index).clear()

        # Drop the ntap1 PCell's nBuLay, which no tie needs and which breaks NBL.a and NBL.e in a row cell
        self.top.shapes(self.index("nBuLay")).clear()

        # Keep only the tap labels
        for index in self.layout.layer_indexes():
            texts = [shape for shape in self.top.shapes(index).each() if shape.is_text()]
            for shape in texts:
                if shape.text_string not in ("sub!", "well"):
                    self.top.shapes(index).erase(shape)

        # Add the cell's pins
        for metal, net, box in self.pins:
            pin_layer, text_layer = tech.METALS[metal]
            self.box(pin_layer, box.x1, box.y1, box.x2, box.y2)
            self.text(text_layer, net, box.cx, box.cy)

    def write(self, path):
        self.layout.write(str(path))
