# Corners of the library
from dataclasses import dataclass

from satlink import UnknownName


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
        """Low level of a CML signal: VDD less the swing of 0.28 VDD."""
        return round(0.72 * self.vdd, 6)


CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 25, "typ"),
    "ss": Corner("ss", "ss", 1.08, 125, "wcs"),
}

# Fixed bias until satlink_bias_1 exists: a reference current into a diode-connected copy of the tail
FIXTURE = [
    "iref VDD VBN 224u",
    "xref VBN VBN VSS VSS sg13_lv_nmos w=3.6u l=0.5u ng=2",
]


def corner(name):
    if name not in CORNERS:
        raise UnknownName(f"unknown corner '{name}'; the library has {', '.join(CORNERS)}")
    return CORNERS[name]
