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


def test_refresh_views_with_one_view_missing_copies_nothing(tmp_path):
    # Build every view but one
    for committed, built in build.VIEWS.items():
        (tmp_path / committed).mkdir()
        (tmp_path / built).mkdir(parents=True, exist_ok=True)
        for name in build.view_files()[committed]:
            (tmp_path / built / name).write_text(f"built {name}\n")
    (tmp_path / "build" / "lib" / "satlink_ss.lib").unlink()

    with pytest.raises(FileNotFoundError, match="build/lib/satlink_ss.lib is not built; run make first"):
        build.refresh_views(tmp_path)

    assert not any(path.is_file() for committed in build.VIEWS for path in (tmp_path / committed).iterdir())


def test_refresh_views_copies_every_view(tmp_path, capsys):
    for committed, built in build.VIEWS.items():
        (tmp_path / committed).mkdir()
        (tmp_path / built).mkdir(parents=True, exist_ok=True)
        for name in build.view_files()[committed]:
            (tmp_path / built / name).write_text(f"built {name}\n")

    build.refresh_views(tmp_path)

    assert (tmp_path / "lib" / "satlink_ss.lib").read_text() == "built satlink_ss.lib\n"
    assert len(capsys.readouterr().out.splitlines()) == sum(len(names) for names in build.view_files().values())


def test_parser_reports_usage_error_in_one_line(capsys):
    with pytest.raises(SystemExit) as done:
        build.main(["nosuch"])

    assert done.value.code == 2
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith("python -m satlink.build: argument step: invalid choice: 'nosuch'")


def test_parser_without_step_lists_every_step_in_one_line(capsys):
    with pytest.raises(SystemExit) as done:
        build.main([])

    assert done.value.code == 2
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith("python -m satlink.build: the following arguments are required: step")
    assert f"usage: python -m satlink.build [-h] {{{','.join(build.STEPS)}}} [names ...]" in line
