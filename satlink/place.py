# Placement in the bands of a double-height cell
from satlink import tech
from satlink.layout import Box

# Bottom of the NMOS Activ in the lower band, 0.30 um from the tie's pSD (pSD.j)
MOS_BOTTOM = 0.99
# Highest Activ top that leaves the gate bar's Metal1 0.22 um from the VDD rail (M1.e)
GATE_TOP = tech.VDD_RAIL[0] - 0.22 - 0.46
# Tie row just above the lower VSS rail
TIE_BOTTOM = tech.ACTIV_LOW


def frame(canvas):
    canvas.frame()


class MosPlaced:
    """A MOS PCell with its Activ and Metal1 stripes."""

    def __init__(self, placed, device):
        self.placed = placed
        self.device = device
        self.activ = placed.extent("Activ")
        stripes = sorted(placed.boxes("Metal1"), key=lambda box: box.x1)
        self.source = stripes[0::2]
        self.drain = stripes[1::2]

    @property
    def right(self):
        return self.activ.x2


class LowerBand:
    """NMOS row and its tie between the lower VSS rail and the NWell band."""

    def __init__(self, canvas):
        self.canvas = canvas

    def mos(self, device, x):
        if device.w / device.ng + MOS_BOTTOM > GATE_TOP + 1e-9:
            raise ValueError(f"{device.name}: finger of {device.w / device.ng} um does not fit under the NWell band")
        placed = self.canvas.device(device.kind, {"w": f"{device.w}u", "l": f"{device.l}u", "ng": device.ng}, x, MOS_BOTTOM)
        return MosPlaced(placed, device)

    def ptap(self, tap, x):
        placed = self.canvas.device("ptap1", {"w": f"{tap.w}u", "l": f"{tap.l}u"}, x, TIE_BOTTOM)
        implant = placed.extent("pSD")
        activ = placed.extent("Activ")
        metal = placed.extent("Metal1")
        # Merge the tie's implant with the edge band to avoid a pSD gap under 0.31 um
        self.canvas.box("pSD", implant.x1, tech.PSD_EDGE_HALF - 0.01, implant.x2, implant.y1 + 0.01)
        # Join the tie's Metal1 to the VSS rail
        placed.metal = self.canvas.box("Metal1", activ.x1, tech.RAIL_HALF - 0.01, activ.x2, metal.y2)
        return placed

    def down_to_tap(self, stripe, tie):
        self.canvas.box("Metal1", stripe.x1, tie.metal.y2 - 0.01, stripe.x2, stripe.y1 + 0.01)

    def strap(self, stripes, y, height=0.30):
        for stripe in stripes:
            self.canvas.via1(stripe.cx, y, along="y")
        x1 = min(stripe.cx for stripe in stripes) - 0.105
        x2 = max(stripe.cx for stripe in stripes) + 0.105
        return self.canvas.box("Metal2", x1, y - height / 2, x2, y + height / 2)

    def gate(self, mos):
        return self.canvas.gate_bar(mos.placed, mos.activ.y2 + 0.33)

    def drain_line(self, mos, load_head, net, stripe, width=0.28):
        """Join a MOS's drains on Metal2 and take them up to a load's head as the pin."""
        y1 = mos.activ.y2 - 0.30
        for each in mos.drain:
            self.canvas.via1(each.cx, y1, along="y")
        if len(mos.drain) > 1:
            self.canvas.box("Metal2", mos.drain[0].cx - 0.105, y1 - 0.145, mos.drain[-1].cx + 0.105, y1 + 0.145)
        self.canvas.via1(stripe.cx, load_head.cy, along="y")
        self.canvas.pin("Metal2", net, stripe.cx - width / 2, y1 - 0.145, stripe.cx + width / 2, load_head.cy + 0.145)


class UpperBand:
    """Resistor row between the NWell band and the upper VSS rail."""

    def __init__(self, canvas):
        self.canvas = canvas

    def rppd(self, device, signal_x, body_y, signal_side):
        """Place an rppd lying along x, its signal head centred on signal_x."""
        head_offset = 0.28 if signal_side == "right" else -2.93
        placed = self.canvas.device("rppd", {"w": f"{device.w}u", "l": f"{device.l}u", "b": "0"}, signal_x - head_offset, body_y, 1)
        implant = placed.extent("pSD")
        if implant.x1 < tech.SIDE_PSD - 1e-9 or implant.x2 > self.canvas.width - tech.SIDE_PSD + 1e-9:
            raise ValueError(f"{device.name}: its pSD comes within {tech.SIDE_PSD} um of the cell's side")
        heads = sorted(placed.boxes("Metal1"), key=lambda box: box.x1)
        placed.signal, placed.supply = (heads[-1], heads[0]) if signal_side == "right" else (heads[0], heads[-1])
        return placed

    def to_vdd(self, resistor, metal="Metal1"):
        """Join a load's supply head to the VDD rail, on Metal2 where Metal1 would cross another load."""
        head = resistor.supply
        if metal == "Metal1":
            self.canvas.box("Metal1", head.x1, tech.VDD_RAIL[1] - 0.01, head.x2, head.y1 + 0.01)
            return
        top = self.canvas.via1(head.cx, head.cy, along="y")
        bottom = self.canvas.via1(head.cx, tech.ROW_HEIGHT, along="y")
        self.canvas.box("Metal2", bottom.x1, bottom.y1, top.x2, top.y2)


def ntap(canvas, tap, x):
    """Place an ntap1 under the VDD rail, in the NWell band."""
    y = tech.ROW_HEIGHT - tap.l / 2
    return canvas.device("ntap1", {"w": f"{tap.w}u", "l": f"{tap.l}u"}, x, y)


def vbn_pin(canvas, gate, half_width=0.62):
    """Stack Via1 and Via2 on a tail's gate bar and draw VBN on Metal3."""
    x, y = gate.cx, gate.cy
    canvas.via1(x, y)
    canvas.box("Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    canvas.via2(x, y)
    left = max(x - half_width, tech.VBN_SIDE)
    right = min(x + half_width, canvas.width - tech.VBN_SIDE)
    canvas.pin("Metal3", "VBN", left, y - 0.2, right, y + 0.2)
