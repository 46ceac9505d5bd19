# CML D-latch with a clock pre-stage, drive 1
from satlink import tech
from satlink.circuit import Circuit, Mos, Rppd, Tap

# Size the devices in um, at the point that the latch scheme study chose
PAIR_W = 8.0
PAIR_FINGERS = 5
CLOCK_W = 12.005
CLOCK_FINGERS = 7
TAIL_W = 22.295
TAIL_FINGERS = 13
PRE_PAIR_W = 4.02
PRE_PAIR_FINGERS = 3
PRE_TAIL_W = 17.15
PRE_TAIL_FINGERS = 10
PAIR_L = 0.13
TAIL_L = 0.3
LOAD_W = 0.5
LOAD_L = 2.6
PRE_LOAD_L = 5.5
NTAP_W = 1.0
TAP_L = 0.3

# Order the lower row from left to right, 0.40 um apart and 0.55 um off each side
ORDER = ["MP1", "MPT", "MP2", "MD1", "MD2", "MC1", "MT", "MC2", "MH1", "MH2"]
GAP = 0.40
MARGIN = 0.55

DEVICES = [
    # Track D while CK is high, hold through the cross-coupled pair while CK_N is
    Mos("MD1", "nmos", d="Q_N", g="D", s="NT", w=PAIR_W, l=PAIR_L, ng=PAIR_FINGERS),
    Mos("MD2", "nmos", d="Q", g="D_N", s="NT", w=PAIR_W, l=PAIR_L, ng=PAIR_FINGERS),
    Mos("MH1", "nmos", d="Q_N", g="Q", s="NH", w=PAIR_W, l=PAIR_L, ng=PAIR_FINGERS),
    Mos("MH2", "nmos", d="Q", g="Q_N", s="NH", w=PAIR_W, l=PAIR_L, ng=PAIR_FINGERS),
    Mos("MC1", "nmos", d="NT", g="CK", s="TL", w=CLOCK_W, l=PAIR_L, ng=CLOCK_FINGERS),
    Mos("MC2", "nmos", d="NH", g="CK_N", s="TL", w=CLOCK_W, l=PAIR_L, ng=CLOCK_FINGERS),
    Mos("MT", "nmos", d="TL", g="VBN", s="VSS", w=TAIL_W, l=TAIL_L, ng=TAIL_FINGERS),
    Rppd("R1", a="VDD", b="Q_N", w=LOAD_W, l=LOAD_L),
    Rppd("R2", a="VDD", b="Q", w=LOAD_W, l=LOAD_L),

    # Swing the clock pair's gates from VDD by the pre-stage's wider swing
    Mos("MP1", "nmos", d="CK_N", g="CLK", s="TP", w=PRE_PAIR_W, l=PAIR_L, ng=PRE_PAIR_FINGERS),
    Mos("MP2", "nmos", d="CK", g="CLK_N", s="TP", w=PRE_PAIR_W, l=PAIR_L, ng=PRE_PAIR_FINGERS),
    Mos("MPT", "nmos", d="TP", g="VBN", s="VSS", w=PRE_TAIL_W, l=TAIL_L, ng=PRE_TAIL_FINGERS),
    Rppd("RP1", a="VDD", b="CK_N", w=LOAD_W, l=PRE_LOAD_L),
    Rppd("RP2", a="VDD", b="CK", w=LOAD_W, l=PRE_LOAD_L),
]
MOS = {device.name: device for device in DEVICES if isinstance(device, Mos)}

# Fit the cell to the lower row
ROW = round(sum(tech.mos_length(MOS[name].w, MOS[name].l, MOS[name].ng) for name in ORDER) + GAP * (len(ORDER) - 1), 6)
SITES = tech.sites(ROW)

# Round the tie under the row down to 0.1 um to keep its area and perimeter short in the schematic
PTAP_W = int(round(ROW * 10, 6)) / 10

CIRCUIT = Circuit(
    name="satlink_latch_1",
    ports=["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VBN", "VDD", "VSS"],
    outputs=["Q", "Q_N"],
    devices=DEVICES + [
        Tap("T1", "ptap1", net="VSS", w=PTAP_W, l=TAP_L),
        Tap("T2", "ntap1", net="VDD", w=NTAP_W, l=TAP_L),
    ],
)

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


def draw(canvas):
    # Import the placement here
    from satlink import place

    place.frame(canvas)
    band = place.LowerBand(canvas)

    # Place the row and the ties
    placed, x = {}, MARGIN
    for name in ORDER:
        placed[name] = band.mos(MOS[name], x)
        x = placed[name].right + GAP
    tie = band.ptap(CIRCUIT.device("T1"), MARGIN)
    place.ntap(canvas, CIRCUIT.device("T2"), 2.86)
    mp1, mpt, mp2 = placed["MP1"], placed["MPT"], placed["MP2"]
    md1, md2, mc1, mt, mc2, mh1, mh2 = (placed[name] for name in ("MD1", "MD2", "MC1", "MT", "MC2", "MH1", "MH2"))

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
    bars = {name: band.gate(mos) for name, mos in placed.items()}
    for name in ("MPT", "MT"):
        canvas.via1(bars[name].cx, bars[name].cy)
        canvas.box("Metal2", bars[name].cx - 0.25, bars[name].cy - 0.15, bars[name].cx + 0.25, bars[name].cy + 0.15)
        canvas.via2(bars[name].cx, bars[name].cy)
    y = bars["MT"].cy
    canvas.pin("Metal3", "VBN", bars["MPT"].cx - 0.3, y - TRACK_HALF, bars["MT"].cx + 0.3, y + TRACK_HALF)

    # Make the data and clock gates the input pins
    for name, net in (("MD1", "D"), ("MD2", "D_N"), ("MP1", "CLK"), ("MP2", "CLK_N")):
        bar = bars[name]
        canvas.pin("Metal1", net, bar.x1, bar.y1, bar.x2, bar.y2)

    # Place the loads over the drains that feed them
    upper = place.UpperBand(canvas)
    loads = {
        "RP1": upper.rppd(CIRCUIT.device("RP1"), mp1.drain[0].cx, UPPER_LOADS, "left"),
        "RP2": upper.rppd(CIRCUIT.device("RP2"), mp2.drain[-1].cx, LOWER_LOADS, "right"),
        "R1": upper.rppd(CIRCUIT.device("R1"), md1.drain[0].cx, LOWER_LOADS, "left"),
        "R2": upper.rppd(CIRCUIT.device("R2"), mh2.drain[-1].cx, LOWER_LOADS, "right"),
    }
    upper.to_vdd(loads["RP1"], "Metal2")
    for name in ("RP2", "R1", "R2"):
        upper.to_vdd(loads[name])

    # Join each device's drains above its strap, and rise from one drain to the net's track and load
    rises = [
        (mp1, mp1.drain[0], "CK_N", loads["RP1"], None),
        (mp2, mp2.drain[-1], "CK", loads["RP2"], None),
        (md1, md1.drain[0], "Q_N", loads["R1"], "Q_N"),
        (md2, md2.drain[-1], "Q", None, None),
        (mh1, mh1.drain[0], "Q_N", None, None),
        (mh2, mh2.drain[-1], "Q", loads["R2"], "Q"),
    ]
    for mos, stripe, net, load, pin in rises:
        pads = band.drain_pads(mos, STRAP_Y + 0.15)
        top = max(TRACKS[net], load.signal.cy if load else 0) + 0.15
        if load:
            canvas.via1(stripe.cx, load.signal.cy, along="y")
        box = (stripe.cx - RISER_HALF, pads[0].y1, stripe.cx + RISER_HALF, top)
        if pin:
            canvas.pin("Metal2", pin, *box)
        else:
            canvas.box("Metal2", *box)
        canvas.via2(stripe.cx, TRACKS[net])

    # Rise from the clock and hold gates to their tracks, away from the drains that rise beside them
    gates = [("MC1", "CK", bars["MC1"].x2 - 0.3), ("MC2", "CK_N", bars["MC2"].x1 + 0.3),
             ("MH1", "Q", bars["MH1"].x2 - 0.3), ("MH2", "Q_N", bars["MH2"].x1 + 0.3)]
    for name, net, x in gates:
        bar = bars[name]
        canvas.via1(x, bar.cy)
        canvas.box("Metal2", x - RISER_HALF, bar.cy - 0.105, x + RISER_HALF, TRACKS[net] + 0.15)
        canvas.via2(x, TRACKS[net])

    # Run each track from its first riser to its last
    ends = {net: [] for net in TRACKS}
    for mos, stripe, net, load, pin in rises:
        ends[net].append(stripe.cx)
    for name, net, x in gates:
        ends[net].append(x)
    for net, xs in ends.items():
        canvas.box("Metal3", min(xs) - 0.145, TRACKS[net] - TRACK_HALF, max(xs) + 0.145, TRACKS[net] + TRACK_HALF)
