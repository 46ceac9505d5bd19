# Names shared by the Satlink tests
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELL = "satlink_buf_1"


def written_lines(writer, folder):
    """Lines of the buffer's view from one writer module."""
    return writer.write(CELL, folder).read_text().splitlines()
