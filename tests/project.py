# A copy of the project for commands that must fail cleanly
import hashlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

from common import CASES, ROOT

NETLISTS = CASES / "netlists"


def tracked_files():
    """Files of the tree that git tracks or would track, the tests left out."""
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.splitlines()
    return [name for name in listed if not name.startswith("tests/") and (ROOT / name).is_file()]


def copy_project(folder):
    """Copy the project into folder, with an empty folder nokit beside it that holds no kit."""
    project = Path(folder) / "project"
    for name in tracked_files():
        target = project / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    (Path(folder) / "nokit").mkdir()
    return project


def digest(project):
    """Hash of every file outside build/, so that a test sees any committed file written."""
    found = {}
    for path in sorted(Path(project).rglob("*")):
        relative = path.relative_to(project)
        if path.is_file() and relative.parts[0] != "build":
            found[str(relative)] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


def environment(project, kit=True, **extra):
    """Environment of a command in the copy, with the real kit or PDK_ROOT on the folder nokit."""
    env = dict(os.environ)
    root = env.get("PDK_ROOT", "/opt/pdk") if kit else str(Path(project).parent / "nokit")
    env.update(PDK_ROOT=root, KLAYOUT_PATH=f"{root}/ihp-sg13g2/libs.tech/klayout", PYTHON=sys.executable, JOBS="2")
    env.update(extra)
    return env


def run(project, command, env):
    print(f"running {' '.join(command)}", flush=True)
    return subprocess.run(command, cwd=project, env=env, capture_output=True, text=True)


def failure_line(done, prefix, stream="stderr"):
    """The one line of a failed command that starts with its prefix; no traceback may stand in its output."""
    text = done.stdout + done.stderr
    assert done.returncode != 0, text
    assert "Traceback" not in text, text
    lines = [line for line in getattr(done, stream).splitlines() if line.startswith(prefix)]
    assert len(lines) == 1, text
    return lines[0]
