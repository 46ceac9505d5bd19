# Deliberate test bug: moves pin A of the committed lef/satlink_buf_1.lef by 0.48 um along x,
# so that the committed LEF no longer equals the one just built and the rebuilt check must fail.
import re
import sys
from pathlib import Path

LEF = Path("lef/satlink_buf_1.lef")
PIN = re.compile(r"(  PIN A\n(?:.*\n)*?\s*RECT )(\S+) (\S+) (\S+) (\S+)( ;)")

# Move the first rectangle of pin A
text = LEF.read_text()
found = PIN.search(text)
if not found:
    sys.exit(f"move_lef_pin: no rectangle of pin A in {LEF}")
x1, y1, x2, y2 = (float(value) for value in found.group(2, 3, 4, 5))
moved = f"{found.group(1)}{x1 + 0.48:g} {y1:g} {x2 + 0.48:g} {y2:g}{found.group(6)}"
LEF.write_text(text[:found.start()] + moved + text[found.end():])
print(f"move_lef_pin: pin A of {LEF} moved to {x1 + 0.48:g} {y1:g} {x2 + 0.48:g} {y2:g}")
