# Shared test helpers

import sys
from pathlib import Path

TOOLS = Path(__file__).resolve().parents[1] / "tools"
if str(TOOLS) not in sys.path:
    sys.path.insert(0, str(TOOLS))


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path
