# Tap check commands
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from satlink import cells, cli, tech
from satlink.taps import kit_lvs, report

PROG = "python -m satlink.taps"

# Place outputs under build
RUNS = Path("build/taps")
REPORT = Path("build/doc/taps.md")


def workers():
    """The number of cores this process may use."""
    return len(os.sched_getaffinity(0))


def lvs(names, jobs, schematics):
    """Run the kit's LVS on each cell in its own run folder and print one line per cell."""
    def one(cell):
        return kit_lvs.run(cell, f"build/gds/{cell}.gds", Path(schematics) / f"{cell}.spice", RUNS / cell)

    count = min(jobs, len(names))
    print(f"taps: kit LVS on {len(names)} cells with {count} workers", flush=True)

    # Run cells in parallel
    failed = 0
    with ThreadPoolExecutor(max_workers=count) as pool:
        for result in pool.map(one, names):
            print(result.line(), flush=True)
            failed += not result.matched
    return 1 if failed else 0


def main(argv=None):
    parser = cli.Parser(prog=PROG)
    parser.add_argument("step", choices=["lvs", "report"])
    parser.add_argument("names", nargs="*")
    parser.add_argument("--jobs", type=int, default=workers())
    parser.add_argument("--schematics", default="spice", help="folder of the schematics to compare with")
    args = parser.parse_intermixed_args(argv)
    return cli.guarded(PROG, step, args)


def step(args):
    """Run the named step."""
    if args.step == "lvs":
        # Check names first
        if not args.names:
            raise kit_lvs.TapCheckError("name at least one cell")
        for name in args.names:
            cells.module(name)
        tech.require_kit()
        return lvs(args.names, max(1, args.jobs), args.schematics)

    # Write the report
    print(f"taps: wrote {report.write(cells.CELLS, RUNS, REPORT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
