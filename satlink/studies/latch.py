# Latch scheme study
import argparse
import json
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from satlink import SatlinkError, corners, fixture
from satlink.benches import cml, divider, measure
from satlink.benches import latch as latch_bench
from satlink.char import ngspice
from satlink.circuit import Mos, Rppd
from satlink.studies import gate
from satlink.studies.gate import LEAST_MARGIN_MV, LEAST_STEERING_PCT, MOST_TAIL_UA, MOST_TERM_PCT, StudyError, number, pool_map

BUFFER = "satlink_buf_1"
LATCH = "satlink_latch_1"
PORTS = ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VBN", "VDD", "VSS"]
TAIL_L = 0.3
FINGER_UM = 1.715

# Clock each divider through a chain as long as the buffer bench's
CHAIN_CELLS = cml.CHAIN_CELLS
# Start each divider search from the chosen scheme's last figures, by corner, clocked through the chain and ideally
START_GHZ = {True: {"tt": 4.69, "ss": 3.41}, False: {"tt": 5.14, "ss": 4.09}}
# Run no more simulations at once than there are workers, while several searches share them
SIMULATIONS = threading.BoundedSemaphore(cml.workers())

# Hold the clock still this long, and call an output that still moves this much an oscillation
STILL_NS = 6
STILL_MV = 20

# Close the latch, then raise its D, then read its state
CLOCK_NS = 1
DATA_NS = 2
SETTLED_NS = 4

# Raise the latch's VSS against the bias by this much for the margin
VSS_RISE_V = 0.002


def data_and_hold(pair, load_l=2.6):
    """The tracking and hold pairs of a latch on NT and NH, then its loads."""
    pair_w, pair_fingers = pair
    return [
        Mos("MD1", "nmos", d="Q_N", g="D", s="NT", w=pair_w, l=0.13, ng=pair_fingers),
        Mos("MD2", "nmos", d="Q", g="D_N", s="NT", w=pair_w, l=0.13, ng=pair_fingers),
        Mos("MH1", "nmos", d="Q_N", g="Q", s="NH", w=pair_w, l=0.13, ng=pair_fingers),
        Mos("MH2", "nmos", d="Q", g="Q_N", s="NH", w=pair_w, l=0.13, ng=pair_fingers),
        Rppd("R1", a="VDD", b="Q_N", w=0.5, l=load_l),
        Rppd("R2", a="VDD", b="Q", w=0.5, l=load_l),
    ]


def subcircuit(title, lines, devices, merged):
    """A latch subcircuit: its pair fingers as the extraction lists them, the devices named in merged as one line each."""
    text = [f"* {title}, written by satlink.studies.latch", f".subckt {LATCH} {' '.join(PORTS)}"] + lines
    for device in devices:
        if isinstance(device, Rppd):
            text.append(device.spice().replace(" sub! ", " VSS "))
        elif device.name in merged:
            text.append(gate.merged(device))
        else:
            text += gate.fingers(device)
    return "\n".join(text + [".ends", ""])


@dataclass(frozen=True)
class Scheme:
    """A three-level latch: data and hold pairs over a clock pair over one tail, with an optional clock pre-stage."""
    name: str
    pair: tuple
    clock: tuple
    tail_fingers: int
    load_l: float
    prestage: bool
    pre_pair: tuple = (4.02, 3)
    pre_tail_fingers: int = 10
    pre_load_l: float = 3.8

    def sized(self, tail_fingers):
        return Scheme(self.name, self.pair, self.clock, tail_fingers, self.load_l, self.prestage,
                      self.pre_pair, self.pre_tail_fingers, self.pre_load_l)

    def devices(self):
        """The latch's devices, its clock pair's gates on CK and CK_N."""
        clock_w, clock_fingers = self.clock
        tail_w = round(self.tail_fingers * FINGER_UM, 6)
        found = data_and_hold(self.pair)[:4] + [
            Mos("MC1", "nmos", d="NT", g="CK", s="TL", w=clock_w, l=0.13, ng=clock_fingers),
            Mos("MC2", "nmos", d="NH", g="CK_N", s="TL", w=clock_w, l=0.13, ng=clock_fingers),
            Mos("MT", "nmos", d="TL", g="VBN", s="VSS", w=tail_w, l=TAIL_L, ng=self.tail_fingers),
        ] + data_and_hold(self.pair, self.load_l)[4:]
        if self.prestage:
            # Swing the clock pair's gates from VDD down by the pre-stage's larger swing
            pre_w, pre_fingers = self.pre_pair
            pre_tail_w = round(self.pre_tail_fingers * FINGER_UM, 6)
            found += [
                Mos("MP1", "nmos", d="CK_N", g="CLK", s="TP", w=pre_w, l=0.13, ng=pre_fingers),
                Mos("MP2", "nmos", d="CK", g="CLK_N", s="TP", w=pre_w, l=0.13, ng=pre_fingers),
                Mos("MPT", "nmos", d="TP", g="VBN", s="VSS", w=pre_tail_w, l=TAIL_L, ng=self.pre_tail_fingers),
                Rppd("RP1", a="VDD", b="CK_N", w=0.5, l=self.pre_load_l),
                Rppd("RP2", a="VDD", b="CK", w=0.5, l=self.pre_load_l),
            ]
        return found

    def netlist(self):
        """The latch as a subcircuit, its pair fingers modelled as the extraction lists them and its tails merged."""
        clock = [] if self.prestage else ["vck CK CLK 0", "vck_n CK_N CLK_N 0"]
        return subcircuit(f"latch scheme {self.name}, tail {self.tail_fingers} fingers", clock, self.devices(), ("MT", "MPT"))


SCHEMES = [
    Scheme("three levels", pair=(8.0, 5), clock=(12.005, 7), tail_fingers=13, load_l=2.6, prestage=False),
    Scheme("three levels with a clock pre-stage", pair=(8.0, 5), clock=(12.005, 7), tail_fingers=13, load_l=2.6, prestage=True),
    Scheme("three levels with a wide-swing clock pre-stage", pair=(8.0, 5), clock=(12.005, 7), tail_fingers=13, load_l=2.6,
           prestage=True, pre_load_l=5.5),
]
# Try these tail finger counts at DC and keep the one whose I (2s - 1) lies nearest the replica's
TAIL_FINGERS = range(11, 16)


def files(scheme, corner, folder):
    """Write the buffer's and the latch's netlists and the corner's header into a folder of their own."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "buffer.spice").write_text(gate.netlist(gate.DRAWN))
    (folder / "latch.spice").write_text(scheme.netlist())
    (folder / "header.spice").write_text("\n".join(ngspice.header(corner)) + "\n")
    return {name: (folder / f"{name}.spice").resolve() for name in ("header", "buffer", "latch")}


class DividerDeck(cml.Deck):
    """A deck of buffer chains and latches, biased by the buffer's replica loop."""

    def __init__(self, title, paths, vdd):
        super().__init__(title, BUFFER, paths["header"], paths["buffer"], vdd, fixture.LOOP)
        self.lines.insert(3, f".include {paths['latch']}")

    def clock_chain(self, tag, source, cells_in_chain=CHAIN_CELLS):
        """A chain of buffers from a source; returns the last stage's pair."""
        low, high = cml.levels(self.vdd)
        net = (f"ck{tag}_0", f"ckn{tag}_0")
        self.lines += [f"vck_{tag} {net[0]} 0 {source[0]}", f"vckn_{tag} {net[1]} 0 {source[1]}"]
        for k in range(1, cells_in_chain + 1):
            out = (f"ck{tag}_{k}", f"ckn{tag}_{k}")
            self.instance(f"cb{tag}_{k}", {"A": net[0], "A_N": net[1], "Y": out[0], "Y_N": out[1]})
            self.wiring(*out)
            self.lines.append(f".nodeset v({out[0]})={low} v({out[1]})={high}")
            net = out
        return net

    def latch(self, name, pins, vdd="VDD", vss="VSS"):
        nets = {"VBN": "VBN", "VDD": vdd, "VSS": vss, **pins}
        self.lines.append(f"x{name} {' '.join(nets[port] for port in PORTS)} {LATCH}")

    def divider(self, tag, clock):
        """Two latches as a divide-by-2; the second latch's Q is the output."""
        low, high = cml.levels(self.vdd)
        a, b = (f"qa{tag}", f"qan{tag}"), (f"qb{tag}", f"qbn{tag}")
        self.latch(f"la{tag}", {"D": b[1], "D_N": b[0], "CLK": clock[0], "CLK_N": clock[1], "Q": a[0], "Q_N": a[1]})
        self.latch(f"lb{tag}", {"D": a[0], "D_N": a[1], "CLK": clock[1], "CLK_N": clock[0], "Q": b[0], "Q_N": b[1]})
        self.wiring(*a, *b)

        # Hold a known state for the operating point, because a guess lets Newton steps find the balanced one
        self.lines.append(f".ic v({a[0]})={high} v({a[1]})={low} v({b[0]})={high} v({b[1]})={low}")
        return b

def bound_ns(frequency, chained):
    """Latest first crossing of the divider's own clock: 60 ps a cell of its chain, and a clock period."""
    return cml.arrival_ns(CHAIN_CELLS if chained else 0) + 1 / frequency


def span_ns(frequency):
    """Run from the clock's arrival: the latch bench's span of settling and judged output periods."""
    return latch_bench.span_ns(frequency)


def divider_control(frequency, chained, names):
    """The latch bench's control lines of a divider run, bounded by this study's clock arrival."""
    return latch_bench.divider_control(frequency, names, bound_ns(frequency, chained))


def divider_deck(paths, vdd, frequency, chained):
    """One divider at one clock frequency, clocked through its own chain or straight from a source."""
    low, high = cml.levels(vdd)
    deck = DividerDeck(f"divide-by-2 of two latches at {frequency:g} GHz, clock {'through a chain' if chained else 'ideal'}", paths, vdd)
    clock = deck.clock_chain("", cml.square(low, high, frequency), CHAIN_CELLS if chained else 0)
    if not chained:
        deck.wiring(*clock)
    output = deck.divider("", clock)

    # Sense the clock at the divider's own CLK pins, where its first crossing starts the count
    deck.lines.append(f"bclock_diff clock_diff 0 v=v({clock[0]})-v({clock[1]})")
    names = [f"v({clock[0]})", f"v({clock[1]})", f"v({output[0]})", f"v({output[1]})", "v(rep_y)", "v(rep_y_n)"]

    # Solve without KLU, whose operating point failed with a timestep too small on the chained divider at tt,
    # where the default solver gives the same figures in the same time
    return deck.text(divider_control(frequency, chained, names), klu=False), names


def read_divider(folder, frequency, names, vdd, chained):
    """A divider run's verdict, after checking the replica at the end of the run."""
    table = ngspice.table(Path(folder) / "waves.txt", ["time"] + names)
    fixture.check(table["v(rep_y)"][-1] - table["v(rep_y_n)"][-1], vdd, f"at the end of {Path(folder).name}")
    clock = [p - q for p, q in zip(table[names[0]], table[names[1]])]
    try:
        return divider.judge_run(table["time"], clock, table[names[2]], table[names[3]], 1e-9 / frequency,
                                 1e-9 * bound_ns(frequency, chained))
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{Path(folder).name}: {error}") from error


def run_dividers(scheme, corner, folder, frequencies, stage, chained):
    """Simulate one divider deck a frequency, spread over the workers, and judge each."""
    paths = files(scheme, corner, Path(folder))
    clocking = "chain" if chained else "ideal clock"

    def one(frequency):
        run = Path(folder) / f"{stage}_{frequency:g}"

        # Remove an earlier run's waveforms, so that a failed run is never read as passing
        (run / "waves.txt").unlink(missing_ok=True)
        deck, names = divider_deck(paths, corner.vdd, frequency, chained)
        with SIMULATIONS:
            ngspice.simulate(f"{scheme.name} {corner.name} {clocking}: {stage} at {frequency:g} GHz", deck, run, sys.stderr)
        return read_divider(run, frequency, names, corner.vdd, chained)

    with ThreadPoolExecutor(max_workers=min(cml.workers(), len(frequencies))) as pool:
        return dict(zip(frequencies, pool.map(one, frequencies)))


def divider_fmax(scheme, corner, folder, chained):
    """The highest clock frequency at which the divider divides, searched from START_GHZ; None when it fails down to the
    search's lowest frequency."""
    found = {}

    def evaluate(frequencies):
        found.update(run_dividers(scheme, corner, folder, frequencies, "fmax", chained))
        return [found[frequency].divides for frequency in frequencies]

    try:
        reported, _ = measure.search(START_GHZ[chained][corner.name], evaluate, cml.MOST_SIMULATIONS)
    except measure.MeasureError:
        # Record a divider that failed at every frequency down to the search's lowest as one that does not divide
        lowest = min(found, default=None)
        floor = measure.grid_frequency(measure.grid_index(measure.LOWEST_GHZ))
        if lowest is None or lowest > floor or any(result.divides for result in found.values()):
            raise
        return {"fmax_ghz": None, "note": f"divides at no frequency down to {lowest:g} GHz: {found[lowest].reason}"}
    result = found[reported]
    return {"fmax_ghz": reported, "least_swing_mv": result.least_swing_mv, "phase_spread": result.phase_spread}


def pwl(start, end, at_ns):
    """A level that steps from start to end at a time, with a 10 ps edge."""
    return f"pwl(0 {start} {at_ns}n {start} {at_ns + 0.01:.2f}n {end})"


def dc_deck(paths, vdd, hold, vss_rise, tail="@n.xdut.xmt.nsg13_lv_nmos"):
    """One latch behind a data chain, loaded by a like latch, settled into holding against an opposite D or passing D.

    An operating point with Q against D would need a guess that Newton steps keep, so the deck lets the latch take a
    low D while transparent, then closes it and raises D, and reads the settled state at the end.
    """
    low, high = cml.levels(vdd)
    deck = DividerDeck(f"latch at DC, {'holding against an opposite D' if hold else 'transparent'}", paths, vdd)
    if hold:
        data = deck.clock_chain("d", (pwl(low, high, DATA_NS), pwl(high, low, DATA_NS)))
        clock = deck.clock_chain("c", (pwl(high, low, CLOCK_NS), pwl(low, high, CLOCK_NS)))
    else:
        data = deck.clock_chain("d", (high, low))
        clock = deck.clock_chain("c", (high, low))
    deck.lines += ["vddl vddl 0 {vdd}", f"vssl vssl 0 {vss_rise}"]
    deck.latch("dut", {"D": data[0], "D_N": data[1], "CLK": clock[0], "CLK_N": clock[1], "Q": "q", "Q_N": "qn"}, "vddl", "vssl")
    deck.latch("load", {"D": "q", "D_N": "qn", "CLK": clock[0], "CLK_N": clock[1], "Q": "q2", "Q_N": "qn2"})
    deck.wiring("q", "qn")

    # Read the settled state at the end
    vectors = [("q", "v(q)"), ("qn", "v(qn)"), ("tail", f"{tail}[ids]"), ("tail_vds", f"{tail}[vds]"),
               ("tail_vdss", f"{tail}[vdss]"), ("supply", "-i(vddl)"),
               ("replica_difference", fixture.DIFFERENCE), ("replica_tail", fixture.TAIL),
               ("rep_high", "v(rep_y)"), ("rep_low", "v(rep_y_n)")]
    control = [f"save all {tail}[ids] {tail}[vds] {tail}[vdss]", *ngspice.transient(f"{cml.STEP_PS}p", f"{SETTLED_NS}n")]
    for name, expression in vectors:
        control += [f"let {name}_wave = {expression}", f"meas tran {name} find {name}_wave at={SETTLED_NS}n"]

    # Solve without KLU, whose operating point failed with a timestep too small in one of the four states of each
    # scheme at tt and of the chosen one at ss, where the default solver converges to the same figures
    return deck.text(control, klu=False), [name for name, _ in vectors]


def dc_figures(values, vdd, hold, case):
    """One DC state's figures, after checking the replica and the latch's state."""
    fixture.check(values["replica_difference"], vdd, f"at DC {case}")
    measure.cml_state(f"{case}, outputs Q/Q_N", values["q"], values["qn"], vdd, not hold)
    steering = measure.steering(vdd, values["q"], values["qn"])
    replica = measure.steering(vdd, values["rep_high"], values["rep_low"])
    term = values["tail"] * (2 * steering - 1) / (abs(values["replica_tail"]) * (2 * replica - 1)) - 1
    return {"steering_pct": 100 * steering, "tail_ua": 1e6 * values["tail"], "margin_mv": 1000 * (values["tail_vds"] - values["tail_vdss"]),
            "supply_ua": 1e6 * values["supply"], "term_pct": 100 * term, "swing_mv": 1000 * abs(values["q"] - values["qn"]),
            "replica_tail_ua": 1e6 * abs(values["replica_tail"])}


def dc(scheme, corner, folder):
    """Steering, tail, margin, supply and I (2s - 1) against the replica's, in both states and with VSS raised 2 mV."""
    paths = files(scheme, corner, Path(folder))
    found = {}
    for hold in (True, False):
        for rise in (0.0, VSS_RISE_V):
            case = f"{'hold' if hold else 'track'}{'_vss' if rise else ''}"
            deck, names = dc_deck(paths, corner.vdd, hold, rise)
            output = ngspice.simulate(f"{scheme.name} {corner.name}: DC {case}", deck, Path(folder) / f"dc_{case}", sys.stderr)
            found[case] = dc_figures(ngspice.values(output, names), corner.vdd, hold, case)
    return found


def worst(states):
    """The worst of every DC state: least steering and margin, greatest tail and supply, and the term furthest from
    zero over the states at the bias cell's VSS, because a raised VSS moves the current of every cell on it alike."""
    cases = list(states.values())
    nominal = [case for name, case in states.items() if not name.endswith("_vss")]
    return {
        "steering_pct": min(case["steering_pct"] for case in cases),
        "margin_mv": min(case["margin_mv"] for case in cases),
        "tail_ua": max(case["tail_ua"] for case in cases),
        "supply_ua": max(case["supply_ua"] for case in cases),
        "term_pct": max((case["term_pct"] for case in nominal), key=abs),
        "swing_mv": min(case["swing_mv"] for case in cases),
    }


def misses(figures):
    """The stacked-cell rules that one corner's worst DC figures break."""
    found = []
    if figures["steering_pct"] < LEAST_STEERING_PCT:
        found.append(f"steering {figures['steering_pct']:.2f}% under {LEAST_STEERING_PCT}%")
    if figures["margin_mv"] < LEAST_MARGIN_MV:
        found.append(f"tail margin {figures['margin_mv']:.1f} mV under {LEAST_MARGIN_MV} mV")
    if figures["tail_ua"] > MOST_TAIL_UA:
        found.append(f"tail {figures['tail_ua']:.1f} uA over {MOST_TAIL_UA} uA")
    if abs(figures["term_pct"]) > MOST_TERM_PCT:
        found.append(f"I (2s - 1) {figures['term_pct']:+.2f}% from the replica's")
    return found


def still_deck(paths, vdd, clock_high):
    """A divider with its clock held at one level, to see whether it oscillates."""
    low, high = cml.levels(vdd)
    deck = DividerDeck(f"divide-by-2 with the clock held {'high' if clock_high else 'low'}", paths, vdd)
    level = (high, low) if clock_high else (low, high)
    clock = deck.clock_chain("s", level, 1)
    output = deck.divider("s", clock)
    names = [f"v({output[0]})", f"v({output[1]})"]
    control = [*ngspice.transient(f"{cml.STEP_PS}p", f"{STILL_NS}n"), "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               f"wrdata waves.txt {' '.join(names)}"]
    return deck.text(control), names


def oscillates(scheme, corner, folder):
    """Whether the divider's output still moves over the last third of a run with the clock held, at each level."""
    paths = files(scheme, corner, Path(folder))
    found = {}
    for clock_high in (False, True):
        run = Path(folder) / f"still_{'high' if clock_high else 'low'}"
        (run / "waves.txt").unlink(missing_ok=True)
        deck, names = still_deck(paths, corner.vdd, clock_high)
        ngspice.simulate(f"{scheme.name} {corner.name}: clock held {'high' if clock_high else 'low'}", deck, run, sys.stderr)
        table = ngspice.table(run / "waves.txt", ["time"] + names)
        late = [a - b for t, a, b in zip(table["time"], table[names[0]], table[names[1]]) if t >= 2 * STILL_NS / 3 * 1e-9]
        if not late:
            raise StudyError(f"{run}: no samples in the last third of the run")
        found["high" if clock_high else "low"] = 1000 * (max(late) - min(late)) > STILL_MV
    return found


# Size the tail-less latch's clock level reference: a VBN device sets a current, a PMOS mirror copies it into a
# diode-connected copy of one clock finger, and the diode's voltage is the on clock device's gate level
TAILLESS_CLOCK = (12.005, 7)
TAILLESS_REFERENCE_FINGERS = 2
TAILLESS_MIRROR = (2.0, 0.5)


def tailless_netlist(pair=(8.0, 5), load_l=2.6):
    """A latch without a tail, its clock devices' sources on VSS and its on level from a local reference.

    The clock levels come from behavioural sources at the diode's voltage and that less the library's swing, which
    stand for a pre-stage that makes them exactly, so that the figures are the scheme's best case.
    """
    clock_w, clock_fingers = TAILLESS_CLOCK
    mirror_w, mirror_l = TAILLESS_MIRROR
    devices = data_and_hold(pair)[:4] + [
        Mos("MC1", "nmos", d="NT", g="CK", s="VSS", w=clock_w, l=0.13, ng=clock_fingers),
        Mos("MC2", "nmos", d="NH", g="CK_N", s="VSS", w=clock_w, l=0.13, ng=clock_fingers),
        Mos("MDD", "nmos", d="VH", g="VH", s="VSS", w=round(clock_w / clock_fingers, 6), l=0.13, ng=1),
        Mos("MB", "nmos", d="PB", g="VBN", s="VSS", w=round(TAILLESS_REFERENCE_FINGERS * FINGER_UM, 6), l=TAIL_L, ng=TAILLESS_REFERENCE_FINGERS),
    ] + data_and_hold(pair, load_l)[4:]
    lines = [f"XMPD PB PB VDD VDD sg13_lv_pmos w={mirror_w}u l={mirror_l}u ng=1",
             f"XMPM VH PB VDD VDD sg13_lv_pmos w={mirror_w}u l={mirror_l}u ng=1",
             # Swing the clock gates between the diode's voltage and that less the library's swing
             f"bck CK VSS v=v(VH,VSS)-{corners.SWING_OF_VDD:g}*{{vdd}}*(v(CLK)<v(CLK_N))",
             f"bck_n CK_N VSS v=v(VH,VSS)-{corners.SWING_OF_VDD:g}*{{vdd}}*(v(CLK)>v(CLK_N))"]
    return subcircuit("tail-less latch", lines, devices, ("MC1", "MC2", "MB"))


def tailless_dc(corner, folder):
    """The tail-less latch's DC figures in both states, the on clock device standing for the tail."""
    folder = Path(folder)
    paths = files(SCHEMES[0], corner, folder)
    paths["latch"].write_text(tailless_netlist())
    found = {}
    for hold in (True, False):
        for rise in (0.0, VSS_RISE_V):
            case = f"{'hold' if hold else 'track'}{'_vss' if rise else ''}"
            deck, names = dc_deck(paths, corner.vdd, hold, rise, "@n.xdut.xmc2.nsg13_lv_nmos" if hold else "@n.xdut.xmc1.nsg13_lv_nmos")
            output = ngspice.simulate(f"tail-less {corner.name}: DC {case}", deck, folder / f"dc_{case}", sys.stderr)
            found[case] = dc_figures(ngspice.values(output, names), corner.vdd, hold, case)
    return found


def size_tail(scheme, folder):
    """The tail finger count whose worst I (2s - 1) lies nearest the replica's over both corners."""
    jobs = [(scheme.sized(fingers), corner) for fingers in TAIL_FINGERS for corner in corners.CORNERS.values()]

    def one(job):
        sized, corner = job
        return worst(dc(sized, corner, Path(folder) / f"tail{sized.tail_fingers}" / corner.name))

    results = pool_map(one, jobs)
    spread = {}
    for (sized, corner), figures in zip(jobs, results):
        spread.setdefault(sized.tail_fingers, []).append(abs(figures["term_pct"]))
    return scheme.sized(min(spread, key=lambda fingers: max(spread[fingers])))


# Misses that the bias path sets rather than the latch: the replica copies the buffer's stage, whose tail drain
# sits higher than a stacked cell's, so every stacked scheme's current moves against it between the corners
BIAS_PATH = "from the replica's"


def choose(records):
    """The scheme that divides at the highest clock frequency at its worse corner among those that break no rule.

    Where none is clean, the same among those whose only misses are I (2s - 1) against the replica, which the bias
    path sets; the caller lists those misses as open. Returns the record and whether it was chosen clean.
    """
    dividing = [record for record in records if record["worse_ghz"] is not None]
    for clean in (True, False):
        eligible = [record for record in dividing
                    if all(not clean and BIAS_PATH in miss and "between the corners" not in miss for miss in record["misses"])]
        if eligible:
            return max(eligible, key=lambda record: record["worse_ghz"]), clean
    return None, False


def study(schemes, folder):
    """Size each scheme's tail at DC, search its divider at both corners with a chained and an ideal clock, and judge it."""
    folder = Path(folder)
    sized = [size_tail(scheme, folder / "sizing" / slug(scheme)) for scheme in schemes]

    # Search every divider in one pool
    jobs = [(scheme, corner, chained) for scheme in sized for corner in corners.CORNERS.values() for chained in (True, False)]
    found = pool_map(lambda job: divider_fmax(job[0], job[1], folder / slug(job[0]) / job[1].name / ("chain" if job[2] else "ideal"), job[2]), jobs)
    fmax = {(scheme.name, corner.name, chained): result for (scheme, corner, chained), result in zip(jobs, found)}

    # Take DC figures and the held-clock runs
    jobs = [(scheme, corner) for scheme in sized for corner in corners.CORNERS.values()]
    states = dict(zip(jobs, pool_map(lambda job: dc(job[0], job[1], folder / slug(job[0]) / job[1].name / "dc"), jobs)))
    still = dict(zip(jobs, pool_map(lambda job: oscillates(job[0], job[1], folder / slug(job[0]) / job[1].name), jobs)))

    records = []
    for scheme in sized:
        record = {"name": scheme.name, "scheme": asdict(scheme), "corners": {}, "misses": []}
        for corner in corners.CORNERS.values():
            figures = worst(states[(scheme, corner)])
            record["corners"][corner.name] = {**figures, "states": states[(scheme, corner)], "oscillates": still[(scheme, corner)],
                                              "chain": fmax[(scheme.name, corner.name, True)], "ideal": fmax[(scheme.name, corner.name, False)]}
            record["misses"] += [f"{corner.name} {miss}" for miss in misses(figures)]
            if any(still[(scheme, corner)].values()):
                record["misses"].append(f"{corner.name} oscillates with the clock held")
        chained = [record["corners"][corner]["chain"]["fmax_ghz"] for corner in corners.CORNERS]
        record["worse_ghz"] = None if None in chained else min(chained)
        records.append(record)
    return records


def slug(scheme):
    return scheme.name.replace(" ", "_").replace("-", "_")


def spread_misses(terms):
    """A miss when the corners' I (2s - 1) spread wider than any one ratio can bring within the rule at all of them."""
    spread = max(terms) - min(terms)
    if spread > 2 * MOST_TERM_PCT:
        return [f"I (2s - 1) moves by {spread:.1f}% between the corners, more than any mirror ratio can hold within {MOST_TERM_PCT}%"]
    return []


def tailless_record(folder):
    """The tail-less scheme at DC; its divider runs only where its current follows VBN within the rules."""
    record = {"name": "two levels without a tail", "scheme": {"clock": TAILLESS_CLOCK, "reference_fingers": TAILLESS_REFERENCE_FINGERS,
                                                               "mirror": TAILLESS_MIRROR}, "corners": {}, "misses": [], "worse_ghz": None}
    for corner in corners.CORNERS.values():
        states = tailless_dc(corner, Path(folder) / corner.name)
        figures = worst(states)
        record["corners"][corner.name] = {**figures, "states": states}
        record["misses"] += [f"{corner.name} {miss}" for miss in misses(figures)]

    # Compare the corners, because a mirror ratio moves both alike
    record["misses"] += spread_misses([record["corners"][corner]["term_pct"] for corner in corners.CORNERS])
    if record["misses"]:
        record["note"] = "its divider was not run, because its DC figures already break the rules"
    return record


def choice(chosen, clean):
    """A sentence naming the chosen scheme and what it leaves open."""
    if chosen is None:
        return "No scheme divides at both corners with no miss but I (2s - 1) against the replica."
    if clean:
        return f"Chosen scheme: {chosen['name']}, which meets every rule."
    return (f"Chosen scheme: {chosen['name']}. No scheme meets every rule; this one divides fastest at its worse corner of "
            f"those whose only misses are I (2s - 1) against the replica, which stay open: {'; '.join(chosen['misses'])}.")


def report(records, out, run):
    """Write the study's tables as a document; run names the run that made the records."""
    chosen, clean = choose(records)
    lines = [f"<!-- Generated by satlink.studies.latch from {run}; do not edit. -->", "", "# Latch scheme study", "",
             "Each scheme is a latch at DC behind a chain of buffers, and two latches as a divide-by-2 whose clock comes through "
             f"a chain of {CHAIN_CELLS} buffers or straight from an ideal source (satlink/studies/latch.py). VBN comes from the "
             "buffer's ideal replica loop. A dash marks a figure that the study did not run.", "",
             choice(chosen, clean), "",
             "| Scheme | Corner | Steering (%) | Margin (mV) | Tail (uA) | Supply (uA) | I (2s - 1) against the replica (%) | Divides to, chained clock (GHz) | Divides to, ideal clock (GHz) | Oscillates with the clock held |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        for corner in corners.CORNERS:
            figures = record["corners"].get(corner, {})
            chain, ideal = figures.get("chain", {}), figures.get("ideal", {})
            still = figures.get("oscillates")
            held = "-" if still is None else ("yes" if any(still.values()) else "no")
            lines.append(f"| {record['name']} | {corner} | {number(figures.get('steering_pct'), 2)} | {number(figures.get('margin_mv'))} | "
                         f"{number(figures.get('tail_ua'))} | {number(figures.get('supply_ua'))} | {number(figures.get('term_pct'), 2)} | "
                         f"{number(chain.get('fmax_ghz'), 2)} | {number(ideal.get('fmax_ghz'), 2)} | {held} |")
    lines += ["", "| Scheme | Rules broken |", "|---|---|"]
    for record in records:
        lines.append(f"| {record['name']} | {'; '.join(record['misses']) or 'none'} |")
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m satlink.studies.latch")
    parser.add_argument("--folder", default="build/studies/latch")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        records = study(SCHEMES, folder) + [tailless_record(folder / "tailless")]
    except SatlinkError as error:
        print(f"latch study: {error}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "records.json").write_text(json.dumps(records, indent=1, default=str) + "\n")
    report(records, folder / "table.md", f"the run of python -m satlink.studies.latch into {folder}")
    for record in records:
        print(record["name"], record["worse_ghz"], record["misses"])
    chosen, clean = choose(records)
    print(choice(chosen, clean))
    return 0 if chosen else 1


if __name__ == "__main__":
    sys.exit(main())
