# Names shared by the Satlink tests
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELL = "satlink_buf_1"


def written_lines(writer, folder):
    """Lines of the buffer's view from one writer module."""
    return writer.write(CELL, folder).read_text().splitlines()


def logic_level(expression, levels):
    """Level of a Liberty or Verilog expression on inputs of 0 and 1, with each operator taken as Python's boolean one."""
    python = expression
    for operator, word in (("!", " not "), ("~", " not "), ("&", " and "), ("|", " or ")):
        python = python.replace(operator, word)
    return int(eval(python, {"__builtins__": {}}, dict(levels)))
