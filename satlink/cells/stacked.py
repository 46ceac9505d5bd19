# Layout of the stacked cells: a select pre-stage, then an upper pair on each side of a lower pair over one tail
from satlink import tech

# Name the devices by their role in the latch: the pre-stage MP1, MPT, MP2, the left upper pair MD1, MD2, the lower
# pair MC1, MC2 over the tail MT, the right upper pair MH1, MH2, the loads RP1, RP2, R1, R2 and the ties T1, T2
ROLES = ["MP1", "MPT", "MP2", "MD1", "MD2", "MC1", "MT", "MC2", "MH1", "MH2", "RP1", "RP2", "R1", "R2", "T1", "T2"]
# Name the nets by their role in the latch: the pre-stage's outputs CK, CK_N and the cell's outputs Q, Q_N
NETS = ["CK", "CK_N", "Q", "Q_N"]

# Order the lower row from left to right, 0.40 um apart and 0.55 um off each side
ORDER = ["MP1", "MPT", "MP2", "MD1", "MD2", "MC1", "MT", "MC2", "MH1", "MH2"]
GAP = 0.40
MARGIN = 0.55

# Run the long nets on Metal3 tracks above the row, VBN's on the tails' gate bars, 0.24 um apart as wide Metal3 needs
TRACKS = {"CK": 3.535, "CK_N": 4.035, "Q": 4.535, "Q_N": 5.035}
TRACK_HALF = 0.13
RISER_HALF = 0.14
# Join sources on Metal2 straps, the tail's drains above the others
STRAP_Y = 1.15
TAIL_STRAP_Y = 1.66
# Lay the loads in two rows of the upper band
LOWER_LOADS = 4.60
UPPER_LOADS = 6.20


def row(mos, names):
    """Length of the lower row in um, from each device's Activ and the gaps between them."""
    return round(sum(tech.mos_length(mos[names[role]].w, mos[names[role]].l, mos[names[role]].ng) for role in ORDER)
                 + GAP * (len(ORDER) - 1), 6)


def draw(canvas, circuit, names, nets, pins, feedback):
    """Draw a stacked cell from its circuit.

    names maps each role to the cell's device and nets each role net to the cell's net. pins names the Metal1 pin on
    each of the gates MD1, MD2, MP1 and MP2, and on MH1 and MH2 unless feedback, which takes their gates up to the
    output tracks crossed, as the latch's hold pair needs.
    """
    # Import the placement here
    from satlink import place

    def device(role):
        return circuit.device(names[role])

    place.frame(canvas)
    band = place.LowerBand(canvas)

    # Place the row and the ties
    placed, x = {}, MARGIN
    for role in ORDER:
        placed[role] = band.mos(device(role), x)
        x = placed[role].right + GAP
    tie = band.ptap(device("T1"), MARGIN)
    place.ntap(canvas, device("T2"), 2.86)
    mp1, mpt, mp2 = placed["MP1"], placed["MPT"], placed["MP2"]
    md1, md2, mc1, mt, mc2, mh1, mh2 = (placed[role] for role in ("MD1", "MD2", "MC1", "MT", "MC2", "MH1", "MH2"))

    # Tie both tails' sources down
    for tail in (mpt, mt):
        for stripe in tail.source:
            band.down_to_tap(stripe, tie)

    # Strap the common sources, the tail line above the two it lies between
    band.strap(mp1.source + mpt.drain + mp2.source, STRAP_Y)
    band.strap(md1.source + md2.source + mc1.drain, STRAP_Y)
    band.strap(mc2.drain + mh1.source + mh2.source, STRAP_Y)
    band.strap(mc1.source + mt.drain + mc2.source, TAIL_STRAP_Y)

    # Take VBN from both tails' gate bars along one Metal3 pin
    bars = {role: band.gate(mos) for role, mos in placed.items()}
    for role in ("MPT", "MT"):
        canvas.via1(bars[role].cx, bars[role].cy)
        canvas.box("Metal2", bars[role].cx - 0.25, bars[role].cy - 0.15, bars[role].cx + 0.25, bars[role].cy + 0.15)
        canvas.via2(bars[role].cx, bars[role].cy)
    y = bars["MT"].cy
    canvas.pin("Metal3", "VBN", bars["MPT"].cx - 0.3, y - TRACK_HALF, bars["MT"].cx + 0.3, y + TRACK_HALF)

    # Make the gates that the cell's inputs drive its pins
    for role in ("MD1", "MD2", "MP1", "MP2") + (() if feedback else ("MH1", "MH2")):
        bar = bars[role]
        canvas.pin("Metal1", pins[role], bar.x1, bar.y1, bar.x2, bar.y2)

    # Place the loads over the drains that feed them
    upper = place.UpperBand(canvas)
    loads = {
        "RP1": upper.rppd(device("RP1"), mp1.drain[0].cx, UPPER_LOADS, "left"),
        "RP2": upper.rppd(device("RP2"), mp2.drain[-1].cx, LOWER_LOADS, "right"),
        "R1": upper.rppd(device("R1"), md1.drain[0].cx, LOWER_LOADS, "left"),
        "R2": upper.rppd(device("R2"), mh2.drain[-1].cx, LOWER_LOADS, "right"),
    }
    upper.to_vdd(loads["RP1"], "Metal2")
    for role in ("RP2", "R1", "R2"):
        upper.to_vdd(loads[role])

    # Join each device's drains above its strap, and rise from one drain to the net's track and load
    rises = [
        (mp1, mp1.drain[0], "CK_N", loads["RP1"], False),
        (mp2, mp2.drain[-1], "CK", loads["RP2"], False),
        (md1, md1.drain[0], "Q_N", loads["R1"], True),
        (md2, md2.drain[-1], "Q", None, False),
        (mh1, mh1.drain[0], "Q_N", None, False),
        (mh2, mh2.drain[-1], "Q", loads["R2"], True),
    ]
    for mos, stripe, net, load, pin in rises:
        pads = band.drain_pads(mos, STRAP_Y + 0.15)
        top = max(TRACKS[net], load.signal.cy if load else 0) + 0.15
        if load:
            canvas.via1(stripe.cx, load.signal.cy, along="y")
        box = (stripe.cx - RISER_HALF, pads[0].y1, stripe.cx + RISER_HALF, top)
        if pin:
            canvas.pin("Metal2", nets[net], *box)
        else:
            canvas.box("Metal2", *box)
        canvas.via2(stripe.cx, TRACKS[net])

    # Rise from the lower pair's gates, and the hold pair's where it feeds back, to their tracks, away from the drains
    # that rise beside them
    gates = [("MC1", "CK", bars["MC1"].x2 - 0.3), ("MC2", "CK_N", bars["MC2"].x1 + 0.3)]
    if feedback:
        gates += [("MH1", "Q", bars["MH1"].x2 - 0.3), ("MH2", "Q_N", bars["MH2"].x1 + 0.3)]
    for role, net, x in gates:
        bar = bars[role]
        canvas.via1(x, bar.cy)
        canvas.box("Metal2", x - RISER_HALF, bar.cy - 0.105, x + RISER_HALF, TRACKS[net] + 0.15)
        canvas.via2(x, TRACKS[net])

    # Run each track from its first riser to its last
    ends = {net: [] for net in TRACKS}
    for mos, stripe, net, load, pin in rises:
        ends[net].append(stripe.cx)
    for role, net, x in gates:
        ends[net].append(x)
    for net, xs in ends.items():
        canvas.box("Metal3", min(xs) - 0.145, TRACKS[net] - TRACK_HALF, max(xs) + 0.145, TRACKS[net] + TRACK_HALF)
