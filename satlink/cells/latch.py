# CML D-latch with a clock pre-stage, drive 1
from satlink import tech
from satlink.cells import stacked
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

# Fit the cell to the lower row, each device in its own role
NAMES = {role: role for role in stacked.ROLES}
ORDER = [NAMES[role] for role in stacked.ORDER]
ROW = stacked.row(MOS, NAMES)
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


def draw(canvas):
    stacked.draw(canvas, CIRCUIT, NAMES, {net: net for net in stacked.NETS},
                 {"MD1": "D", "MD2": "D_N", "MP1": "CLK", "MP2": "CLK_N"}, feedback=True)
