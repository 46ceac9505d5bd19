# Corners of the library
from dataclasses import dataclass

from satlink import UnknownName

# Swing of the library's CML levels, which the replica bias holds at a chain's fixed point
SWING_OF_VDD = 0.30


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str

    @property
    def mos_lib(self):
        return f"mos_{self.process}"

    @property
    def res_lib(self):
        return {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}[self.res]

    @property
    def low(self):
        """Low level of a CML signal: VDD less the swing of 0.30 VDD."""
        return round((1 - SWING_OF_VDD) * self.vdd, 6)


CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 25, "typ"),
    "ss": Corner("ss", "ss", 1.08, 125, "wcs"),
}


def corner(name):
    if name not in CORNERS:
        raise UnknownName(f"unknown corner '{name}'; the library has {', '.join(CORNERS)}")
    return CORNERS[name]
