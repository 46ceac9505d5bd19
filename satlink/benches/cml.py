# Bench decks of two-level CML cells
import os
import sys
from pathlib import Path

from satlink import SatlinkError, cells, corners
from satlink.benches import measure
from satlink.char import ngspice
from satlink.writers import liberty

WIRING_FF = 5
FMAX_GRID_GHZ = [float(f) for f in range(2, 21)]
FMAX_LIMIT_MV = 200
SETTLE_NS = 0.5
WINDOW_NS = 1.0
STEP_PS = 0.5
EDGE_PS = 10


def levels(vdd):
    """Low and high CML input levels, with the high level at VDD and a swing of 0.28 VDD."""
    return round(0.72 * vdd, 6), vdd


class Deck:
    """A deck of like cells in chains, each input pair driven by one like cell."""

    def __init__(self, title, cell, header, netlist, vdd):
        self.cell = cell
        self.circuit = cells.circuit(cell)
        self.vdd = vdd
        self.lines = [f"* {title}", f".include {header}", f".include {netlist}",
                      f"vdd VDD 0 {vdd}", "vss VSS 0 0"] + corners.FIXTURE

    def instance(self, name, pins, vss="VSS"):
        nets = {"VBN": "VBN", "VDD": "VDD", "VSS": vss, **pins}
        self.lines.append(f"x{name} {' '.join(nets[port] for port in self.circuit.ports)} {self.cell}")

    def wiring(self, *nets):
        for net in nets:
            self.lines.append(f"cw_{net} {net} 0 {WIRING_FF}f")

    def chain(self, tag, source, vss="VSS"):
        """Chain a source pair, a driver, the device under test and a load, and return the DUT's input and output nets."""
        a, a_n = f"a_{tag}", f"an_{tag}"
        self.lines.append(f"va_{tag} {a} 0 {source[0]}")
        self.lines.append(f"van_{tag} {a_n} 0 {source[1]}")
        b, b_n, y, y_n = f"b_{tag}", f"bn_{tag}", f"y_{tag}", f"yn_{tag}"
        self.instance(f"drv_{tag}", {"A": a, "A_N": a_n, "Y": b, "Y_N": b_n})
        self.instance(f"dut_{tag}", {"A": b, "A_N": b_n, "Y": y, "Y_N": y_n}, vss)
        self.instance(f"load_{tag}", {"A": y, "A_N": y_n, "Y": f"z_{tag}", "Y_N": f"zn_{tag}"})
        self.wiring(b, b_n, y, y_n)
        return (b, b_n), (y, y_n)

    def text(self, control):
        return "\n".join(self.lines + [".control", "set num_threads=1"] + control + [".endc", ".end", ""])


def square(low, high, frequency_ghz, start_ps=0):
    period = 1000 / frequency_ghz
    width = period / 2 - EDGE_PS
    return (f"pulse({low} {high} {start_ps}p {EDGE_PS}p {EDGE_PS}p {width:.3f}p {period:.3f}p)",
            f"pulse({high} {low} {start_ps}p {EDGE_PS}p {EDGE_PS}p {width:.3f}p {period:.3f}p)")


def dc_deck(cell, header, netlist, vdd):
    low, high = levels(vdd)
    deck = Deck(f"DC swing and tail current of {cell}", cell, header, netlist, vdd)
    prints = []
    for state, (a, a_n) in (("1", (high, low)), ("0", (low, high))):
        deck.lines.append(f"vmeas_{state} vssdut_{state} 0 0")
        (b, b_n), (y, y_n) = deck.chain(state, (a, a_n), f"vssdut_{state}")
        prints += [f"let b_{state}_v = v({b})", f"let bn_{state}_v = v({b_n})",
                   f"let y_{state}_v = v({y})", f"let yn_{state}_v = v({y_n})", f"let tail_{state}_a = i(vmeas_{state})",
                   f"print b_{state}_v bn_{state}_v y_{state}_v yn_{state}_v tail_{state}_a"]
    return deck.text(["op"] + prints)


def tran_deck(cell, header, netlist, vdd):
    low, high = levels(vdd)
    deck = Deck(f"delay and toggle rate of {cell}", cell, header, netlist, vdd)
    (b, b_n), (y, y_n) = deck.chain("d", (f"pulse({low} {high} 100p 20p 20p 480p 1000p)", f"pulse({high} {low} 100p 20p 20p 480p 1000p)"))
    control = [f"tran {STEP_PS}p {SETTLE_NS + WINDOW_NS}n 0 {STEP_PS}p",
               f"let din = v({b}) - v({b_n})", f"let dout = v({y}) - v({y_n})",
               "meas tran in_rise when din=0 rise=1", "meas tran out_rise when dout=0 rise=1",
               "meas tran in_fall when din=0 fall=1", "meas tran out_fall when dout=0 fall=1"]
    for n, frequency in enumerate(FMAX_GRID_GHZ):
        _, (fy, fy_n) = deck.chain(f"f{n}", square(low, high, frequency))
        for net, name in ((fy, f"f{n}y"), (fy_n, f"f{n}yn")):
            control += [f"meas tran {name}_hi max v({net}) from={SETTLE_NS}n to={SETTLE_NS + WINDOW_NS}n",
                        f"meas tran {name}_lo min v({net}) from={SETTLE_NS}n to={SETTLE_NS + WINDOW_NS}n",
                        f"let {name}_pp = {name}_hi - {name}_lo", f"print {name}_pp"]
    return deck.text(control)


def operating_point(cell, dc_output, vdd):
    """Fail unless the device under test's inputs and outputs sit in CML states that follow the drive."""
    sense = {"A": True, "!A": False}
    function = liberty.FUNCTIONS[cell]["Y"]
    if function not in sense:
        raise measure.MeasureError(f"{cell}: the DC bench drives cells whose Y is A or !A, not {function}")
    names = [f"{net}_{state}_v" for state in ("1", "0") for net in ("b", "bn", "y", "yn")]
    dc = ngspice.values(dc_output, names)

    # Expect the driver's outputs to follow A, and the output to follow the function
    for state, driven in (("1", True), ("0", False)):
        inputs = driven == sense[function]
        measure.cml_state(f"state {state}, inputs A/A_N", dc[f"b_{state}_v"], dc[f"bn_{state}_v"], vdd, inputs)
        measure.cml_state(f"state {state}, outputs Y/Y_N", dc[f"y_{state}_v"], dc[f"yn_{state}_v"], vdd, inputs == sense[function])


def figures(dc_output, tran_output):
    """Swing, tail current, delay of each edge and fmax of a two-level cell."""
    dc = ngspice.values(dc_output, ["y_1_v", "yn_1_v", "tail_1_a", "y_0_v", "yn_0_v", "tail_0_a"])
    swing, _, _ = measure.least_swing({"1": {"Y": dc["y_1_v"], "Y_N": dc["yn_1_v"]}, "0": {"Y": dc["y_0_v"], "Y_N": dc["yn_0_v"]}})
    names = ["in_rise", "out_rise", "in_fall", "out_fall"] + [f"f{n}{side}_pp" for n in range(len(FMAX_GRID_GHZ)) for side in ("y", "yn")]
    tran = ngspice.values(tran_output, names)
    grid = {f: 1000 * min(tran[f"f{n}y_pp"], tran[f"f{n}yn_pp"]) for n, f in enumerate(FMAX_GRID_GHZ)}
    return {
        "swing_mv": [1000 * swing],
        "tail_ua": [1e6 * abs(dc["tail_1_a"]), 1e6 * abs(dc["tail_0_a"])],
        "delay_ps": [1e12 * measure.delay(tran["in_rise"], tran["out_rise"], "rising"),
                     1e12 * measure.delay(tran["in_fall"], tran["out_fall"], "falling")],
        "fmax_ghz": [measure.fmax(grid, FMAX_LIMIT_MV)],
    }


def label(cell):
    """Name a bench's progress by its short name and the corner that signoff runs."""
    name = cell.removeprefix("satlink_").removesuffix("_1")
    corner = os.environ.get("SIGNOFF_CORNER")
    return f"{name} {corner}" if corner else name


def run(cell, header, netlist, vdd, folder, title=None):
    """Check the operating point, then simulate the transients."""
    folder = Path(folder)
    title = title or label(cell)

    # Print progress on stderr, because stdout carries the figures
    dc = ngspice.simulate(f"{title}: operating point 1 of 2", dc_deck(cell, header, netlist, vdd), folder / "dc", sys.stderr)
    operating_point(cell, dc, vdd)
    tran = ngspice.simulate(f"{title}: transient 2 of 2", tran_deck(cell, header, netlist, vdd), folder / "tran", sys.stderr)
    return figures(dc, tran)


def main(cell):
    """Run as a signoff bench command and print each figure as 'name = number'."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, folder = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        print(f"bench: {error.args[0]} is not set; signoff sets it", file=sys.stderr)
        return 2
    except ValueError:
        print(f"bench: SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number", file=sys.stderr)
        return 2
    try:
        found = run(cell, header, netlist, vdd, folder)
    except SatlinkError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    for name, values in found.items():
        for value in values:
            # Print enough digits that a value just past a limit never rounds onto it
            print(f"{name} = {value:.7g}")
    return 0
