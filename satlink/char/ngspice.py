# ngspice runs
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from satlink import tech

SPICEINIT = tech.KIT / "libs.tech" / "ngspice" / ".spiceinit"
# Bound every run by a count of steps, with a wall-clock guard only against a hung process
GUARD_SECONDS = 600


class SimulationError(RuntimeError):
    pass


def header(corner):
    return [
        f".lib cornerMOSlv.lib {corner.mos_lib}",
        f".lib cornerRES.lib {corner.res_lib}",
        f".temp {corner.temp}",
        ".option method=gear",
    ]


def run(deck, folder):
    """Run one deck in its own folder on one thread and return its output."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(tech.PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice in {folder} did not finish") from error
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0 or re.search(r"^\s*(Error|error):", output, re.M):
        raise SimulationError(f"ngspice failed in {folder} (see run.log)")
    return output


def values(output, names):
    """Read 'name = number' lines; every name must be there once and be a number."""
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.M | re.I)
        if len(matches) != 1:
            raise SimulationError(f"{name} printed {len(matches)} times, not once")
        try:
            found[name] = float(matches[0])
        except ValueError as error:
            raise SimulationError(f"{name} = {matches[0]} is not a number") from error
        if not math.isfinite(found[name]):
            raise SimulationError(f"{name} = {matches[0]} is not a finite number")
    return found
