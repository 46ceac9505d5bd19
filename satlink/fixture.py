# Bias of the bench decks
import math
import re
from pathlib import Path

from satlink import SatlinkError, cli
from satlink.cells import bias, buf
from satlink.char import ngspice
from satlink.corners import SWING_OF_VDD

# Fail a run whose replica output lies further than this share from its target
TOLERANCE = 0.01

# Put the loop's dominant pole at 0.32 MHz (5 kohm and 100 pF), so that no tail gate on VBN moves it
GAIN = 2000
POLE_OHMS = "5k"
POLE_FARADS = "100p"

# Let the loop start from VBN = 0 V within 2 us, four times its RC of 0.5 us
STARTUP_NS = 2000
STARTUP_STEP_NS = 1

# Probes of the replica
DIFFERENCE = "v(rep_y) - v(rep_y_n)"
TAIL = "i(vrep_tail)"

# Bias every bench deck from the extracted bias cell, one for every 32 drive-1 tails or fewer, a latch counting as two
BIAS = "satlink_bias_1"
INSTANCE = "xbias"
RATED_TAILS = 32
TAILS = {"satlink_buf_1": 1, "satlink_latch_1": 2, "satlink_mux2_1": 2}
# Scale the bias cell's replica to the full path that it copies
REPLICA_SCALE = 1 / bias.REPLICA_SHARE
# Fail a run whose bias cell's replica lies further than this share from its target, which tells a loop that
# regulates from one that never started (0 V, 100% off) or sits at a rail. The replica's own accuracy is the
# bias_replica row's, and its spread under mismatch the swing rows': the cell's offset of about 2.4% a sigma put
# samples 5 to 7% off, so the share leaves room for 8 sigma
REGULATION = 0.20
# Let the bias cell recover before a transient's judged periods: a chain of 26 buffers that starts toggling kicks VBN
# down by about 4 mV, which the loop restores with a time constant of about 5 ns at tt and 10 ns at ss. A run fails
# unless the replica ends within 0.5% of its state at the operating point, to which the loop returns, because every
# swing then follows the replica by about as much, a quarter of the fmax search's 2% step
WARMUP_NS = 30
RECOVERED = 0.005

# Wire the bias cell to its load with 200 um of Metal3 at its least width, from the kit's tech LEF: RPERSQ,
# CPERSQDIST (pF/um2) and EDGECAPACITANCE (pF/um)
WIRE_UM = 200
METAL3_WIDTH_UM = 0.2
METAL3_OHM_SQ = 0.103
METAL3_AREA_PF = 1.2e-5
METAL3_EDGE_PF = 4.48e-5
WIRE_SEGMENTS = 4

NETS = {"A": "VDD", "A_N": "rep_a_n", "Y": "rep_y", "Y_N": "rep_y_n", "T": "rep_t", "VSS": "rep_s",
        "VBN": "VBN", "VDD": "VDD", "sub!": "VSS"}


class FixtureError(SatlinkError, ValueError):
    pass


def share(value):
    """Write a share of VDD with two decimals where that is exact."""
    return f"{value:.2f}" if abs(100 * value - round(100 * value)) < 1e-9 else f"{value:g}"


class Loop:
    """An ideal replica loop on a copy of a gate's stage, holding its differential output at a share of VDD."""

    outputs = ("v(rep_y)", "v(rep_y_n)")
    difference = DIFFERENCE
    tail = TAIL
    saves = []
    warmup_ns = 0

    def __init__(self, circuit, fraction=SWING_OF_VDD):
        if not 0 < fraction < 1:
            raise FixtureError(f"a swing of {fraction!r} VDD is not a share of VDD")
        self.circuit = circuit
        self.fraction = fraction
        self.lines = self.spice()

    def replica(self):
        """The stage's pair and tail devices and loads, renamed into the fixture."""
        lines = []
        for name in ("M1", "M2", "M3", "R1", "R2"):
            device = self.circuit.device(name)
            words = device.spice().split()
            count = len(device.nets)
            nets = [NETS[net] for net in words[1:1 + count]]
            lines.append(" ".join([f"Xrep_{name}"] + nets + words[1 + count:]))
        return lines

    def spice(self):
        """SPICE lines of the loop, with {vdd} left for the deck's parameter."""
        target = f"{share(self.fraction)}*{{vdd}}"
        return [
            f"vrep_a_n rep_a_n 0 {{{share(1 - self.fraction)}*vdd}}",
            *self.replica(),
            "vrep_tail rep_s VSS 0",
            # Clamp the amplifier between 0 V and VDD with a smooth limit, so that Newton steps converge
            f"brep_amp rep_amp 0 v={{vdd}}*(0.5+0.5*tanh({GAIN}*({target}-v(rep_y)+v(rep_y_n))/{{vdd}}))",
            f"rrep_pole rep_amp VBN {POLE_OHMS}",
            f"crep_pole VBN 0 {POLE_FARADS}",
        ]

    def low(self, vdd):
        """Low CML level: VDD less the loop's swing."""
        return round((1 - self.fraction) * vdd, 6)

    def nodeset(self, vdd):
        """A first guess of the loop's state for a deck's operating point."""
        low = self.low(vdd)
        return f".nodeset v(VBN)={low} v(rep_amp)={low} v(rep_y)={vdd} v(rep_y_n)={low}"

    def target(self, vdd):
        return self.fraction * vdd

    def check(self, difference, vdd, when):
        """Fail unless the replica's differential output lies within 1% of its target."""
        return regulated(difference, vdd, when, self.target, TOLERANCE, "replica output")

    def replica_tail(self, value):
        return abs(value)

    def check_run(self, table, vdd, when):
        """Check the replica at the end of a written run."""
        high, low = self.outputs
        return self.check(table[high][-1] - table[low][-1], vdd, when)


def wire(a, b, tag):
    """200 um of Metal3 from a to b, as a ladder of WIRE_SEGMENTS pi sections."""
    ohms = METAL3_OHM_SQ * WIRE_UM / METAL3_WIDTH_UM
    farads = (METAL3_AREA_PF * METAL3_WIDTH_UM + 2 * METAL3_EDGE_PF) * WIRE_UM * 1e-12
    nodes = [a] + [f"w{tag}_{k}" for k in range(1, WIRE_SEGMENTS)] + [b]
    lines = []
    for k in range(WIRE_SEGMENTS):
        lines += [f"rw{tag}_{k} {nodes[k]} {nodes[k + 1]} {ohms / WIRE_SEGMENTS:.6g}",
                  f"cw{tag}_{k}a {nodes[k]} 0 {farads / WIRE_SEGMENTS / 2:.6g}",
                  f"cw{tag}_{k}b {nodes[k + 1]} 0 {farads / WIRE_SEGMENTS / 2:.6g}"]
    return lines


def subcircuit(text, cell):
    """A subcircuit's lines from .subckt to .ends, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", joined, re.M | re.S | re.I)
    if not found:
        raise FixtureError(f"the netlist holds no subcircuit {cell}")
    return found.group(0).splitlines()


def replica_device(text):
    """The name of the bias cell's replica clock device, which carries the replica's whole tail current: the one MOS
    whose gate is VDD and whose channel joins RT and RL."""
    found = []
    for line in subcircuit(text, BIAS)[1:-1]:
        words = line.split()
        if len(words) < 6 or not re.match(r"^[xm]", words[0], re.I) or "mos" not in words[5].lower():
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate == "vdd" and {drain, source} == {"rt", "rl"}:
            found.append(words[0].lower())
    if len(found) != 1:
        raise FixtureError(f"{BIAS}: {len(found)} MOS devices join RT and RL under VDD, not the replica's one clock device")
    return found[0]


class BiasCell:
    """The bias cell as a deck's source of VBN, through 200 um of Metal3, with probes of its replica.

    device names the replica's clock device in the netlist, which only a deck's probe of the replica's current needs.
    vss names the bias cell's ground, which a deck may hold apart from the gates' VSS. instance and net name the cell
    and the VBN that it drives, which a deck of more tails than one cell's rating needs apart from the first.
    """

    fraction = SWING_OF_VDD
    warmup_ns = WARMUP_NS

    def __init__(self, device=None, vss="VSS", supply="VDD", instance=INSTANCE, net="VBN"):
        self.device = device
        self.instance = instance
        self.net = net
        self.outputs = (f"v({instance}.rp)", f"v({instance}.rn)")
        self.difference = " - ".join(self.outputs)
        number = instance.removeprefix(INSTANCE)
        self.lines = [f"{instance} {net}0 bias{number}_ref {supply} {vss} {BIAS}"] + wire(f"{net}0", net, f"b{number}")
        self.ground = vss
        self.supply = supply
        if supply != "VDD":
            self.lines.append(f"v{supply.lower()} {supply} 0 {{vdd}}")
        if vss != "VSS":
            self.lines.append(f"v{vss.lower()} {vss} 0 0")

    def another(self, number):
        """One more bias cell on the same supplies, driving VBN{number}; its lines leave out the supplies' sources."""
        cell = BiasCell(self.device, "VSS", "VDD", f"{INSTANCE}{number}", f"VBN{number}")
        cell.lines[0] = f"{cell.instance} {cell.net}0 bias{number}_ref {self.supply} {self.ground} {BIAS}"
        return cell

    @property
    def tail(self):
        if not self.device:
            raise FixtureError(f"no replica device of {BIAS} is named, so its current can't be probed")
        return f"@n.{self.instance}.{self.device}.nsg13_lv_nmos[ids]"

    @property
    def saves(self):
        return [self.tail]

    @classmethod
    def from_netlist(cls, paths, vss="VSS", supply="VDD"):
        """The bias cell of the one netlist file among paths that holds its subcircuit."""
        holding = []
        for path in [paths] if isinstance(paths, (str, Path)) else paths:
            try:
                text = Path(path).read_text()
            except OSError as error:
                raise FixtureError(f"the netlist {path} can't be read ({cli.first_line(error)})") from error
            if re.search(rf"^\.subckt\s+{BIAS}\b", text, re.M | re.I):
                holding.append(text)
        if len(holding) != 1:
            raise FixtureError(f"{len(holding)} of the netlists hold {BIAS}, not one")
        return cls(replica_device(holding[0]), vss, supply)

    def nodeset(self, vdd):
        return f".nodeset v({self.net}0)={0.39 * vdd:.4g} v({self.net})={0.39 * vdd:.4g}"

    def target(self, vdd):
        return self.fraction * vdd

    def replica_tail(self, value):
        """The full path's current from the probe of the replica's clock device."""
        return REPLICA_SCALE * abs(value)

    def check(self, difference, vdd, when):
        """Fail unless the bias cell's replica lies within REGULATION of its target."""
        return regulated(difference, vdd, when, self.target, REGULATION, "the bias cell's replica")

    def check_run(self, table, vdd, when):
        """Check the replica at the end of a written run, and that it has come back to its state at the run's operating
        point, its first row."""
        high, low = self.outputs
        start, end = (table[high][k] - table[low][k] for k in (0, -1))
        self.check(end, vdd, when)
        return regulated(end, vdd, when, start, RECOVERED, "the bias cell's replica, against its operating point,")


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def regulated(difference, vdd, when, aim, tolerance, name):
    """Fail unless a replica's output lies within a share of its aim, which aim(vdd) gives where it is callable."""
    if not number(vdd) or vdd <= 0:
        raise FixtureError(f"{name} {when}: VDD {vdd!r} is not a finite positive number")
    if not number(difference):
        raise FixtureError(f"{name} {when} is {difference!r}, not a number")
    aim = aim(vdd) if callable(aim) else aim
    if not number(aim) or aim <= 0:
        raise FixtureError(f"{name} {when} is judged against {aim!r}, which is no positive output")
    error = (difference - aim) / aim
    if abs(error) > tolerance:
        raise FixtureError(f"{name} {when} is {1000 * difference:.1f} mV, {100 * error:+.2f}% from its target {1000 * aim:.1f} mV")
    return difference


def instances(text):
    """Every subcircuit instance of a deck's text as its name, nets and subcircuit."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and len(words) >= 2:
            found.append((words[0], words[1:-1], words[-1]))
    return found


def check_bias(text, ports, sources=(BIAS,)):
    """Fail a deck unless every tail's VBN reaches a bias cell's VBN through resistors and each bias cell has at most
    RATED_TAILS tails, a latch counting as two; ports gives each cell's ports in order, sources the bias cells'
    names. Returns the count of bias cells."""
    # Join nets that resistors connect
    parent = {}

    def root(net):
        net = net.lower()
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "rR":
            parent[root(words[1])] = root(words[2])

    # Count the bias cells and the tails on each net
    names, drivers, loads = set(sources), {}, {}
    for name, nets, cell in instances(text):
        if cell not in ports or "VBN" not in ports[cell]:
            continue
        if len(nets) != len(ports[cell]):
            raise FixtureError(f"{name} gives {cell} {len(nets)} nets, not its {len(ports[cell])} ports")
        vbn = root(nets[ports[cell].index("VBN")])
        if cell in names:
            drivers[vbn] = drivers.get(vbn, 0) + 1
        elif cell in TAILS:
            loads[vbn] = loads.get(vbn, 0) + TAILS[cell]
        else:
            raise FixtureError(f"{name} is a {cell}, whose VBN feeds a count of tails that the fixture does not know")
    if not loads:
        raise FixtureError("the deck holds no tail on VBN")
    for net, tails in loads.items():
        count = drivers.get(net, 0)
        if not count:
            raise FixtureError(f"nothing drives the VBN of {tails} tails: the deck holds no {BIAS} on that net")
        if tails > RATED_TAILS * count:
            raise FixtureError(f"{count} {BIAS} drive {tails} tails, more than {RATED_TAILS} each")
    return sum(drivers.values())


# Bias the studies' cells from the buffer's stage at the library's swing, and judge the benches' runs by the bias cell
LOOP = Loop(buf.CIRCUIT)
CELL = BiasCell()
LINES = LOOP.lines
nodeset = LOOP.nodeset
target = LOOP.target
check = LOOP.check


def startup_deck(corner, loop=LOOP):
    """The loop alone, held at VBN = 0 V for its operating point and then let go."""
    lines = [f"* replica loop started from VBN = 0 V at {corner.name}"] + ngspice.header(corner)
    lines += [f"vdd VDD 0 {corner.vdd}", "vss VSS 0 0"] + loop.lines + [".ic v(VBN)=0"]
    control = [*ngspice.transient(f"{STARTUP_STEP_NS}n", f"{STARTUP_NS}n"),
               "meas tran vbn_start find v(VBN) at=0",
               f"let difference = {DIFFERENCE}",
               f"meas tran difference_end find difference at={STARTUP_NS}n",
               f"meas tran vbn_end find v(VBN) at={STARTUP_NS}n"]
    return "\n".join(lines + ngspice.control(control))


def startup(corner, folder, loop=LOOP):
    """Start the loop from VBN = 0 V and return VBN at the start and the replica's output at the end, checked."""
    output = ngspice.simulate(f"replica {corner.name}: start from VBN = 0 V", startup_deck(corner, loop), folder)
    found = ngspice.values(output, ["vbn_start", "difference_end", "vbn_end"])
    if abs(found["vbn_start"]) > 1e-3:
        raise FixtureError(f"the loop starts from VBN = {found['vbn_start']:.3f} V, not 0 V")
    loop.check(found["difference_end"], corner.vdd, f"{STARTUP_NS:g} ns after starting from VBN = 0 V")
    return found
