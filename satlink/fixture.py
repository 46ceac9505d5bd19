# Ideal replica bias
import math

from satlink import SatlinkError
from satlink.cells import buf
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

NETS = {"A": "VDD", "A_N": "rep_a_n", "Y": "rep_y", "Y_N": "rep_y_n", "T": "rep_t", "VSS": "rep_s",
        "VBN": "VBN", "VDD": "VDD", "sub!": "VSS"}


class FixtureError(SatlinkError, ValueError):
    pass


def share(value):
    """Write a share of VDD with two decimals where that is exact."""
    return f"{value:.2f}" if abs(100 * value - round(100 * value)) < 1e-9 else f"{value:g}"


class Loop:
    """An ideal replica loop on a copy of a gate's stage, holding its differential output at a share of VDD."""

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
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
            raise FixtureError(f"replica output {when}: VDD {vdd!r} is not a finite positive number")
        aim = self.target(vdd)
        if isinstance(difference, bool) or not isinstance(difference, (int, float)) or not math.isfinite(difference):
            raise FixtureError(f"replica output {when} is {difference!r}, not a number")
        error = (difference - aim) / aim
        if abs(error) > TOLERANCE:
            raise FixtureError(f"replica output {when} is {1000 * difference:.1f} mV, {100 * error:+.2f}% from its target {1000 * aim:.1f} mV")
        return difference


# Bias the library's cells from the buffer's stage at the library's swing
LOOP = Loop(buf.CIRCUIT)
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
