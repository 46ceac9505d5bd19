# Kit LVS of the taps
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from satlink import SatlinkError, cli, tech

# Name the script and models
KIT_LVS = tech.KLAYOUT_TECH / "tech" / "lvs" / "run_lvs.py"
TAP_KINDS = ("ptap1", "ntap1")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")

# Match the kit's log lines
MATCHED = "Congratulations! Netlists match."
DIFFERENT = "ERROR : Netlists don't match"
FINISHED = "LVS Total Run time"


class TapCheckError(SatlinkError, RuntimeError):
    pass


@dataclass
class TapPair:
    """A tap's schematic and layout parameters and their comparison."""
    kind: str
    name: str
    status: str
    schematic: dict = field(default_factory=dict)
    layout: dict = field(default_factory=dict)

    def describe(self):
        """One tap in words, with the layout's values where they differ."""
        if not self.layout:
            return f"{self.kind} {self.name} has no layout device"
        if not self.schematic:
            return f"layout {self.kind} with A {self.layout['A']:g} P {self.layout['P']:g} has no schematic device"
        text = f"{self.kind} {self.name} A {self.schematic['A']:g} P {self.schematic['P']:g}"
        if self.status == "Match":
            return text
        return f"{text} against layout A {self.layout['A']:g} P {self.layout['P']:g} ({self.status})"


@dataclass
class Result:
    """The kit's LVS verdict on one cell and its taps."""
    cell: str
    matched: bool
    reason: str
    taps: list = field(default_factory=list)
    transistors: int = 0
    mos_devices: int = 0

    def line(self):
        """The cell's progress line."""
        taps = ", ".join(tap.describe() for tap in self.taps) or "no taps compared"
        verdict = "match" if self.matched else f"FAIL, {self.reason}"
        return f"taps: {self.cell} {verdict}; {taps}"

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TapCheckError(f"no tap result {path}; run python -m satlink.taps lvs first")
        try:
            data = json.loads(path.read_text())
            data["taps"] = [TapPair(**tap) for tap in data["taps"]]
            return cls(**data)
        except (ValueError, KeyError, TypeError) as error:
            raise TapCheckError(f"{path} is no tap result ({error})") from error


def kit_netlist(text, source="schematic"):
    """Rewrite a schematic for the kit's LVS, with M and R lines in place of X calls of device models."""
    # Rewrite device calls
    lines = []
    for number, raw in joined_lines(text):
        words = raw.split()
        if not words:
            continue
        head = words[0].lower()
        if head in (".subckt", ".ends"):
            lines.append(raw)
        elif head.startswith("x") and len(words) >= 6 and words[5].lower() in MOS_MODELS:
            lines.append(" ".join(["M" + words[0][1:]] + words[1:]))
        elif head.startswith("x") and len(words) >= 5 and words[4].lower() in RESISTOR_MODELS:
            lines.append(" ".join(["R" + words[0][1:]] + words[1:]))
        elif head.startswith("r") and len(words) >= 4 and words[3].lower() in TAP_KINDS:
            lines.append(raw)
        else:
            raise TapCheckError(f"{source}:{number}: unparsed line '{raw.strip()}'")

    # Require a subcircuit
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise TapCheckError(f"{source}: no .subckt")
    return "\n".join(lines) + "\n"


def joined_lines(text):
    """Lines with their continuations joined, each with its first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        # Drop comments first, because a continuation may follow one
        if line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise TapCheckError(f"line {number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def devices(netlist):
    """MOS devices and their fingers in a kit-form netlist."""
    count = fingers = 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("M"):
            count += 1
            found = re.search(r"\bng=(\d+)", line, re.I)
            fingers += int(found.group(1)) if found else 1
    return count, fingers


def draws_nwell(gds, cell):
    """Whether the cell's layout draws NWell, in its own shapes or its sub cells'."""
    # Read the cell
    layout = db.Layout()
    cli.read_file(layout.read, gds, TapCheckError, f"the layout {gds} can't be read")
    top = layout.cell(cell)
    if top is None:
        raise TapCheckError(f"the layout {gds} holds no cell {cell}")

    # Look for NWell shapes
    index = layout.find_layer(*tech.LAYERS["NWell"])
    return index is not None and not top.begin_shapes_rec(index).at_end()


def tap_counts(circuit):
    """The number of each tap kind in one side's circuit, none when the side has no circuit."""
    kinds = [device.device_class().name.lower() for device in circuit.each_device()] if circuit else []
    return {kind: kinds.count(kind) for kind in TAP_KINDS}


def missing_ties(layout, schematic, nwell):
    """The ties that a cell lacks, from each side's tap counts and whether its layout draws NWell."""
    faults = []
    required = ("ptap1", "ntap1") if nwell else ("ptap1",)
    for kind in required:
        # Name the sides without the tap
        sides = [side for side, counts in (("layout", layout), ("schematic", schematic)) if counts[kind] == 0]
        if not sides:
            continue
        holder = "the layout and the schematic hold" if len(sides) == 2 else f"the {sides[0]} holds"
        faults.append(f"{'the layout draws NWell, but ' if kind == 'ntap1' else ''}{holder} no {kind}")
    return faults


def judge(cell, lvsdb, log, nwell):
    """Judge a cell by its ties and by the kit's comparison, whose layout log and cross-reference must both say match."""
    # Read the verdict in the log
    lvsdb, log = Path(lvsdb), Path(log)
    if not log.is_file():
        raise TapCheckError(f"the kit's LVS wrote no log {log.name}")
    text = log.read_text(errors="replace")
    said_match = MATCHED in text
    said_different = DIFFERENT in text
    if FINISHED not in text or said_match == said_different:
        raise TapCheckError(f"the kit's log {log.name} is truncated or garbled: it gives no single verdict and end line")
    if not lvsdb.is_file():
        raise TapCheckError(f"the kit's LVS wrote no result {lvsdb.name}")

    # Find the cell's comparison
    lvs = db.LayoutVsSchematic()
    cli.read_file(lvs.read, lvsdb, TapCheckError, f"the kit's result {lvsdb.name} can't be read")
    xref = lvs.xref()
    pairs = [pair for pair in xref.each_circuit_pair() if pair.first() and pair.first().name == cell]
    if len(pairs) != 1:
        raise TapCheckError(f"the kit's result {lvsdb.name} holds no comparison of {cell}")
    [pair] = pairs

    # Sort taps from others
    taps, others = [], []
    for devices_pair in xref.each_device_pair(pair):
        tap = tap_pair(devices_pair)
        if tap:
            taps.append(tap)
        elif str(devices_pair.status()) != "Match":
            others.append(devices_pair)
    taps.sort(key=lambda tap: (tap.kind, tap.name))

    # Cross-check log and result
    circuit_status = str(pair.status())
    kit_matched = circuit_status == "Match" and not others and all(tap.status == "Match" for tap in taps)
    if kit_matched != said_match:
        raise TapCheckError(f"the kit's log says {'match' if said_match else 'no match'} but its result says {circuit_status}")
    faults = []
    if not kit_matched:
        faults.append(f"the kit's LVS finds the netlists different ({circuit_status}), although its script exits 0")

    # Name taps on one side only
    faults += [tap.describe() for tap in taps if not tap.layout or not tap.schematic]
    if others:
        faults.append(f"{len(others)} other device pairs differ")

    # Require the cell's ties, because the kit's comparison passes a tie that both sides lack
    faults += missing_ties(tap_counts(pair.first()), tap_counts(pair.second()), nwell)
    return Result(cell, not faults, ", and ".join(faults), taps)


def tap_pair(pair):
    """A tap's schematic and layout devices, or None for a pair of other devices."""
    layout, schematic = pair.first(), pair.second()

    # Skip devices other than taps
    kind = (layout or schematic).device_class().name.lower()
    if kind not in TAP_KINDS:
        return None

    def parameters(device):
        return {name: round(device.parameter(name), 6) for name in ("A", "P")} if device else {}

    # Prefer the schematic's name
    name = (schematic or layout).expanded_name()
    return TapPair(kind, name, str(pair.status()), parameters(schematic), parameters(layout))


def run(cell, gds, schematic, folder, script=KIT_LVS):
    """Run the kit's LVS on one cell in its own folder and judge the comparison."""
    # Empty the run folder first, so that a failed run leaves no earlier result behind
    gds, schematic, folder = Path(gds), Path(schematic), Path(folder)
    if folder.exists():
        shutil.rmtree(folder)

    # Check and convert inputs
    if not gds.is_file():
        raise TapCheckError(f"no layout {gds}; run make cells first")
    if not schematic.is_file():
        raise TapCheckError(f"no schematic {schematic}")
    if not Path(script).is_file():
        raise TapCheckError(f"no kit LVS script {script}; is PDK_ROOT ({tech.PDK_ROOT}) the kit's root?")
    folder.mkdir(parents=True)
    netlist = kit_netlist(schematic.read_text(), str(schematic))
    nwell = draws_nwell(gds, cell)

    # Write the kit-form schematic
    cdl = folder / f"{cell}.cdl"
    cdl.write_text(netlist)
    results = folder / "kit"

    # Count devices and fingers
    mos_devices, transistors = devices(netlist)

    # Run the kit's script with no time limit, because a valid run on a loaded machine can be slow.
    # The kit's sg13g2.lvs sets neither max_depth nor max_branch_complexity, so KLayout's netlist compare
    # keeps its defaults, a search depth of 500 and no limit on branch complexity.
    command = [sys.executable, str(script), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}",
               f"--run_dir={results.resolve()}", f"--topcell={cell}"]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run_lvs.out", "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)

    # Judge and save
    if done.returncode != 0:
        tail = (folder / "run_lvs.out").read_text(errors="replace").strip().splitlines()[-1:] or ["no output"]
        result = Result(cell, False, f"the kit's LVS exited {done.returncode}: {tail[0].strip()}")
    else:
        try:
            result = judge(cell, results / f"{gds.stem}.lvsdb", results / f"{gds.stem}.log", nwell)
        except TapCheckError as error:
            result = Result(cell, False, str(error))
    result.mos_devices, result.transistors = mos_devices, transistors
    result.save(folder / "taps.json")
    return result
