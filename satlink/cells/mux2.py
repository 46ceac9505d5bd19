# CML 2:1 multiplexer in the latch's stacked scheme, with a select pre-stage, drive 1
from satlink import tech
from satlink.cells import latch, stacked
from satlink.circuit import Circuit, Mos, Rppd, Tap

# Size every device as the latch's in the same role, so that the bias cell's replica, which copies the latch's path,
# copies the multiplexer's too
PAIR_W, PAIR_L, PAIR_FINGERS = latch.PAIR_W, latch.PAIR_L, latch.PAIR_FINGERS
SELECT_W, SELECT_FINGERS = latch.CLOCK_W, latch.CLOCK_FINGERS
TAIL_W, TAIL_L, TAIL_FINGERS = latch.TAIL_W, latch.TAIL_L, latch.TAIL_FINGERS
PRE_PAIR_W, PRE_PAIR_FINGERS = latch.PRE_PAIR_W, latch.PRE_PAIR_FINGERS
PRE_TAIL_W, PRE_TAIL_FINGERS = latch.PRE_TAIL_W, latch.PRE_TAIL_FINGERS
LOAD_W, LOAD_L, PRE_LOAD_L = latch.LOAD_W, latch.LOAD_L, latch.PRE_LOAD_L
NTAP_W, TAP_L = latch.NTAP_W, latch.TAP_L

DEVICES = [
    # Pass B while SB is high and A while SA is
    Mos("MB1", "nmos", d="Y_N", g="B", s="NB", w=PAIR_W, l=PAIR_L, ng=PAIR_FINGERS),
    Mos("MB2", "nmos", d="Y", g="B_N", s="NB", w=PAIR_W, l=PAIR_L, ng=PAIR_FINGERS),
    Mos("MA1", "nmos", d="Y_N", g="A", s="NA", w=PAIR_W, l=PAIR_L, ng=PAIR_FINGERS),
    Mos("MA2", "nmos", d="Y", g="A_N", s="NA", w=PAIR_W, l=PAIR_L, ng=PAIR_FINGERS),
    Mos("MS1", "nmos", d="NB", g="SB", s="TL", w=SELECT_W, l=PAIR_L, ng=SELECT_FINGERS),
    Mos("MS2", "nmos", d="NA", g="SA", s="TL", w=SELECT_W, l=PAIR_L, ng=SELECT_FINGERS),
    Mos("MT", "nmos", d="TL", g="VBN", s="VSS", w=TAIL_W, l=TAIL_L, ng=TAIL_FINGERS),
    Rppd("R1", a="VDD", b="Y_N", w=LOAD_W, l=LOAD_L),
    Rppd("R2", a="VDD", b="Y", w=LOAD_W, l=LOAD_L),

    # Swing the select pair's gates from VDD by the pre-stage's wider swing, SB high while S is
    Mos("MP1", "nmos", d="SA", g="S", s="TP", w=PRE_PAIR_W, l=PAIR_L, ng=PRE_PAIR_FINGERS),
    Mos("MP2", "nmos", d="SB", g="S_N", s="TP", w=PRE_PAIR_W, l=PAIR_L, ng=PRE_PAIR_FINGERS),
    Mos("MPT", "nmos", d="TP", g="VBN", s="VSS", w=PRE_TAIL_W, l=TAIL_L, ng=PRE_TAIL_FINGERS),
    Rppd("RP1", a="VDD", b="SA", w=LOAD_W, l=PRE_LOAD_L),
    Rppd("RP2", a="VDD", b="SB", w=LOAD_W, l=PRE_LOAD_L),
]
MOS = {device.name: device for device in DEVICES if isinstance(device, Mos)}

# Give each device the latch's role: the B pair tracks, the A pair sits where the latch holds
NAMES = {"MP1": "MP1", "MPT": "MPT", "MP2": "MP2", "MD1": "MB1", "MD2": "MB2", "MC1": "MS1", "MT": "MT", "MC2": "MS2",
         "MH1": "MA1", "MH2": "MA2", "RP1": "RP1", "RP2": "RP2", "R1": "R1", "R2": "R2", "T1": "T1", "T2": "T2"}
NETS = {"CK": "SB", "CK_N": "SA", "Q": "Y", "Q_N": "Y_N"}
PINS = {"MD1": "B", "MD2": "B_N", "MH1": "A", "MH2": "A_N", "MP1": "S", "MP2": "S_N"}

# Fit the cell to the lower row
ORDER = [NAMES[role] for role in stacked.ORDER]
ROW = stacked.row(MOS, NAMES)
SITES = tech.sites(ROW)

# Round the tie under the row down to 0.1 um to keep its area and perimeter short in the schematic
PTAP_W = int(round(ROW * 10, 6)) / 10

CIRCUIT = Circuit(
    name="satlink_mux2_1",
    ports=["A", "A_N", "B", "B_N", "S", "S_N", "Y", "Y_N", "VBN", "VDD", "VSS"],
    outputs=["Y", "Y_N"],
    devices=DEVICES + [
        Tap("T1", "ptap1", net="VSS", w=PTAP_W, l=TAP_L),
        Tap("T2", "ntap1", net="VDD", w=NTAP_W, l=TAP_L),
    ],
)


def draw(canvas):
    stacked.draw(canvas, CIRCUIT, NAMES, NETS, PINS, feedback=False)
