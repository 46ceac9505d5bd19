# ngspice runs
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from satlink import SatlinkError, tech

SPICEINIT = tech.KIT / "libs.tech" / "ngspice" / ".spiceinit"
# Bound every run by a count of steps, with a wall-clock guard only against a hung process
GUARD_SECONDS = 600
FAILED = re.compile(r"^\s*(Error|error):", re.M)
COMPLAINT = re.compile(r"^\s*(error\b.*)$", re.I | re.M)


class SimulationError(SatlinkError, RuntimeError):
    pass


def header(corner):
    return [
        f".lib cornerMOSlv.lib {corner.mos_lib}",
        f".lib cornerRES.lib {corner.res_lib}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        ".option method=gear",
    ]


def complaint(output):
    """ngspice's first error line, or else its last line."""
    found = COMPLAINT.search(output)
    if found:
        return " ".join(found.group(1).split())
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def run(deck, folder):
    """Run one deck in its own folder on one thread and return its output."""
    tech.require_kit()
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
    if done.returncode != 0 or FAILED.search(output):
        raise SimulationError(f"ngspice failed in {folder}: {complaint(output)}")
    return output


def simulate(label, deck, folder, stream=None):
    """Run one deck and print a line as it starts and as it ends."""
    stream = stream or sys.stdout
    print(f"{label} started", file=stream, flush=True)
    start = time.monotonic()
    try:
        output = run(deck, folder)
    except SimulationError:
        print(f"{label} failed after {time.monotonic() - start:.1f} s", file=stream, flush=True)
        raise
    print(f"{label} ended in {time.monotonic() - start:.1f} s", file=stream, flush=True)
    return output


def values(output, names):
    """Read 'name = number' lines, each name printed once as a finite number."""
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


def table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, each name once, every value finite."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path} is empty")
    heads = lines[0].split()
    columns = {}
    for name in names:
        if heads.count(name) != 1:
            raise SimulationError(f"{path}: {name} heads {heads.count(name)} columns, not one")
        columns[name] = heads.index(name)
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError as error:
            raise SimulationError(f"{path} line {number} is not numbers: {line.strip()[:60]}") from error
        if len(row) != len(heads) or not all(math.isfinite(value) for value in row):
            raise SimulationError(f"{path} line {number} holds {len(row)} values, not {len(heads)} finite ones")
        rows.append(row)
    if len(rows) < 2:
        raise SimulationError(f"{path} holds {len(rows)} rows of values")
    return {name: [row[column] for row in rows] for name, column in columns.items()}
