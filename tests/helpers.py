# Shared test helpers

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "tools", ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# Rows of the locked table that several tests read
THRESHOLD_ROW = """
[[spec]]
name = "threshold"
figure = "threshold.qthr_fc"
min = 0.15
max = 0.35
unit = "fC"
"""

LATCH_ROW = """
[[spec]]
name = "latch"
figure = "frame.latch_pct"
max = 100
unit = "%"
"""

POWER_FAST_ROW = """
[[spec]]
name = "power_fast"
figure = "frame.pixel_nw"
max = 100
unit = "nW"
"""
