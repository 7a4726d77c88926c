"""Corners and rows of a signoff configuration, with the files it includes."""

import tomllib
from pathlib import Path


class ConfigurationError(Exception):
    pass


def read_configuration(config, root=Path(".")):
    """Corners by name and [[spec]] rows in file order; included files are named from the project's root."""
    corners, rows, seen = {}, [], set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ConfigurationError(f"{path}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(root / name)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        rows.extend(data.get("spec", []))

    read(Path(config))
    return corners, rows
