"""Pixel decks assembled onto signoff's models and cell netlists."""

import re
import subprocess
from pathlib import Path

# cells come from signoff's netlist, so the decks' own copies are dropped
CELL_FILES = ("fe_core", "fe_input", "fe_disc", "fe_bias", "fe_readout", "fe_colend")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib\s", re.IGNORECASE)
SUPPLY = re.compile(r"^\s*\.param\s+vdd\s*=", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


def expand(path, root, seen=()):
    """Return a deck's lines with its project includes inlined."""
    path = Path(path).resolve()
    if path in seen:
        raise DeckError(f"{path} includes itself")
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if LIBRARY.match(line) or SUPPLY.match(line):
            continue
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = match.group(1).strip("'\"")
        if target.startswith("$PDK_ROOT") or target.startswith("/"):
            lines.append(line)
            continue
        included = (path.parent / target).resolve()
        if included.stem in CELL_FILES:
            continue
        lines.extend(expand(included, root, seen + (path,)))
    return lines


def assemble(deck, header, netlist, root, params=None, title=None):
    """Write nothing; return the text of a deck on the given models and cells."""
    lines = expand(deck, root)
    first = title or lines[0]
    body = lines[1:]
    for name, value in (params or {}).items():
        pattern = re.compile(rf"(^\s*\.param\b.*?\b{name}\s*=(?!=)\s*)([^\s]+)", re.IGNORECASE)
        hits = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise DeckError(f"{deck}: parameter {name} is set {len(hits)} times, not once")
        body[hits[0]] = pattern.sub(lambda found: found.group(1) + str(value), body[hits[0]])
    text = [first, f".include {header}", f".include {netlist}"]
    text += [line.replace("$ROOT", str(root)) for line in body]
    return "\n".join(text) + "\n"


def run(text, folder, name):
    """Run one deck in batch mode and return its output; fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    check_output(output, name)
    return output


# ngspice's aids to a hard operating point, in the order it tries them
STEPPING = re.compile(r"^(?:note|warning): (?:starting )?(dynamic gmin|true gmin|source) stepping (failed|completed)?",
                      re.IGNORECASE)


def check_output(output, name):
    """Fail on an ngspice error, a failed step or an operating point that only the transient fallback found.

    A gmin or source stepping that fails is not an error when a later aid of the same
    operating point completes, because the point is then a converged one.
    """
    pending = None
    for line in output.splitlines():
        lowered = line.strip().lower()
        stepping = STEPPING.match(lowered)
        if stepping:
            if stepping.group(2) == "failed":
                pending = line.strip()
            elif stepping.group(2) == "completed":
                pending = None
            continue
        if lowered.startswith("note: transient op started"):
            raise DeckError(f"{name}: the operating point converged only as a transient ({pending or 'no stepping'})")
        if lowered.startswith("error") or "fatal" in lowered or "failed" in lowered:
            raise DeckError(f"{name}: {line.strip()}")
    if pending:
        raise DeckError(f"{name}: {pending}, and no later aid completed")
