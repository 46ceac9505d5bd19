# Tests of band placement
import pytest

from satlink import place
from satlink.circuit import Mos


@pytest.mark.parametrize("width, fingers", [(4.0, 3), (24.0, 14), (1.001, 1)])
def test_finger_off_the_grid_is_refused_before_drawing(width, fingers):
    print(f"placing a pair of {width} um in {fingers} fingers")
    device = Mos("M1", "nmos", d="Y_N", g="A", s="T", w=width, l=0.13, ng=fingers)

    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        place.LowerBand(None).mos(device, 0.55)


@pytest.mark.parametrize("width, fingers", [(4.02, 3), (24.01, 14), (1.89, 1)])
def test_finger_on_the_grid_reaches_the_canvas(width, fingers):
    # A band without a canvas fails only once it draws, so the checks before drawing passed
    print(f"placing a pair of {width} um in {fingers} fingers")
    device = Mos("M1", "nmos", d="Y_N", g="A", s="T", w=width, l=0.13, ng=fingers)

    with pytest.raises(AttributeError):
        place.LowerBand(None).mos(device, 0.55)


def test_finger_longer_than_the_band_is_refused():
    print("placing a 1.9 um finger")
    device = Mos("M1", "nmos", d="Y_N", g="A", s="T", w=1.9, l=0.13, ng=1)

    with pytest.raises(ValueError, match="does not fit under the NWell band"):
        place.LowerBand(None).mos(device, 0.55)


class Drawn:
    """A placed PCell's shapes, as the kit's PMOS PCell draws them: its first stripes twice."""

    def __init__(self, stripes):
        from satlink.layout import Box
        self.metal = [Box(x, 0.0, x + 0.16, 1.6) for x in stripes]
        self.activ = Box(0.0, 0.0, stripes[-1] + 0.23, 1.6)

    def extent(self, layer):
        return self.activ

    def boxes(self, layer):
        return self.metal


def test_stripes_drawn_twice_count_once_so_sources_and_drains_alternate():
    placed = place.MosPlaced(Drawn([0.07, 0.07, 0.95, 0.95, 1.83, 2.71]), None)
    assert [round(stripe.x1, 2) for stripe in placed.source] == [0.07, 1.83]
    assert [round(stripe.x1, 2) for stripe in placed.drain] == [0.95, 2.71]
