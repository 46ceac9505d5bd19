# Tests of the library corners
import pytest

from satlink import corners


def test_unknown_corner_fails():
    with pytest.raises(KeyError, match="unknown corner 'nokit'"):
        corners.corner("nokit")


@pytest.mark.parametrize("name, low", [("tt", 0.864), ("ss", 0.7776)])
def test_cml_low_level_is_072_vdd(name, low):
    corner = corners.corner(name)

    assert corner.low == pytest.approx(0.72 * corner.vdd)
    assert corner.low == pytest.approx(low)
