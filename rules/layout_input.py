"""Layout input of the project's own rules"""

from __future__ import annotations

import os
import re
from pathlib import Path

import klayout.db as kdb

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


class RuleInputError(Exception):
    """A GDS, top cell or layer that a rule can't read; the rule fails on it."""


def layer_map(path: Path = LYP) -> dict[str, tuple[int, int]]:
    """NAME.purpose -> (layer, datatype), from the kit's KLayout layer properties."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleInputError(f"layer map {path}: {error}") from None
    found = dict(re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+/\d+)</source>", text))
    if not found:
        raise RuleInputError(f"layer map {path}: no layer names with a source")
    return {name: tuple(int(v) for v in source.split("/")) for name, source in found.items()}


def resolve(names: list[str], path: Path = LYP) -> dict[str, tuple[int, int]]:
    """The (layer, datatype) of each name as drawn ("Activ" means "Activ.drawing"); a missing one fails."""
    table = layer_map(path)
    out = {}
    for name in names:
        key = name if "." in name else f"{name}.drawing"
        if key not in table:
            raise RuleInputError(f"layer {key} is not in the layer map {path}")
        out[name] = table[key]
    return out


def read_gds(path: str | os.PathLike, top: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    """The layout and its top cell; a missing or unreadable file, or another top cell, fails."""
    path = Path(path)
    if not path.is_file():
        raise RuleInputError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleInputError(f"{path}: not a readable GDS: {error}") from None
    tops = [cell for cell in layout.top_cells()]
    expected = top or path.stem
    if [cell.name for cell in tops] != [expected]:
        raise RuleInputError(f"{path}: top cell {[c.name for c in tops]}, expected [{expected!r}]")
    return layout, tops[0]
