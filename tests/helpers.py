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
