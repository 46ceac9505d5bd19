# Tests of the build steps
import pytest

from satlink import build


def test_refresh_views_of_empty_build_fails(tmp_path):
    # Make empty view folders
    for committed, built in build.VIEWS.items():
        (tmp_path / committed).mkdir()
        (tmp_path / built).mkdir(parents=True)

    with pytest.raises(FileNotFoundError, match="nothing built in build/spice; run make first"):
        build.refresh_views(tmp_path)
