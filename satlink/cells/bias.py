# CML bias reference with replica, drive 1
from satlink import tech
from satlink.circuit import Circuit, Mos, Rppd, Tap

# Size the replica at 2/13 of the latch's path, its tail 2 of the latch tail's 13 fingers
REPLICA_SHARE = 2 / 13
REPLICA = {"tail": (3.43, 0.3, 2), "clock": (1.845, 0.13, 1), "on": (1.23, 0.13, 1)}
REPLICA_LOAD_L = 18.4
LOAD_W = 0.5
# Divide VDD in ten equal rppd units, REF three units below VDD
DIVIDER_UNITS = 10
DIVIDER_TAP = 3
UNIT_L = 3.62
NTAP_W = 1.0
TAP_L = 0.3


def mos(name, kind, d, g, s, size):
    w, l, ng = size
    return Mos(name, kind, d=d, g=g, s=s, w=w, l=l, ng=ng, b="well" if kind == "pmos" else "sub!")


def divider():
    """The reference divider's units from VDD to VSS, REF after DIVIDER_TAP of them."""
    nodes = ["VDD"] + [f"D{k}" for k in range(1, DIVIDER_UNITS)] + ["VSS"]
    nodes[DIVIDER_TAP] = "REF"
    return [Rppd(f"RD{k + 1}", a=nodes[k], b=nodes[k + 1], w=LOAD_W, l=UNIT_L) for k in range(DIVIDER_UNITS)]


DEVICES = [
    # Copy the latch's path from the load to the tail
    mos("MRT", "nmos", "RL", "VBN", "VSS", REPLICA["tail"]),
    mos("MRC", "nmos", "RT", "VDD", "RL", REPLICA["clock"]),
    mos("MRU1", "nmos", "RN", "VDD", "RT", REPLICA["on"]),
    mos("MRU2", "nmos", "RP", "REF", "RT", REPLICA["on"]),
    Rppd("RR1", a="VDD", b="RN", w=LOAD_W, l=REPLICA_LOAD_L),
    Rppd("RR2", a="VDD", b="RP", w=LOAD_W, l=REPLICA_LOAD_L),

    # Bias the amplifier from two diodes across the supply, not from VBN
    mos("MBP", "pmos", "VBP", "VBP", "VDD", (4.05, 1.0, 3)),
    mos("MBN", "nmos", "VBP", "VBP", "VSS", (1.0, 2.0, 1)),

    # Shift RN and REF down into the PMOS pair's range
    mos("MF1", "nmos", "VDD", "RN", "FN", (1.0, 1.0, 1)),
    mos("MF2", "nmos", "VDD", "REF", "FR", (1.0, 1.0, 1)),
    mos("MS1", "nmos", "FN", "VBP", "VSS", (1.0, 2.0, 1)),
    mos("MS2", "nmos", "FR", "VBP", "VSS", (1.0, 2.0, 1)),

    # Drive VBN from one stage, so that the load on VBN is the dominant pole
    mos("MAT", "pmos", "TA", "VBP", "VDD", (12.0, 1.0, 8)),
    mos("MA1", "pmos", "MA", "FN", "TA", (8.0, 0.5, 5)),
    mos("MA2", "pmos", "VBN", "FR", "TA", (8.0, 0.5, 5)),
    mos("MN1", "nmos", "MA", "MA", "VSS", (2.0, 1.0, 2)),
    mos("MN2", "nmos", "VBN", "MA", "VSS", (2.0, 1.0, 2)),

    # Hold the one-tail crossover well under the amplifier's next poles, in the upper band and in the lower row's rest
    mos("MCC", "nmos", "VSS", "VBN", "VSS", (48.0, 1.0, 30)),
    mos("MCB", "nmos", "VSS", "VBN", "VSS", (46.8, 1.0, 26)),
] + divider()
MOS = {device.name: device for device in DEVICES if isinstance(device, Mos)}

# Order the lower row: the replica and followers, the PMOS amplifier in its NWell island, then the NMOS sinks and mirror
LEFT = ["MRT", "MRC", "MRU1", "MRU2", "MF1", "MF2"]
ISLAND = ["MA1", "MA2", "MAT", "MBP"]
RIGHT = ["MS1", "MS2", "MBN", "MN1", "MN2", "MCB"]
GAP = 0.40
MARGIN = 0.55
# Keep n+ Activ 0.31 um from the island's NWell, which reaches 0.31 um past the PMOS Activ
ISLAND_GAP = 0.80


def length(names):
    return sum(tech.mos_length(MOS[name].w, MOS[name].l, MOS[name].ng) for name in names) + GAP * (len(names) - 1)


# Fit the cell to its upper band: the capacitor, then two rows of loads and divider units
CAPACITOR_L = tech.mos_length(MOS["MCC"].w, MOS["MCC"].l, MOS["MCC"].ng)
RESISTOR_OVERHANG = 0.61
RESISTOR_GAP = 0.50
# Leave the loads room to move right until their heads' risers clear the lower band's
LOAD_SHIFT = 1.5
ROW_L = (LOAD_SHIFT + 1.0 + REPLICA_LOAD_L + 2 * RESISTOR_OVERHANG + RESISTOR_GAP
         + DIVIDER_UNITS // 2 * (UNIT_L + 2 * RESISTOR_OVERHANG + RESISTOR_GAP))
UPPER = round(CAPACITOR_L + 1.0 + ROW_L + 1.5, 6)
LOWER = round(length(LEFT) + length(ISLAND) + length(RIGHT) + 2 * ISLAND_GAP, 6)
SITES = tech.sites(max(UPPER, LOWER))

# Tie the substrate under each NMOS group, rounded down to 0.1 um
PTAP_LEFT = int(round(length(LEFT) * 10, 6)) / 10
PTAP_RIGHT = int(round(length(RIGHT) * 10, 6)) / 10

CIRCUIT = Circuit(
    name="satlink_bias_1",
    ports=["VBN", "REF", "VDD", "VSS"],
    outputs=["VBN", "REF"],
    devices=DEVICES + [
        Tap("T1", "ptap1", net="VSS", w=PTAP_LEFT, l=TAP_L),
        Tap("T2", "ntap1", net="VDD", w=NTAP_W, l=TAP_L),
        Tap("T3", "ptap1", net="VSS", w=PTAP_RIGHT, l=TAP_L),
    ],
)

# Run the nets that cross the cell on Metal3 tracks over both bands, 0.24 um apart as wide Metal3 needs
TRACKS = {"VBN": 3.5, "REF": 4.0, "RN": 4.5, "RP": 5.0, "FN": 5.5, "FR": 6.0, "VBP": 6.5, "MA": 7.0}
TRACK_HALF = 0.13
RISER_HALF = 0.14
# Join shared channels on Metal2 straps, a second one where a device sits under two
STRAP_Y = 1.15
UPPER_STRAP_Y = 1.66
RISER_FOOT = 2.29
# Half a Via1 pad along its length, and the least distance between a riser's axis and a via pad's centre beside it
VIA_PAD = 0.145
RISER_CLEARANCE = 0.55
# Keep the VSS column's vias in the rails and its Metal2 half a Metal2 space inside the cell's top and bottom
RAIL_VIA_Y = 0.21
# Lay the loads and divider units in two rows, the capacitor's Activ between them and the upper VSS rail
LOWER_LOADS = 4.60
UPPER_LOADS = 6.20
CAPACITOR_BOTTOM = 5.00


def draw(canvas):
    # Import the placement here
    from satlink import place

    place.frame(canvas)
    band = place.LowerBand(canvas)

    # Place the lower row in its three groups
    placed, x = {}, MARGIN
    for group, gap in ((LEFT, ISLAND_GAP), (ISLAND, ISLAND_GAP), (RIGHT, 0)):
        for name in group:
            placed[name] = band.mos(MOS[name], x)
            x = placed[name].right + GAP
        x += gap - GAP
    left_tie = band.ptap(CIRCUIT.device("T1"), placed["MRT"].activ.x1)
    right_tie = band.ptap(CIRCUIT.device("T3"), placed["MS1"].activ.x1)

    # Draw the island's NWell up to the band, one pSD over all its PMOS, and its tie under the VDD rail at its middle
    island = [placed[name] for name in ISLAND]
    canvas.box("NWell", island[0].activ.x1 - 0.31, island[0].activ.y1 - 0.31, island[-1].activ.x2 + 0.31, tech.NWELL_BAND[1])
    implants = [mos.placed.extent("pSD") for mos in island]
    canvas.box("pSD", implants[0].x1, min(b.y1 for b in implants), implants[-1].x2, max(b.y2 for b in implants))
    middle = (island[0].activ.x1 + island[-1].activ.x2) / 2
    place.ntap(canvas, CIRCUIT.device("T2"), middle - NTAP_W / 2)

    # Place the capacitor in the upper band, its gate bar below its Activ so that its channel rises to VSS
    capacitor = place.MosPlaced(canvas.device("nmos", {"w": f"{MOS['MCC'].w}u", "l": f"{MOS['MCC'].l}u", "ng": MOS["MCC"].ng},
                                              MARGIN, CAPACITOR_BOTTOM), MOS["MCC"])
    capacitor_bar = canvas.gate_bar(capacitor.placed, capacitor.activ.y1 - 0.3)
    for stripe in capacitor.stripes:
        canvas.box("Metal1", stripe.x1, stripe.y2 - 0.01, stripe.x2, tech.VSS_RAILS[1][0] + 0.01)

    # Record every Metal2 riser, so that the capacitor's gate stub can pass between them
    risers = []

    def rise(x, y1, y2):
        risers.append((x, min(y1, y2), max(y1, y2)))
        return canvas.box("Metal2", x - RISER_HALF, min(y1, y2), x + RISER_HALF, max(y1, y2))

    # Join the two VSS rails on a Metal2 column in the gap before the island, so that the capacitor's and the divider's
    # returns reach the lower rail inside the cell, and the kit's LVS sees one VSS
    column = (placed[LEFT[-1]].activ.x2 + placed[ISLAND[0]].activ.x1) / 2
    for y in (RAIL_VIA_Y, tech.CELL_HEIGHT - RAIL_VIA_Y):
        canvas.via1(column, y)
    rise(column, RAIL_VIA_Y - 0.105, tech.CELL_HEIGHT - RAIL_VIA_Y + 0.105)

    def foot(stripe):
        """A via on a stripe, at RISER_FOOT or as high as a short stripe allows."""
        y = min(RISER_FOOT, stripe.y2 - VIA_PAD)
        canvas.via1(stripe.cx, y, along="y")
        return y

    # Tie NMOS sources to their ties, and lift PMOS sources to VDD on Metal2
    for name, tie in (("MRT", left_tie), ("MS1", right_tie), ("MS2", right_tie), ("MBN", right_tie), ("MN1", right_tie), ("MN2", right_tie)):
        for stripe in placed[name].source:
            band.down_to_tap(stripe, tie)
    for stripe in placed["MCB"].stripes:
        band.down_to_tap(stripe, right_tie)
    bars = {name: band.gate(mos) for name, mos in placed.items()}
    for stripe in placed["MAT"].source + placed["MBP"].source + placed["MF1"].drain + placed["MF2"].drain:
        rise(stripe.cx, foot(stripe), tech.ROW_HEIGHT)
        canvas.via1(stripe.cx, tech.ROW_HEIGHT, along="y")

    # Tie the replica's on gates to VDD
    for name in ("MRC", "MRU1"):
        bar = bars[name]
        canvas.box("Metal1", bar.x1, bar.y2 - 0.01, bar.x2, tech.VDD_RAIL[0] + 0.01)

    # Strap the channels that devices share
    mrt, mrc, mru1, mru2 = (placed[name] for name in ("MRT", "MRC", "MRU1", "MRU2"))
    band.strap(mrt.drain + mrc.source, UPPER_STRAP_Y)
    band.strap(mrc.drain + mru1.source + mru2.source, STRAP_Y)
    ma1, ma2, mat = placed["MA1"], placed["MA2"], placed["MAT"]
    band.strap(ma1.source + ma2.source + mat.drain, STRAP_Y)

    # Join the diodes' gates to their drains: a drain under the bar by a Metal2 stub, a drain past the bar's end by Metal1
    mn1 = placed["MN1"]
    pads = band.drain_pads(mn1, STRAP_Y + 0.15)
    canvas.via1(mn1.drain[0].cx, bars["MN1"].cy)
    rise(mn1.drain[0].cx, pads[0].cy, bars["MN1"].cy)
    for name in ("MBP", "MBN"):
        end = placed[name].drain[-1]
        bar = bars[name]
        canvas.box("Metal1", bar.x1, bar.y1, end.x2, bar.y2)
        canvas.box("Metal1", end.x1, end.y2 - 0.01, end.x2, bar.y1 + 0.01)

    # Gather each net's points on its track
    points = {net: [] for net in TRACKS}

    def drain_to_track(name, net, stripe=None):
        mos = placed[name]
        pads = band.drain_pads(mos, STRAP_Y + 0.15)
        stripe = stripe or mos.drain[0]
        rise(stripe.cx, pads[0].y1, TRACKS[net] + 0.15)
        canvas.via2(stripe.cx, TRACKS[net])
        points[net].append(stripe.cx)

    def gate_to_track(name, net, x=None):
        bar = bars[name]
        x = middle_finger(placed[name]) if x is None else x

        # Widen the bar's Metal1 about the via to the least Metal1 area, and reach a via past the bar's end
        canvas.box("Metal1", min(bar.x1, x - 0.2), bar.y1, max(bar.x2, x + 0.2), bar.y2)
        canvas.via1(x, bar.cy)
        rise(x, bar.cy - 0.105, TRACKS[net] + 0.15)

        # Fill the riser to the pads' width where the two pads stand closer than a Metal2 space, which leaves a notch
        if TRACKS[net] - 0.1 - (bar.cy + 0.105) < 0.21:
            canvas.box("Metal2", x - VIA_PAD, bar.cy, x + VIA_PAD, TRACKS[net])
        canvas.via2(x, TRACKS[net])
        points[net].append(x)

    def source_to_track(name, net):
        mos = placed[name]
        stripe = mos.source[0]
        rise(stripe.cx, foot(stripe) - VIA_PAD, TRACKS[net] + 0.15)
        canvas.via2(stripe.cx, TRACKS[net])
        points[net].append(stripe.cx)

    # Route the replica's outputs, the followers, the amplifier and VBN
    drain_to_track("MRU1", "RN")
    drain_to_track("MRU2", "RP")
    # Take the short-channel gate up over its own source, because its drain's riser passes too near its middle
    gate_to_track("MRU2", "REF", placed["MRU2"].source[0].cx)
    gate_to_track("MF1", "RN")
    gate_to_track("MF2", "REF")
    source_to_track("MF1", "FN")
    source_to_track("MF2", "FR")
    drain_to_track("MS1", "FN")
    drain_to_track("MS2", "FR")
    gate_to_track("MA1", "FN")
    gate_to_track("MA2", "FR")
    gate_to_track("MRT", "VBN")
    drain_to_track("MA2", "VBN")
    drain_to_track("MN2", "VBN")
    gate_to_track("MCB", "VBN")
    drain_to_track("MA1", "MA")
    drain_to_track("MN1", "MA", placed["MN1"].drain[-1])
    gate_to_track("MN2", "MA")
    for name in ("MAT", "MS1", "MS2", "MBN"):
        gate_to_track(name, "VBP")

    # Take the PMOS diode up from its first drain, through its bar
    mbp = placed["MBP"].drain[0]
    canvas.via1(mbp.cx, bars["MBP"].cy)
    rise(mbp.cx, foot(mbp) - VIA_PAD, TRACKS["VBP"] + 0.15)
    canvas.via2(mbp.cx, TRACKS["VBP"])
    points["VBP"].append(mbp.cx)

    def free(x, y1, y2, limit):
        """The first x from x on, in 0.05 um steps, where a riser from y1 to y2 clears every riser drawn."""
        while any(abs(x - rx) < RISER_CLEARANCE and ry1 < y2 + 0.21 and ry2 > y1 - 0.21 for rx, ry1, ry2 in risers):
            x = round(x + 0.05, 6)
            if x > limit:
                raise ValueError(f"no gap between the risers for a riser from {y1} to {y2} um before x = {limit} um")
        return x

    # Place the loads beside the capacitor, their heads' risers clear of the lower band's, the upper head at least 1 um further
    upper = place.UpperBand(canvas)
    first = capacitor.activ.x2 + 1.0 + RESISTOR_OVERHANG
    start = free(first, TRACKS["RN"] - 0.15, LOWER_LOADS + 0.5, first + LOAD_SHIFT)
    second = free(start + 1.0, TRACKS["RP"] - 0.15, UPPER_LOADS + 0.5, first + LOAD_SHIFT + 1.0)
    loads = {"RR1": upper.rppd(CIRCUIT.device("RR1"), start, LOWER_LOADS, "left"),
             "RR2": upper.rppd(CIRCUIT.device("RR2"), second, UPPER_LOADS, "left")}
    for name in ("RR1", "RR2"):
        upper.to_vdd(loads[name], "Metal1" if name == "RR1" else "Metal2")
    units = draw_divider(canvas, upper, loads["RR2"].supply.x2 + RESISTOR_GAP + 2 * RESISTOR_OVERHANG)

    # Reach the loads' heads and the divider's tap from their tracks
    for name, net in (("RR1", "RN"), ("RR2", "RP")):
        head = loads[name].signal
        canvas.via1(head.cx, head.cy, along="y")
        rise(head.cx, min(head.cy, TRACKS[net]) - 0.15, max(head.cy, TRACKS[net]) + 0.15)
        canvas.via2(head.cx, TRACKS[net])
        points[net].append(head.cx)
    tap = units["REF"]
    canvas.via1(tap.cx, tap.cy, along="y")
    canvas.pin("Metal2", "REF", tap.cx - RISER_HALF, min(tap.cy, TRACKS["REF"]) - 0.15, tap.cx + RISER_HALF, max(tap.cy, TRACKS["REF"]) + 0.15)
    canvas.via2(tap.cx, TRACKS["REF"])
    points["REF"].append(tap.cx)

    # Drop the capacitor's gate stub from VBN where it clears every riser
    y1, y2 = TRACKS["VBN"] - 0.15, capacitor_bar.cy + 0.105
    x = free(capacitor_bar.x1 + 0.5, y1, y2, capacitor_bar.x2 - 0.5)
    canvas.via1(x, capacitor_bar.cy)
    rise(x, y1, y2)
    canvas.via2(x, TRACKS["VBN"])
    points["VBN"].append(x)

    # Draw each track from its first point to its last, VBN as the pin
    for net, xs in points.items():
        box = (min(xs) - 0.145, TRACKS[net] - TRACK_HALF, max(xs) + 0.145, TRACKS[net] + TRACK_HALF)
        if net == "VBN":
            canvas.pin("Metal3", "VBN", *box)
        else:
            canvas.box("Metal3", *box)


def middle_finger(mos):
    """The centre of a MOS's middle poly finger, where a gate riser clears the stripes' risers on either side."""
    fingers = sorted({(box.x1, box.y1, box.x2, box.y2): box for box in mos.placed.boxes("GatPoly")}.values(), key=lambda box: box.x1)
    return fingers[len(fingers) // 2].cx


def draw_divider(canvas, upper, x):
    """The divider's units in two rows, the lower row from VDD rightwards and the upper row back, joined head to head.

    The first unit's free head drops to the VDD rail and the last one's rises to the upper VSS rail, both on Metal1.
    Returns the Metal1 joint after each unit by the net it carries.
    """
    units = [device for device in DEVICES if device.name.startswith("RD")]
    half = len(units) // 2
    pitch = UNIT_L + 2 * RESISTOR_OVERHANG + RESISTOR_GAP
    placed = []
    for k, unit in enumerate(units):
        row, column = (LOWER_LOADS, k) if k < half else (UPPER_LOADS, len(units) - 1 - k)
        placed.append(upper.rppd(unit, x + column * pitch, row, "left"))

    # Name each unit's heads by its nets, the rows running opposite ways
    heads = [(unit.signal, unit.supply) if k < half else (unit.supply, unit.signal) for k, unit in enumerate(placed)]

    # Join each unit's far head to the next unit's near head
    joints = {}
    for k in range(len(units) - 1):
        first, second = heads[k][1], heads[k + 1][0]
        joints[units[k].b] = canvas.box("Metal1", min(first.x1, second.x1), min(first.y1, second.y1),
                                        max(first.x2, second.x2), max(first.y2, second.y2))

    # Tie the ends to VDD and VSS
    start, end = heads[0][0], heads[-1][1]
    canvas.box("Metal1", start.x1, tech.VDD_RAIL[1] - 0.01, start.x2, start.y1 + 0.01)
    canvas.box("Metal1", end.x1, end.y2 - 0.01, end.x2, tech.VSS_RAILS[1][0] + 0.01)
    return joints
