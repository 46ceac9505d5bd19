# Speed study of the gate
import argparse
import itertools
import json
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from satlink import SatlinkError, corners, fixture, place
from satlink.benches import cml, measure
from satlink.cells import buf
from satlink.char import ngspice
from satlink.circuit import Circuit, Mos, Rppd

CELL = "satlink_buf_1"
LOAD_W = 0.5

# Model each finger as the extraction lists it, with the kit's outer and shared diffusion lengths
OUTER_UM = 0.34
SHARED_UM = 0.38
FINGER_MAX_UM = round(place.GATE_TOP - place.MOS_BOTTOM, 6)

# Sweep the pair, load, swing and tail; the replica sets the current from the load and the swing
PAIRS = [(3.6, 2), (4.0, 3), (4.0, 4), (4.8, 3), (4.8, 4)]
LOADS = [2.6, 2.78, 3.0]
FRACTIONS = [0.28, 0.30, 0.33]
TAILS = [(16.0, 10), (24.0, 14)]
TAIL_L = 0.3

# Start each corner's fmax search from the drawn buffer's figures; a start further off costs only more runs
START_GHZ = {"tt": 5.47, "ss": 3.66}

# Rules of the gate
LEAST_STEERING_PCT = 95
LEAST_MARGIN_MV = 50
MOST_TAIL_UA = 265
MOST_TERM_PCT = 2
SWING_MV = (250, 400)
SIGMAS = 3
MOST_DELAY_PS = 30

# Draw mismatch with fixed seeds on the DC chain
SAMPLES = 16
# Draw mismatch and run tt on the fastest points at ss in batches of this many
FINALISTS = 4


class StudyError(SatlinkError, RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    pair_w: float
    pair_fingers: int
    load_l: float
    fraction: float
    tail_w: float
    tail_fingers: int
    tail_l: float = TAIL_L

    @property
    def name(self):
        return (f"pair {self.pair_w:g}/{self.pair_fingers}, load l {self.load_l:g}, {self.fraction:.2f} VDD, "
                f"tail {self.tail_w:g}/{self.tail_fingers} l {self.tail_l:g}")

    @property
    def tag(self):
        return f"p{self.pair_w:g}x{self.pair_fingers}_r{self.load_l:g}_s{self.fraction:.2f}_t{self.tail_w:g}x{self.tail_fingers}l{self.tail_l:g}"

    def drawable(self):
        """Whether every finger fits the lower band."""
        return max(self.pair_w / self.pair_fingers, self.tail_w / self.tail_fingers) <= FINGER_MAX_UM + 1e-9

    def circuit(self):
        """The stage's schematic at this point, in the buffer's ports and device names."""
        devices = [
            Mos("M1", "nmos", d="Y_N", g="A", s="T", w=self.pair_w, l=0.13, ng=self.pair_fingers),
            Mos("M2", "nmos", d="Y", g="A_N", s="T", w=self.pair_w, l=0.13, ng=self.pair_fingers),
            Mos("M3", "nmos", d="T", g="VBN", s="VSS", w=self.tail_w, l=self.tail_l, ng=self.tail_fingers),
            Rppd("R1", a="VDD", b="Y_N", w=LOAD_W, l=self.load_l),
            Rppd("R2", a="VDD", b="Y", w=LOAD_W, l=self.load_l),
            buf.CIRCUIT.device("T1"),
            buf.CIRCUIT.device("T2"),
        ]
        circuit = Circuit(name=CELL, ports=buf.CIRCUIT.ports, devices=devices, outputs=buf.CIRCUIT.outputs)
        circuit.check()
        return circuit


# The buffer as drawn, for calibration against its extracted netlist
DRAWN = Point(buf.PAIR_W, buf.PAIR_FINGERS, buf.LOAD_L, corners.SWING_OF_VDD, buf.TAIL_W, buf.TAIL_FINGERS, buf.TAIL_L)


def sweep():
    return [Point(pair_w, pair_fingers, load_l, fraction, tail_w, tail_fingers)
            for (pair_w, pair_fingers), load_l, fraction, (tail_w, tail_fingers) in itertools.product(PAIRS, LOADS, FRACTIONS, TAILS)]


def diffusions(device):
    """Drain and source area (p) and perimeter (u) of each finger, as the extraction shares the diffusions."""
    width = device.w / device.ng
    found = []
    for k in range(device.ng):
        # Alternate source and drain from the left; the regions at both ends are outer ones
        left, right = (device.s, device.d) if k % 2 == 0 else (device.d, device.s)
        regions = {}
        for net, edge in ((left, k == 0), (right, k == device.ng - 1)):
            length = OUTER_UM if edge else SHARED_UM / 2
            regions[net] = (width * length, 2 * length + (2 * width if edge else width))
        found.append((*regions[device.d], *regions[device.s]))
    return found


def line(name, device, width, fingers, areas):
    drain_area, drain_perimeter, source_area, source_perimeter = areas
    return (f"X{name} {device.d} {device.g} {device.s} VSS sg13_lv_nmos w={width:.4g}u l={device.l:g}u ng={fingers} "
            f"ad={drain_area:.5g}p pd={drain_perimeter:.5g}u as={source_area:.5g}p ps={source_perimeter:.5g}u")


def fingers(device):
    """One line a finger, as the extraction lists a device."""
    return [line(f"{device.name}_{k + 1}", device, device.w / device.ng, 1, areas) for k, areas in enumerate(diffusions(device))]


def merged(device):
    """One multi-finger line with the fingers' summed diffusions, which simulates faster than one line a finger."""
    return line(device.name, device, device.w, device.ng, [sum(values) for values in zip(*diffusions(device))])


def netlist(point):
    """The stage as a subcircuit, taps left out and the substrate on VSS.

    The pair's fingers are listed one a line with their shares of the diffusions, as the extraction lists them,
    because their drain capacitance sets the speed. The tail, whose drain is a common-mode node, is one line
    with the same summed diffusions.
    """
    circuit = point.circuit()
    lines = [f"* {point.name}, written by satlink.studies.gate", f".subckt {CELL} {' '.join(circuit.ports)}"]
    for device in circuit.devices:
        if device.name == "M3":
            lines.append(merged(device))
        elif isinstance(device, Mos):
            lines += fingers(device)
        elif isinstance(device, Rppd):
            lines.append(device.spice().replace(" sub! ", " VSS "))
    return "\n".join(lines + [".ends", ""])


def header(corner, seed=None):
    """Model lines of a corner, with mismatch and a fixed seed when seed is given."""
    if seed is None:
        return ngspice.header(corner)
    return [f".lib cornerMOSlv.lib {corner.mos_lib}_mismatch", f".lib cornerRES.lib {corner.res_lib}_mismatch",
            f".option seed={seed}", f".temp {corner.temp}", f".param vdd={corner.vdd}", ".option method=gear"]


def extra_vectors():
    """Tail drain voltage and saturation voltage of the device under test in each state and of the replica."""
    vectors = []
    for state in ("1", "0"):
        device = f"@n.xdut_{state}.xm3.nsg13_lv_nmos"
        vectors += [(f"tail_vds_{state}", f"{device}[vds]"), (f"tail_vdss_{state}", f"{device}[vdss]")]
    vectors += [("rep_vds", "@n.xrep_m3.nsg13_lv_nmos[vds]"), ("rep_vdss", "@n.xrep_m3.nsg13_lv_nmos[vdss]"),
                ("rep_high", "v(rep_y)"), ("rep_low", "v(rep_y_n)")]
    return vectors


def files(point, corner, folder, seed=None):
    """Write the point's netlist and the corner's header into a folder of their own."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gate.spice").write_text(netlist(point))
    (folder / "header.spice").write_text("\n".join(header(corner, seed)) + "\n")
    return (folder / "header.spice").resolve(), (folder / "gate.spice").resolve()


def dc(point, corner, folder):
    """Fixed-point swing, tail, steering, tail margin and steering term against the replica's, at DC."""
    loop = fixture.Loop(point.circuit(), point.fraction)
    run = Path(folder) / point.tag / corner.name
    header_path, netlist_path = files(point, corner, run)
    names = [name for name, _ in extra_vectors()]
    deck = cml.dc_deck(CELL, header_path, netlist_path, corner.vdd, loop, extra_vectors())
    output = ngspice.simulate(f"{point.tag} {corner.name}: DC", deck, run / "dc", sys.stderr)
    found = cml.dc_figures(CELL, output, corner.vdd, bias=loop)
    values = ngspice.values(output, names)

    # Take the least tail margin over both states and the replica
    margins = [values[f"tail_vds_{state}"] - values[f"tail_vdss_{state}"] for state in ("1", "0")]
    margins.append(values["rep_vds"] - values["rep_vdss"])
    replica = measure.steering(corner.vdd, values["rep_high"], values["rep_low"])
    steering = found["steering_pct"][0] / 100
    return {
        "swing_mv": found["swing_mv"][0],
        "tail_ua": max(found["tail_ua"] + found["replica_tail_ua"]),
        "steering_pct": 100 * steering,
        "margin_mv": 1000 * min(margins),
        "term_pct": 100 * ((2 * steering - 1) / (2 * replica - 1) - 1),
    }


def mismatch(point, corner, folder):
    """Sigma of the fixed-point swing over fixed seeds, with every device of the chain and the replica drawn."""
    loop = fixture.Loop(point.circuit(), point.fraction)
    swings = []
    for seed in range(1, SAMPLES + 1):
        run = Path(folder) / point.tag / f"{corner.name}_seed{seed}"
        header_path, netlist_path = files(point, corner, run, seed)
        output = ngspice.run(cml.dc_deck(CELL, header_path, netlist_path, corner.vdd, loop), run / "dc")
        swings.append(cml.dc_figures(CELL, output, corner.vdd, converge=False, bias=loop)["swing_mv"][0])
    return {"sigma_mv": statistics.stdev(swings), "least_mv": min(swings), "greatest_mv": max(swings)}


def transient(point, corner, folder, netlist_path=None, loop=None):
    """fmax and the greater edge delay at a chain's fixed point, with the decks run one after another."""
    loop = loop or fixture.Loop(point.circuit(), point.fraction)
    run = Path(folder) / point.tag / corner.name
    header_path, own_netlist = files(point, corner, run)
    netlist_path = netlist_path or own_netlist
    title = f"{point.tag} {corner.name}"
    if corner.name not in START_GHZ:
        raise StudyError(f"the gate study has no starting fmax at {corner.name}")

    # Take the delay where each half period settles, then search fmax
    slow = cml.run_chains(CELL, header_path, netlist_path, corner.vdd, [cml.DELAY_GHZ], run, title, "delay", loop, counted=1, threads=1)
    delay = max(cml.edge_delays(slow[cml.DELAY_GHZ]))
    frequency, _ = cml.fmax(CELL, header_path, netlist_path, corner.vdd, run, title, START_GHZ[corner.name], loop, threads=1)
    return {"fmax_ghz": frequency, "delay_ps": delay}


def misses(record):
    """The rules that a point's record breaks; a figure not yet run counts as a miss."""
    found = []
    if not record.get("drawable", False):
        found.append("a finger wider than the lower band")
    for corner in corners.CORNERS:
        figures = record.get(corner)
        if not figures:
            found.append(f"{corner} not run")
            continue
        checks = [
            ("steering_pct", lambda v: v >= LEAST_STEERING_PCT, f"steering under {LEAST_STEERING_PCT}%"),
            ("margin_mv", lambda v: v >= LEAST_MARGIN_MV, f"tail margin under {LEAST_MARGIN_MV} mV"),
            ("tail_ua", lambda v: v <= MOST_TAIL_UA, f"tail over {MOST_TAIL_UA} uA"),
            ("term_pct", lambda v: abs(v) <= MOST_TERM_PCT, f"steering term over {MOST_TERM_PCT}% from the replica's"),
            ("swing_mv", lambda v: True, ""),
            ("sigma_mv", lambda v: True, ""),
            ("delay_ps", lambda v: v <= MOST_DELAY_PS, f"delay over {MOST_DELAY_PS} ps"),
            ("fmax_ghz", lambda v: True, ""),
        ]
        for name, holds, reason in checks:
            value = figures.get(name)
            if value is None:
                found.append(f"{corner} {name} not run")
            elif not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise StudyError(f"{record.get('name', 'a point')}: {corner} {name} = {value!r} is not a number")
            elif not holds(value):
                found.append(f"{corner} {reason}")
        swing, sigma = figures.get("swing_mv"), figures.get("sigma_mv")
        if swing is not None and sigma is not None:
            spare = SIGMAS * sigma
            if swing - spare < SWING_MV[0] or swing + spare > SWING_MV[1]:
                found.append(f"{corner} swing without {SIGMAS} sigma to spare inside {SWING_MV[0]} to {SWING_MV[1]} mV")
        elif swing is not None and not SWING_MV[0] <= swing <= SWING_MV[1]:
            found.append(f"{corner} swing outside {SWING_MV[0]} to {SWING_MV[1]} mV")
    return found


def choose(records):
    """The point with the highest fmax at ss among those that break no rule, or None."""
    eligible = [record for record in records if not misses(record)]
    if not eligible:
        return None
    return max(eligible, key=lambda record: record["ss"]["fmax_ghz"])


def pool_map(function, jobs):
    with ThreadPoolExecutor(max_workers=min(cml.workers(), max(1, len(jobs)))) as pool:
        return list(pool.map(function, jobs))


def study(points, folder):
    """Screen every point at DC, run ss transients, then draw mismatch and run tt in order of ss fmax until one meets every rule."""
    folder = Path(folder)
    records = {point: {"name": point.name, "point": asdict(point), "drawable": point.drawable()} for point in points}

    def clean(point):
        return not [miss for miss in misses(records[point]) if "not run" not in miss]

    # Screen at DC at both corners
    jobs = [(point, corner) for point in points for corner in corners.CORNERS.values()]
    for (point, corner), figures in zip(jobs, pool_map(lambda job: dc(*job, folder / "dc"), jobs)):
        records[point][corner.name] = figures

    # Run ss transients where the DC rules hold
    ss, tt = corners.corner("ss"), corners.corner("tt")
    candidates = [point for point in points if clean(point)]
    for point, figures in zip(candidates, pool_map(lambda point: transient(point, ss, folder / "tran"), candidates)):
        records[point]["ss"].update(figures)

    # Finish the fastest at ss in batches, until one meets every rule
    ranked = sorted([point for point in candidates if clean(point)], key=lambda point: -records[point]["ss"]["fmax_ghz"])
    for start in range(0, len(ranked), FINALISTS):
        batch = ranked[start:start + FINALISTS]
        jobs = [(point, corner) for point in batch for corner in (ss, tt)]
        for (point, corner), figures in zip(jobs, pool_map(lambda job: mismatch(*job, folder / "mismatch"), jobs)):
            records[point][corner.name].update(figures)

        # Leave out tt transients of points whose swing has not kept its sigmas
        kept = [point for point in batch if clean(point)]
        for point, figures in zip(kept, pool_map(lambda point: transient(point, tt, folder / "tran"), kept)):
            records[point]["tt"].update(figures)
        if choose([records[point] for point in batch]):
            break
    return list(records.values())


def calibrate(extracted, folder):
    """fmax and delay of the drawn buffer with its fingers modelled and as extracted, at both corners."""
    if not Path(extracted).is_file():
        raise StudyError(f"{extracted} is missing; run make build/extracted/{CELL}.spice first")
    jobs = [(corner, source) for corner in corners.CORNERS.values() for source in ("modelled", "extracted")]

    def one(job):
        corner, source = job
        netlist_path = Path(extracted).resolve() if source == "extracted" else None
        return transient(DRAWN, corner, Path(folder) / source, netlist_path, fixture.LOOP)

    return {f"{corner.name} {source}": figures for (corner, source), figures in zip(jobs, pool_map(one, jobs))}


def number(value, digits=1):
    return "-" if value is None else f"{value:.{digits}f}"


def table(records):
    """The study's table, one row a point and corner, with the rules that the point breaks there."""
    rows = ["| Point | Corner | Swing (mV) | Sigma (mV) | Tail (uA) | Steering (%) | Margin (mV) | Term (%) | Delay (ps) | fmax (GHz) | Breaks |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        broken = [miss for miss in misses(record) if "not run" not in miss]
        for corner in corners.CORNERS:
            figures = record.get(corner, {})
            here = [miss.removeprefix(f"{corner} ") for miss in broken if miss.startswith(f"{corner} ") or not miss.startswith(tuple(corners.CORNERS))]
            rows.append(f"| {record['name']} | {corner} | {number(figures.get('swing_mv'))} | {number(figures.get('sigma_mv'))} | "
                        f"{number(figures.get('tail_ua'))} | {number(figures.get('steering_pct'))} | {number(figures.get('margin_mv'))} | "
                        f"{number(figures.get('term_pct'), 2)} | {number(figures.get('delay_ps'))} | {number(figures.get('fmax_ghz'), 2)} | "
                        f"{', '.join(here) or '-'} |")
    return rows


def report(records, out, run):
    """Write the table as a document, with the chosen point; run names the run that made the records."""
    chosen = choose(records)
    lines = [f"<!-- Generated by satlink.studies.gate from {run}; do not edit. -->", "", "# Gate study", "",
             "Each point is a buffer stage at a chain's fixed point, with VBN from an ideal replica loop on a copy of the point's own stage "
             "(satlink/studies/gate.py). Sigma is the swing's standard deviation over "
             f"{SAMPLES} mismatch samples with fixed seeds. A dash marks a figure that the study did not run, because the point had already "
             "broken a rule or a faster point had already met every rule.", ""]
    lines.append(f"Chosen point: {chosen['name']}, {chosen['ss']['fmax_ghz']:.2f} GHz at ss." if chosen else "No point meets every rule.")
    Path(out).write_text("\n".join(lines + [""] + table(records)) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m satlink.studies.gate")
    parser.add_argument("--folder", default="build/studies/gate")
    parser.add_argument("--calibrate", metavar="EXTRACTED", help=f"also compare the drawn buffer's modelled fingers with its extracted netlist")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    try:
        if args.calibrate:
            found = calibrate(args.calibrate, folder / "calibration")
            print("| Drawn buffer | fmax (GHz) | Delay (ps) |")
            print("|---|---|---|")
            for name, figures in found.items():
                print(f"| {name} | {figures['fmax_ghz']:.2f} | {figures['delay_ps']:.1f} |")
        records = study(sweep(), folder)
    except SatlinkError as error:
        print(f"gate study: {error}", file=sys.stderr)
        return 1

    # Keep the records beside the table
    (folder / "records.json").write_text(json.dumps(records, indent=1) + "\n")
    report(records, folder / "table.md", f"the run of python -m satlink.studies.gate into {folder}")
    print("\n".join(table(records)))
    chosen = choose(records)
    if chosen is None:
        print("gate study: no point meets every rule")
        return 1
    print(f"chosen: {chosen['name']}, {chosen['ss']['fmax_ghz']:.2f} GHz at ss")
    return 0


if __name__ == "__main__":
    sys.exit(main())
