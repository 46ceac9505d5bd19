# CML line termination, 50 ohm from each side to VDD
import math

from satlink import tech
from satlink.circuit import Circuit, Rppd, Tap

# Draw a block of its own size, not a row cell
ROW = False

# Size each resistor for the architecture's 300 mV drop at 50 ohm, which draws 6 mA through it
DROP_V = 0.3
OHMS = 50.0
CURRENT_MA = 1000 * DROP_V / OHMS
LOAD_W = 10.0
# Take the length that gives 50 ohm at tt from the kit's 260 ohm/sq and 35 ohm um at each head, on the 5 nm grid
LOAD_L = 1.655
TIE_W = 0.3

# Carry 6 mA on each pin's narrow side at 1 mA/um, and both sides' 12 mA on VDD's
PIN_SIDE = 6.0
VDD_SIDE = 12.0
# Keep every shape 0.5 um inside the outline, and each Metal5 pin 0.5 um past its heads' vias
EDGE = 0.5
OVERLAP = 0.5
# Stack Via1 to Via4 on each head, each cut rated at the tech LEF's 0.4 mA
STACK = [("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4"), ("Via4", "Metal4", "Metal5")]
PAD_HALF = 0.2
# Keep the tie's implant 0.6 um from the resistors' and widen its Metal1 to a rail
TIE_GAP = 0.6
RAIL_HALF = tech.RAIL_HALF

# Centre of each head in the rppd PCell, below and above its body, and the centres' distance
HEAD_BELOW = -0.28
HEAD_ABOVE = LOAD_L + 0.28
HEAD_PITCH = HEAD_ABOVE - HEAD_BELOW

# Stack the pins P, VDD and N from the bottom, a head's vias 0.5 um inside each pin's edge
PIN_GAP = round(HEAD_PITCH - 2 * OVERLAP, 6)
HEIGHT = round(2 * EDGE + 2 * PIN_SIDE + VDD_SIDE + 2 * PIN_GAP, 6)
SITES = math.ceil(round((VDD_SIDE + 2 * EDGE) / tech.SITE_WIDTH, 6))
WIDTH = round(SITES * tech.SITE_WIDTH, 6)

# Tie the substrate along the left side, its length rounded down to 0.1 um
TIE_L = int(round((HEIGHT - 2 * EDGE) * 10, 6)) / 10

CIRCUIT = Circuit(
    name="satlink_term_1",
    ports=["P", "N", "VDD", "VSS"],
    inouts=["P", "N"],
    devices=[
        Rppd("R1", a="VDD", b="P", w=LOAD_W, l=LOAD_L),
        Rppd("R2", a="VDD", b="N", w=LOAD_W, l=LOAD_L),
        Tap("T1", "ptap1", net="VSS", w=TIE_W, l=TIE_L),
    ],
)


def pins():
    """Each Metal5 pin's box (x1, y1, x2, y2) in um, P at the bottom, VDD in the middle and N at the top."""
    x1, x2 = round((WIDTH - VDD_SIDE) / 2, 6), round((WIDTH + VDD_SIDE) / 2, 6)
    p_top = EDGE + PIN_SIDE
    vdd_bottom = round(p_top + PIN_GAP, 6)
    n_bottom = round(vdd_bottom + VDD_SIDE + PIN_GAP, 6)
    return {"P": (x1, EDGE, x2, p_top), "VDD": (x1, vdd_bottom, x2, vdd_bottom + VDD_SIDE),
            "N": (x1, n_bottom, x2, n_bottom + PIN_SIDE)}


def heads():
    """The centre y of each resistor's heads by net, R1's from P up to VDD and R2's from VDD up to N."""
    boxes = pins()
    p, vdd = round(boxes["P"][3] - OVERLAP, 6), round(boxes["VDD"][3] - OVERLAP, 6)
    return {"R1": {"P": p, "VDD": round(p + HEAD_PITCH, 6)}, "R2": {"VDD": vdd, "N": round(vdd + HEAD_PITCH, 6)}}


def resistor_x():
    """Left edge of both resistors' bodies, centred under the pins."""
    return round((WIDTH - LOAD_W) / 2, 6)


def tie_x():
    """Left edge of the tie's Activ, its Metal1 pin EDGE from the cell's side."""
    return round(EDGE + RAIL_HALF - TIE_W / 2, 6)


def stack(canvas, head):
    """Stack Via1 to Via4 on a head's Metal1, each level a row along the head; returns the cuts of each level."""
    counts = {}
    for cut, lower, upper in STACK:
        # Draw the upper pad over the head's length
        canvas.box(upper, head.x1, head.cy - PAD_HALF, head.x2, head.cy + PAD_HALF)

        # Fill the row, its end cuts an endcap inside the head
        before = len(canvas.top.shapes(canvas.index(cut)))
        endcap = 0.05
        canvas.contact_row(cut, head.x1 + endcap, head.cy - 0.095, head.x2 - endcap, head.cy + 0.095)
        counts[cut] = len(canvas.top.shapes(canvas.index(cut))) - before
    return counts


def draw(canvas):
    canvas.box("prBoundary", 0, 0, canvas.width, canvas.height)

    # Tie the substrate along the left side, its Metal1 widened to a rail as the VSS pin
    tie = canvas.device("ptap1", {"w": f"{TIE_W}u", "l": f"{TIE_L}u"}, tie_x(), round((canvas.height - TIE_L) / 2, 6))
    activ = tie.extent("Activ")
    canvas.pin("Metal1", "VSS", activ.cx - RAIL_HALF, activ.y1, activ.cx + RAIL_HALF, activ.y2)

    # Place the resistors, their heads at the pins' edges
    centres = heads()
    placed = {}
    for name, low in (("R1", centres["R1"]["P"]), ("R2", centres["R2"]["VDD"])):
        device = CIRCUIT.device(name)
        variant = canvas.variant("rppd", {"w": f"{device.w}u", "l": f"{device.l}u", "b": "0"})
        placed[name] = canvas.insert(variant, resistor_x(), round(low - HEAD_BELOW, 6))

    # Check that the kit drew each resistor's heads where the pins expect them, and its implant clear of the tie's
    for name, resistor in placed.items():
        found = sorted(resistor.boxes("Metal1"), key=lambda box: box.y1)
        expected = sorted(centres[name].values())
        if len(found) != 2 or any(abs(box.cy - y) > 1e-6 for box, y in zip(found, expected)):
            raise ValueError(f"{name}: the kit drew heads at {[round(box.cy, 3) for box in found]}, not at {expected}")
        gap = resistor.extent("pSD").x1 - tie.extent("pSD").x2
        if gap < TIE_GAP - 1e-6:
            raise ValueError(f"{name}: its pSD lies {gap:.3f} um from the tie's, under {TIE_GAP} um")

    # Stack vias on every head
    for resistor in placed.values():
        for head in resistor.boxes("Metal1"):
            stack(canvas, head)

    # Draw the Metal5 pins over the heads
    for net, box in pins().items():
        canvas.pin("Metal5", net, *box)
