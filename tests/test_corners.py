# Tests of the library corners
import pytest

from satlink import corners


def test_unknown_corner_fails():
    with pytest.raises(KeyError, match="unknown corner 'nokit'"):
        corners.corner("nokit")


@pytest.mark.parametrize("name, low", [("tt", 0.84), ("ss", 0.756)])
def test_cml_low_level_is_070_vdd(name, low):
    corner = corners.corner(name)

    assert corner.low == pytest.approx(0.70 * corner.vdd)
    assert corner.low == pytest.approx(low)
