"""Drawn cases of the layout rules"""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules"
sys.path.insert(0, str(RULES))

import layout_input  # noqa: E402

DBU_UM = 0.001


def write_gds(path: Path, shapes: dict[str, list[tuple[float, float, float, float]]]) -> Path:
    """A GDS whose top cell is the file's stem, with boxes (x1, y1, x2, y2 in um) on kit layers."""
    layers = layout_input.resolve(list(shapes))
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(path.stem)
    for name, boxes in shapes.items():
        index = layout.layer(*layers[name])
        for box in boxes:
            top.shapes(index).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def write_garbled(path: Path) -> Path:
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    return path


def write_map_without(tmp_path: Path, missing: str) -> Path:
    """A PDK_ROOT whose sg13g2.lyp is the kit's own with one layer name taken out."""
    text = layout_input.LYP.read_text().replace(f"<name>{missing}</name>", "<name>nokit.drawing</name>")
    lyp = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    lyp.parent.mkdir(parents=True)
    lyp.write_text(text)
    return tmp_path / "pdk"


def run_rule(script: str, *paths: Path, pdk_root: Path | None = None) -> subprocess.CompletedProcess:
    env = dict(os.environ)
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    command = [sys.executable, str(RULES / script), *map(str, paths)]
    result = subprocess.run(command, capture_output=True, text=True, env=env, timeout=300)
    print(result.stdout, result.stderr, sep="", end="")
    return result
