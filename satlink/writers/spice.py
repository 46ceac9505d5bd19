# Schematic writer
from pathlib import Path

from satlink import cells

GENERATOR = "satlink.writers.spice"


def write(cell, out_dir):
    """Write a cell's schematic as a SPICE subcircuit."""
    text = cells.circuit(cell).spice(GENERATOR)
    path = Path(out_dir) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
