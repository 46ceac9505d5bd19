# Layout entry point for klayout -zz -r
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from satlink import cells  # noqa: E402
from satlink.layout import Canvas  # noqa: E402


def main(cell, out):
    module = cells.module(cell)
    canvas = Canvas(cell, module.SITES)
    module.draw(canvas)
    canvas.flatten()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    canvas.write(out)
    print(f"draw: wrote {out}")


main(cell, out)  # noqa: F821  (set by klayout -rd)
