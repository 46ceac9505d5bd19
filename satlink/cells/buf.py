# CML buffer, drive 1
from satlink.circuit import Circuit, Mos, Rppd, Tap
from satlink import tech

# Size the devices in um
PAIR_W = 4.02
PAIR_L = 0.13
PAIR_FINGERS = 3
TAIL_W = 24.01
TAIL_L = 0.3
TAIL_FINGERS = 14
LOAD_W = 0.5
LOAD_L = 2.6
NTAP_W = 1.0
TAP_L = 0.3

# Fit the cell to the lower row of pair, tail and pair, 0.40 um apart and 0.55 um off each side
ROW = round(2 * tech.mos_length(PAIR_W, PAIR_L, PAIR_FINGERS) + tech.mos_length(TAIL_W, TAIL_L, TAIL_FINGERS) + 2 * 0.40, 6)
SITES = tech.sites(ROW)

# Round the tie under the row down to 0.1 um to keep its area and perimeter short in the schematic
PTAP_W = int(round(ROW * 10, 6)) / 10

CIRCUIT = Circuit(
    name="satlink_buf_1",
    ports=["A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS"],
    outputs=["Y", "Y_N"],
    devices=[
        Mos("M1", "nmos", d="Y_N", g="A", s="T", w=PAIR_W, l=PAIR_L, ng=PAIR_FINGERS),
        Mos("M2", "nmos", d="Y", g="A_N", s="T", w=PAIR_W, l=PAIR_L, ng=PAIR_FINGERS),
        Mos("M3", "nmos", d="T", g="VBN", s="VSS", w=TAIL_W, l=TAIL_L, ng=TAIL_FINGERS),
        Rppd("R1", a="VDD", b="Y_N", w=LOAD_W, l=LOAD_L),
        Rppd("R2", a="VDD", b="Y", w=LOAD_W, l=LOAD_L),
        Tap("T1", "ptap1", net="VSS", w=PTAP_W, l=TAP_L),
        Tap("T2", "ntap1", net="VDD", w=NTAP_W, l=TAP_L),
    ],
)


def draw(canvas):
    # Import the placement here
    from satlink import place

    place.frame(canvas)
    band = place.LowerBand(canvas)

    # Place pair, tail and ties
    left = band.mos(CIRCUIT.device("M1"), 0.55)
    tail = band.mos(CIRCUIT.device("M3"), left.right + 0.40)
    right = band.mos(CIRCUIT.device("M2"), tail.right + 0.40)
    tie = band.ptap(CIRCUIT.device("T1"), 0.55)
    place.ntap(canvas, CIRCUIT.device("T2"), 2.86)

    # Tie tail sources down
    for stripe in tail.source:
        band.down_to_tap(stripe, tie)

    # Strap the common source
    strap = band.strap(tail.drain + left.source + right.source, 1.15)

    # Take VBN up to Metal3
    vbn = band.gate(tail)
    place.vbn_pin(canvas, vbn)

    # Stop the A and A_N pins 0.25 um short of the tail's Activ to keep them clear of its stripes
    a = band.gate(left)
    a_n = band.gate(right)
    canvas.pin("Metal1", "A", a.x1, a.y1, tail.activ.x1 - 0.25, a.y2)
    canvas.pin("Metal1", "A_N", tail.activ.x2 + 0.25, a_n.y1, a_n.x2, a_n.y2)

    # Take Y from M2's last drain short of its Activ's end, because over the end drain of odd fingers
    # R2's pSD can reach the side keep-out
    inner = [stripe for stripe in right.drain if stripe is not right.stripes[-1]]
    y_drain = (inner or right.drain)[-1]

    # Place the loads
    upper = place.UpperBand(canvas)
    y_load = upper.rppd(CIRCUIT.device("R2"), y_drain.cx, 4.60, "right")
    y_n_load = upper.rppd(CIRCUIT.device("R1"), left.drain[0].cx, 6.20, "left")

    # Wire the loads
    upper.to_vdd(y_load)
    upper.to_vdd(y_n_load, "Metal2")
    band.drain_line(left, y_n_load.signal, "Y_N", left.drain[0], strap)
    band.drain_line(right, y_load.signal, "Y", y_drain, strap)
