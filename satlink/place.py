# Band placement
from satlink import tech
from satlink.layout import CUTS, GATE_BAR, GATE_METAL_INSET, VIA_ENDCAP

# Keep the NMOS Activ 0.30 um above the tie's pSD, the least pSD space to an NFET gate
MOS_BOTTOM = 0.99
# Centre gate bars above Activ
GATE_RISE = round(tech.RULES["Gat_c"] + GATE_BAR / 2, 6)
# Keep the gate bar's Metal1 0.22 um off the VDD rail, because the rail counts as wide Metal1
WIDE_METAL1_SPACE = 0.22
GATE_TOP = round(tech.VDD_RAIL[0] - WIDE_METAL1_SPACE - (GATE_RISE + GATE_BAR / 2 - GATE_METAL_INSET), 6)
# Start ties at the lowest Activ
TIE_BOTTOM = tech.ACTIV_LOW
# Lay resistors along x
LYING = 1


def frame(canvas):
    canvas.frame()


class MosPlaced:
    """A MOS PCell with its Activ and Metal1 stripes."""

    def __init__(self, placed, device):
        self.placed = placed
        self.device = device
        self.activ = placed.extent("Activ")

        # Split sources and drains, once each, because the kit's PMOS PCell draws some stripes twice
        unique = {(box.x1, box.y1, box.x2, box.y2): box for box in placed.boxes("Metal1")}
        self.stripes = sorted(unique.values(), key=lambda box: box.x1)
        self.source = self.stripes[0::2]
        self.drain = self.stripes[1::2]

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

        # Refuse fingers off the grid, because the kit's PCell snaps them and the layout then differs from the schematic
        steps = device.w / device.ng / tech.GRID_UM
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"{device.name}: finger of {device.w / device.ng:.6g} um is off the {tech.GRID_UM} um grid")
        placed = MosPlaced(self.canvas.device(device.kind, {"w": f"{device.w}u", "l": f"{device.l}u", "ng": device.ng}, x, MOS_BOTTOM), device)

        # Check the length that the cell's width was derived from
        length = tech.mos_length(device.w, device.l, device.ng)
        if abs(placed.activ.x2 - placed.activ.x1 - length) > 1e-6:
            raise ValueError(f"{device.name}: the kit drew {placed.activ.x2 - placed.activ.x1:.3f} um of Activ, not the {length} um that tech.mos_length gives")

        # Keep Activ off the sides
        if placed.activ.x1 < tech.SIDE_NACTIV - 1e-9 or placed.activ.x2 > self.canvas.width - tech.SIDE_NACTIV + 1e-9:
            raise ValueError(f"{device.name}: its Activ comes within {tech.SIDE_NACTIV} um of the cell's side; the cell's {self.canvas.sites} sites are too few")
        return placed

    def ptap(self, tap, x):
        placed = self.canvas.device("ptap1", {"w": f"{tap.w}u", "l": f"{tap.l}u"}, x, TIE_BOTTOM)
        implant = placed.extent("pSD")
        activ = placed.extent("Activ")
        metal = placed.extent("Metal1")

        # Merge the tie's implant with the edge band to avoid a pSD gap under 0.31 um
        self.canvas.box("pSD", implant.x1, tech.PSD_EDGE_HALF - 0.01, implant.x2, implant.y1 + 0.01)

        # Join the tie to VSS
        placed.metal = self.canvas.box("Metal1", activ.x1, tech.RAIL_HALF - 0.01, activ.x2, metal.y2)
        return placed

    def down_to_tap(self, stripe, tie):
        self.canvas.box("Metal1", stripe.x1, tie.metal.y2 - 0.01, stripe.x2, stripe.y1 + 0.01)

    def strap(self, stripes, y, height=0.30):
        """Join stripes on a Metal2 strap through a via each."""
        pads = [self.canvas.via1(stripe.cx, y, along="y") for stripe in stripes]
        x1 = min(pad.x1 for pad in pads)
        x2 = max(pad.x2 for pad in pads)
        return self.canvas.box("Metal2", x1, y - height / 2, x2, y + height / 2)

    def gate(self, mos):
        return self.canvas.gate_bar(mos.placed, mos.activ.y2 + GATE_RISE)

    def drain_pads(self, mos, strap_top):
        """Join a MOS's drains on Metal2 a space above a strap's top edge, through a via each."""
        # Raise the drain line on short fingers to keep it a Metal2 space above the strap
        pad = CUTS["Via1"][0] / 2 + VIA_ENDCAP
        y = max(mos.activ.y2 - 0.30, strap_top + tech.RULES["Mx_b"] + pad)

        # Keep the pads' Metal1 a space under the gate bar's
        highest = mos.activ.y2 + tech.RULES["Gat_c"] + GATE_METAL_INSET - tech.RULES["M1_b"] - pad
        if y > highest + 1e-9:
            raise ValueError(f"{mos.device.name}: fingers of {mos.device.w / mos.device.ng} um are too short for a drain line above the strap")

        # Drop a via per drain
        pads = [self.canvas.via1(each.cx, y, along="y") for each in mos.drain]

        # Join the drains' pads
        if len(pads) > 1:
            self.canvas.box("Metal2", pads[0].x1, pads[0].y1, pads[-1].x2, pads[-1].y2)
        return pads

    def drain_line(self, mos, load_head, net, stripe, strap, width=0.28):
        """Join a MOS's drains on Metal2 above a strap and take them up to a load's head as the pin."""
        pads = self.drain_pads(mos, strap.y2)

        # Reach the load's head
        head = self.canvas.via1(stripe.cx, load_head.cy, along="y")
        self.canvas.pin("Metal2", net, stripe.cx - width / 2, pads[0].y1, stripe.cx + width / 2, head.y2)


class UpperBand:
    """Resistor row between the NWell band and the upper VSS rail."""

    def __init__(self, canvas):
        self.canvas = canvas

    def rppd(self, device, signal_x, body_y, signal_side):
        """Place an rppd lying along x, its signal head centred on signal_x."""
        variant = self.canvas.variant("rppd", {"w": f"{device.w}u", "l": f"{device.l}u", "b": "0"})

        # Find the heads in the variant's own turned frame before placing it, because how far
        # the far head lies from the origin depends on the load's length
        heads = sorted(self.canvas.outline(variant, LYING).boxes("Metal1"), key=lambda box: box.x1)
        head = heads[-1] if signal_side == "right" else heads[0]

        # Centre the signal head
        placed = self.canvas.insert(variant, signal_x - head.cx, body_y, LYING)

        # Keep pSD off the sides
        implant = placed.extent("pSD")
        if implant.x1 < tech.SIDE_PSD - 1e-9 or implant.x2 > self.canvas.width - tech.SIDE_PSD + 1e-9:
            raise ValueError(f"{device.name}: its pSD comes within {tech.SIDE_PSD} um of the cell's side")

        # Name the placed heads
        heads = sorted(placed.boxes("Metal1"), key=lambda box: box.x1)
        placed.signal, placed.supply = (heads[-1], heads[0]) if signal_side == "right" else (heads[0], heads[-1])
        return placed

    def to_vdd(self, resistor, metal="Metal1"):
        """Join a load's supply head to the VDD rail, on Metal2 where Metal1 would cross another load."""
        head = resistor.supply
        if metal == "Metal1":
            self.canvas.box("Metal1", head.x1, tech.VDD_RAIL[1] - 0.01, head.x2, head.y1 + 0.01)
            return

        # Reach VDD on Metal2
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

    # Widen the Metal2 between the vias to the least Metal2 area
    canvas.box("Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    canvas.via2(x, y)

    # Keep VBN off the sides
    left = max(x - half_width, tech.VBN_SIDE)
    right = min(x + half_width, canvas.width - tech.VBN_SIDE)
    canvas.pin("Metal3", "VBN", left, y - 0.2, right, y + 0.2)
