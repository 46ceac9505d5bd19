# Circuit of a cell
from dataclasses import dataclass, field

from satlink import SatlinkError

# Name substrate and models
SUBSTRATE = "sub!"
MOS_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Copy typical rppd values (ohm/sq, ohm um, um)
RPPD_SHEET = 260.0
RPPD_CONTACT = 35.0
RPPD_WIDTH_GAIN = 0.006


class CircuitError(SatlinkError, ValueError):
    pass


def number(value):
    """Format a length in um as a SPICE value with a u suffix."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


@dataclass
class Mos:
    """A MOS transistor of the kit, w and l in um."""
    name: str
    kind: str
    d: str
    g: str
    s: str
    w: float
    l: float
    ng: int = 1
    b: str = SUBSTRATE

    def check(self):
        if self.kind not in MOS_MODELS:
            raise CircuitError(f"{self.name}: unknown MOS kind '{self.kind}'")
        if self.w <= 0 or self.l < 0.13 or self.ng < 1:
            raise CircuitError(f"{self.name}: size w={self.w} l={self.l} ng={self.ng} is not drawable")
        if self.w / self.ng < 0.15:
            raise CircuitError(f"{self.name}: finger width {self.w / self.ng:.3f} um is under 0.15 um")

    @property
    def nets(self):
        return [self.d, self.g, self.s, self.b]

    def spice(self):
        model = MOS_MODELS[self.kind]
        return f"X{self.name} {self.d} {self.g} {self.s} {self.b} {model} w={number(self.w)} l={number(self.l)} ng={self.ng}"


@dataclass
class Rppd:
    """An rppd resistor of the kit, w and l in um."""
    name: str
    a: str
    b: str
    w: float
    l: float
    bn: str = SUBSTRATE

    def check(self):
        if self.w < 0.5 or self.l < 0.5:
            raise CircuitError(f"{self.name}: rppd w={self.w} l={self.l} is under 0.5 um")

    @property
    def nets(self):
        return [self.a, self.b, self.bn]

    @property
    def ohms(self):
        """Typical resistance, as the kit's model computes it."""
        return RPPD_SHEET * self.l / (self.w + RPPD_WIDTH_GAIN) + 2 * RPPD_CONTACT / self.w

    def spice(self):
        return f"X{self.name} {self.a} {self.b} {self.bn} rppd w={number(self.w)} l={number(self.l)} b=0"


@dataclass
class Tap:
    """A ptap1 or ntap1 tie, w by l um of Activ."""
    name: str
    kind: str
    net: str
    w: float
    l: float

    def check(self):
        if self.kind not in ("ptap1", "ntap1"):
            raise CircuitError(f"{self.name}: unknown tap kind '{self.kind}'")
        if self.w < 0.3 or self.l < 0.3:
            raise CircuitError(f"{self.name}: tap {self.w} by {self.l} um is under the kit's 0.3 um")
        if self.kind == "ntap1" and self.w < 1.0:
            raise CircuitError(f"{self.name}: an ntap1 must be at least 1 um wide (NBL.a)")

    @property
    def body(self):
        return SUBSTRATE if self.kind == "ptap1" else "well"

    @property
    def nets(self):
        return [self.net]

    @property
    def area(self):
        """Tie area in square um."""
        return round(self.w * self.l, 6)

    @property
    def perimeter(self):
        """Tie perimeter in um."""
        return round(2 * (self.w + self.l), 6)

    def spice(self):
        area = f"{self.area:.6f}".rstrip("0").rstrip(".")
        perimeter = f"{self.perimeter:.6f}".rstrip("0").rstrip(".")
        return f"R{self.name} {self.net} {self.body} {self.kind} A={area}p P={perimeter}u"


# Name the supply directions
SUPPLIES = {"VDD": "power", "VSS": "ground"}


@dataclass
class Circuit:
    """A cell's ports and devices."""
    name: str
    ports: list
    devices: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    inouts: list = field(default_factory=list)

    def direction(self, port):
        """Direction of a port, which is power, ground, output, inout or input."""
        if port not in self.ports:
            raise CircuitError(f"{self.name}: no port {port}")
        if port in SUPPLIES:
            return SUPPLIES[port]
        if port in self.inouts:
            return "inout"
        return "output" if port in self.outputs else "input"

    def device(self, name):
        """The device of a given name."""
        for each in self.devices:
            if each.name == name:
                return each
        raise CircuitError(f"{self.name}: no device {name}")

    def check(self):
        # Reject repeated names
        names = [each.name for each in self.devices]
        if len(set(names)) != len(names):
            raise CircuitError(f"{self.name}: device names repeat")
        if len(set(self.ports)) != len(self.ports):
            raise CircuitError(f"{self.name}: port names repeat")

        # Check devices, collect nets
        used = set()
        for each in self.devices:
            each.check()
            used.update(each.nets)

        # Check ports against devices
        for kind, named in (("outputs", self.outputs), ("inouts", self.inouts)):
            stray = [port for port in named if port not in self.ports]
            if stray:
                raise CircuitError(f"{self.name}: {kind} {stray} are not ports")
        both = [port for port in self.inouts if port in self.outputs]
        if both:
            raise CircuitError(f"{self.name}: ports {both} are both outputs and inouts")
        missing = [port for port in self.ports if port not in used]
        if missing:
            raise CircuitError(f"{self.name}: ports {missing} reach no device")

        # Require a substrate tie
        kinds = {each.kind for each in self.devices if isinstance(each, Tap)}
        if "ptap1" not in kinds:
            raise CircuitError(f"{self.name}: the substrate holds no ptap1")
        return self

    def spice(self, generator="satlink.writers.spice"):
        """The cell's schematic as a SPICE subcircuit."""
        self.check()
        lines = [
            f"* {self.name} schematic",
            f"* Generated by {generator} from satlink/cells; do not edit.",
            f".subckt {self.name} {' '.join(self.ports)}",
        ]
        lines += [each.spice() for each in self.devices]
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)
