# Second checks of the bench figures
import csv
import sys
from pathlib import Path

from satlink import SatlinkError, cells, cli, corners
from satlink.benches import cml, measure
from satlink.char import ngspice

RING_STAGES = 5
RING_NS = 3.0
CHECK_PERIODS = 20
TOLERANCE = 0.15


PROG = "python -m satlink.benches.crosscheck"
SIMULATIONS = 2


class CrossCheckError(SatlinkError, ValueError):
    pass


def read_values(path, corner):
    """Figures of one corner from signoff's values.csv, each row's worst value."""
    path = Path(path)
    if not path.is_file():
        raise CrossCheckError(f"no {path}; run signoff first")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossCheckError(f"{path} has no row, where and value columns")
        for record in reader:
            if record["where"] != corner:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise CrossCheckError(f"{path}: {record['row']} = {record['value']!r} is not a number") from error
            rows.setdefault(record["row"], []).append(value)
    return rows


def worst(rows, name, pick):
    if name not in rows:
        raise CrossCheckError(f"no {name} figure in the sign-off values")
    return pick(rows[name])


def agree(measured, expected, tolerance=TOLERANCE):
    """Ratio of a figure to its second value, and whether it lies within the tolerance."""
    measured = measure.finite("measured", measured)
    expected = measure.finite("expected", expected)
    if expected <= 0:
        raise CrossCheckError(f"the expected value {expected} is not positive")
    ratio = measured / expected
    # Allow for rounding so that both limits count as agreeing
    return abs(ratio - 1) <= tolerance + 1e-12, ratio


def ring_deck(cell, header, netlist, vdd):
    low, high = cml.levels(vdd)
    deck = cml.Deck(f"ring of {RING_STAGES} {cell}", cell, header, netlist, vdd)
    nets = [(f"r{n}", f"rn{n}") for n in range(RING_STAGES)]
    for n in range(RING_STAGES):
        a, a_n = nets[n]
        y, y_n = nets[(n + 1) % RING_STAGES]
        # Cross the last stage's outputs to make the ring invert once
        if n == RING_STAGES - 1:
            y, y_n = y_n, y
        deck.instance(f"ring{n}", {"A": a, "A_N": a_n, "Y": y, "Y_N": y_n})
        deck.wiring(a, a_n)
    deck.lines.append(f".ic v(r0)={high} v(rn0)={low}")
    control = [f"tran {cml.STEP_PS}p {RING_NS}n 0 {cml.STEP_PS}p", "let ring = v(r0) - v(rn0)",
               "meas tran ring_t1 when ring=0 rise=3", "meas tran ring_t2 when ring=0 rise=4"]
    return deck.text(control)


def square_deck(cell, header, netlist, vdd, frequencies):
    low, high = cml.levels(vdd)
    deck = cml.Deck(f"square waves into {cell}", cell, header, netlist, vdd)
    slowest = min(frequencies)
    stop = cml.SETTLE_NS + CHECK_PERIODS / slowest
    control = [f"tran {cml.STEP_PS}p {stop:.4f}n 0 {cml.STEP_PS}p"]
    for n, frequency in enumerate(frequencies):
        _, (y, y_n) = deck.chain(f"s{n}", cml.square(low, high, frequency))
        for net, name in ((y, f"s{n}y"), (y_n, f"s{n}yn")):
            control += [f"meas tran {name}_hi max v({net}) from={cml.SETTLE_NS}n to={stop:.4f}n",
                        f"meas tran {name}_lo min v({net}) from={cml.SETTLE_NS}n to={stop:.4f}n",
                        f"let {name}_pp = {name}_hi - {name}_lo", f"print {name}_pp"]
    return deck.text(control)


def check(cell, corner_name, values_path, netlist, folder):
    """Compare swing, tail current, delay and fmax with hand calculations and second simulations."""
    corner = corners.corner(corner_name)
    if corner_name != "tt":
        raise CrossCheckError("the hand values hold at tt, where rppd has its typical sheet resistance")
    rows = read_values(values_path, corner_name)
    prefix = cell.removeprefix("satlink_").removesuffix("_1")
    swing = worst(rows, f"{prefix}_swing", min)
    tail = worst(rows, f"{prefix}_tail", min)
    delay = worst(rows, f"{prefix}_delay", max)
    fmax = worst(rows, f"{prefix}_fmax", min)
    header = (Path(folder) / "header.spice").resolve()
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(ngspice.header(corner)) + "\n")
    results = []

    # Swing against the tail current times the load's typical resistance
    load = next(device for device in cells.circuit(cell).devices if device.name == "R1")
    ok, ratio = agree(swing, tail * 1e-6 * load.ohms * 1e3)
    results.append(("swing_mv", swing, f"tail_ua x R1 ({load.ohms:.0f} ohm)", ratio, ok))

    # Tail current against the fixture's reference, mirrored one to one
    reference = float(corners.FIXTURE[0].split()[-1].removesuffix("u"))
    ok, ratio = agree(tail, reference)
    results.append(("tail_ua", tail, f"fixture reference {reference:g} uA", ratio, ok))

    # Print progress on stderr, because stdout carries the comparisons
    title = f"crosscheck {cell} {corner_name}"

    # Delay against a ring of like cells
    output = ngspice.simulate(f"{title}: ring 1 of {SIMULATIONS}", ring_deck(cell, header, netlist, corner.vdd), Path(folder) / "ring", sys.stderr)
    times = ngspice.values(output, ["ring_t1", "ring_t2"])
    period = measure.delay(times["ring_t1"], times["ring_t2"], "ring period")
    stage = 1e12 * period / (2 * RING_STAGES)
    ok, ratio = agree(delay, stage)
    results.append(("delay_ps", delay, f"ring period / {2 * RING_STAGES} ({stage:.1f} ps)", ratio, ok))

    # fmax against square waves 10% below and above it, over 20 periods
    frequencies = [0.9 * fmax, 1.1 * fmax]
    deck = square_deck(cell, header, netlist, corner.vdd, frequencies)
    output = ngspice.simulate(f"{title}: square waves 2 of {SIMULATIONS}", deck, Path(folder) / "square", sys.stderr)
    swings = ngspice.values(output, [f"s{n}{side}_pp" for n in range(2) for side in ("y", "yn")])
    below = 1000 * min(swings["s0y_pp"], swings["s0yn_pp"])
    above = 1000 * min(swings["s1y_pp"], swings["s1yn_pp"])
    ok = below >= cml.FMAX_LIMIT_MV > above
    results.append(("fmax_ghz", fmax, f"{below:.0f} mV at 0.9 fmax, {above:.0f} mV at 1.1 fmax", below / cml.FMAX_LIMIT_MV, ok))
    return results


def report(cell, values, netlist, folder):
    try:
        cells.module(cell)
        results = check(cell, "tt", values, netlist, folder)
    except SatlinkError as error:
        print(f"crosscheck: {cell}: {cli.first_line(error)}")
        return 1
    failed = 0
    for figure, value, against, ratio, ok in results:
        failed += not ok
        print(f"crosscheck: {cell} tt {figure} = {value:g} against {against}: ratio {ratio:.3f}, {'agrees' if ok else 'DISAGREES'}")
    print(f"crosscheck: {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


def main(argv=None):
    parser = cli.Parser(prog=PROG)
    parser.add_argument("cell")
    parser.add_argument("--values", default="build/signoff/satlink/spec/values.csv")
    parser.add_argument("--netlist")
    parser.add_argument("--folder", default="build/crosscheck")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist or f"build/extracted/{args.cell}.spice").resolve()
    return report(args.cell, args.values, netlist, Path(args.folder) / args.cell)


if __name__ == "__main__":
    sys.exit(main())
