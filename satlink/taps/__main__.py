# Tap check commands
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from satlink import cells
from satlink.taps import kit_lvs, report

RUNS = Path("build/taps")
REPORT = Path("build/doc/taps.md")


def workers():
    return len(os.sched_getaffinity(0))


def lvs(names, jobs):
    """Run the kit's LVS on each cell, a run folder each, and print a line a cell."""
    def one(cell):
        return kit_lvs.run(cell, f"build/gds/{cell}.gds", f"spice/{cell}.spice", RUNS / cell)

    count = min(jobs, len(names))
    print(f"taps: kit LVS on {len(names)} cells with {count} workers", flush=True)
    failed = 0
    with ThreadPoolExecutor(max_workers=count) as pool:
        for result in pool.map(one, names):
            print(result.line(), flush=True)
            failed += not result.matched
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m satlink.taps")
    parser.add_argument("step", choices=["lvs", "report"])
    parser.add_argument("names", nargs="*")
    parser.add_argument("--jobs", type=int, default=workers())
    args = parser.parse_intermixed_args(argv)
    try:
        if args.step == "lvs":
            if not args.names:
                raise kit_lvs.TapCheckError("name at least one cell")
            for name in args.names:
                cells.module(name)
            return lvs(args.names, max(1, args.jobs))
        print(f"taps: wrote {report.write(cells.CELLS, RUNS, REPORT)}")
        return 0
    except (KeyError, kit_lvs.TapCheckError) as error:
        print(f"taps: {error.args[0]}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
