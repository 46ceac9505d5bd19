# Layout entry point for klayout -zz -r
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pya  # noqa: E402

from satlink import SatlinkError, cells, cli, tech  # noqa: E402
from satlink.layout import LIBRARY, Canvas  # noqa: E402

PROG = "satlink/draw.py"


def draw(cell, out):
    if not cell or not out:
        raise SatlinkError("give -rd cell=NAME and -rd out=PATH")
    module = cells.module(cell)
    tech.require_kit()
    if pya.Library.library_by_name(LIBRARY) is None:
        raise SatlinkError(f"KLayout has not loaded the kit's {LIBRARY} library; run klayout -zz with KLAYOUT_PATH={tech.KLAYOUT_TECH}")

    # Draw the cell and write it flat
    canvas = Canvas(cell, module.SITES, getattr(module, "HEIGHT", tech.CELL_HEIGHT))
    module.draw(canvas)
    canvas.flatten()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    canvas.write(out)
    print(f"draw: wrote {out}")
    return 0


# Report a geometry that does not fit in one line, as any other failure
def main():
    try:
        status = cli.guarded(PROG, draw, globals().get("cell"), globals().get("out"))
    except (ValueError, RuntimeError) as error:
        print(f"{PROG}: {cli.first_line(error)}", file=sys.stderr)
        status = 1
    if status:
        sys.exit(status)


main()
