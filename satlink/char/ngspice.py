# ngspice runs
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

from satlink import SatlinkError, tech

# Keep progress lines of threads whole
PROGRESS = threading.Lock()
SPICEINIT = tech.KIT / "libs.tech" / "ngspice" / ".spiceinit"
# Name the kit's files that every run loads: the set-up, the OSDI models that it loads and the corner libraries
KIT_FILES = [".spiceinit", "osdi/psp103.osdi", "osdi/psp103_nqs.osdi", "osdi/r3_cmc.osdi", "osdi/mosvar.osdi",
             "models/cornerMOSlv.lib", "models/cornerRES.lib"]
FAILED = re.compile(r"^\s*(Error|error):", re.M)
COMPLAINT = re.compile(r"^\s*(error\b.*)$", re.I | re.M)

# Solve on one thread, because ngspice ignores OMP_NUM_THREADS and its idle threads spin on a loaded machine
ONE_THREAD = "set num_threads=1"
# Solve with KLU, which gave the same figures to the printed digit and ran a chain deck 1.3 times faster; a deck
# on which its operating point fails passes klu=False to control
KLU = "option klu"

# Bound a transient by a count of time points, never by seconds: ten for each maximum step of its span, where the
# project's runs take 1.1 to 1.3, while the operating point is bounded by ngspice's own iteration and stepping counts
POINTS_A_STEP = 10
STOPPED = re.compile(r"condition met: stop\s+after\s+(\d+)")
TRANSIENT = re.compile(r"^\s*tran\s", re.I)
LIMIT = re.compile(r"^\s*stop\s+after\s+(\d+)\s*$", re.I)
DELETE = re.compile(r"^\s*delete\s+all\s*$", re.I)
RESUME = re.compile(r"^\s*resume\s*$", re.I)


class SimulationError(SatlinkError, RuntimeError):
    pass


def require_kit():
    """Fail unless PDK_ROOT holds every file of the kit that a run loads."""
    tech.require_kit()
    folder = tech.KIT / "libs.tech" / "ngspice"
    for name in KIT_FILES:
        if not (folder / name).is_file():
            raise SimulationError(f"PDK_ROOT={tech.PDK_ROOT} holds no IHP SG13G2 kit (no {folder.relative_to(tech.PDK_ROOT) / name})")


def header(corner):
    return [
        f".lib cornerMOSlv.lib {corner.mos_lib}",
        f".lib cornerRES.lib {corner.res_lib}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        ".option method=gear",
    ]


def seconds(text):
    """A time such as 2p or 14.7753n in seconds."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)s?", text.strip())
    if not found:
        raise SimulationError(f"{text!r} is not a time")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def points(step, stop, max_step=None):
    """The count of time points that limits a transient from 0 to stop: POINTS_A_STEP a maximum step.

    Times are ngspice's words, such as 2p and 14.7753n. Without max_step ngspice steps at most by the lesser of
    step and a fiftieth of the span, and the limit counts the same way.
    """
    span = seconds(stop)
    largest = seconds(max_step) if max_step else min(seconds(step), span / 50)
    if not 0 < largest <= span:
        raise SimulationError(f"a transient to {stop} with steps of {max_step or step} is no run")
    return math.ceil(round(POINTS_A_STEP * span / largest, 6))


def transient(step, stop, max_step=None):
    """Control lines of a transient from 0 to stop, limited to its count of time points."""
    return [f"stop after {points(step, stop, max_step)}", f"tran {step} {stop}" + (f" 0 {max_step}" if max_step else "")]


def control(commands, klu=True):
    """A deck's control section and end, solved on one thread, with KLU unless told otherwise."""
    return [".control", ONE_THREAD, *([KLU] if klu else []), *commands, ".endc", ".end", ""]


def check_deck(deck):
    """Fail unless the deck runs on one thread and every transient carries its count limit.

    A 'stop after' count must stand before each tran and resume, and again after each 'delete all', which removes it.
    """
    lines = deck.splitlines()
    if ".control" not in lines or ".endc" not in lines:
        raise SimulationError("the deck has no .control section")
    commands = lines[lines.index(".control") + 1:lines.index(".endc")]
    if ONE_THREAD not in commands:
        raise SimulationError(f"the deck's control section lacks '{ONE_THREAD}'")
    limited = False
    for line in commands:
        if LIMIT.match(line):
            limited = True
        elif DELETE.match(line):
            limited = False
        elif (TRANSIENT.match(line) or RESUME.match(line)) and not limited:
            raise SimulationError(f"the deck's '{line.strip()}' has no 'stop after' count before it")


def complaint(output):
    """ngspice's first error line, or else its last line."""
    found = COMPLAINT.search(output)
    if found:
        return " ".join(found.group(1).split())
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def run(deck, folder):
    """Run one deck in its own folder on one thread and return its output."""
    require_kit()
    check_deck(deck)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(tech.KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(tech.PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0 or FAILED.search(output):
        raise SimulationError(f"ngspice failed in {folder}: {complaint(output)}")
    stopped = STOPPED.search(output)
    if stopped:
        raise SimulationError(f"ngspice in {folder} stopped a transient at its limit of {stopped.group(1)} time points")
    return output


def simulate(label, deck, folder, stream=None):
    """Run one deck and print a line as it starts and as it ends."""
    stream = stream or sys.stdout
    require_kit()
    say(stream, f"{label} started")
    start = time.monotonic()
    try:
        output = run(deck, folder)
    except Exception:
        say(stream, f"{label} failed after {time.monotonic() - start:.1f} s")
        raise
    say(stream, f"{label} ended in {time.monotonic() - start:.1f} s")
    return output


def say(stream, line):
    """Write a progress line whole, so that runs side by side never split each other's lines."""
    with PROGRESS:
        stream.write(line + "\n")
        stream.flush()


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
