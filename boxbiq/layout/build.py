"""python -m boxbiq.layout SIZING OUT.gds [--cell CELL] [--engine laygo2|klayout] [--templates T.gds]

Places and routes the templates that the KLayout step drew (see klayout_templates.py) and writes the
OTA cell's GDS. A design JSON needs the cell (lp1m_ota1, lp1m_ota2); a TOML sizing names its own. The
templates' JSON must come from the same sizing; nothing is written on an error.
"""

from __future__ import annotations

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from boxbiq.layout import plan
from boxbiq.netlist import SizingError, load_sizing

KLAYOUT_STEP = ("KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r boxbiq/layout/klayout_templates.py "
                "-rd sizing={sizing} -rd cell={cell} -rd out={templates}")


def templates_path(out: Path, cell: str) -> Path:
    return out.parent / f"{cell}_templates.gds"


def load_templates(gds: Path, sizing_path: str, sizing: dict) -> dict:
    meta_path = gds.with_suffix(".json")
    again = KLAYOUT_STEP.format(sizing=sizing_path, cell=sizing["cell"], templates=gds)
    if not gds.is_file() or not meta_path.is_file():
        raise SizingError(f"{gds} or {meta_path} is missing; draw the templates first:\n  {again}")
    meta = json.loads(meta_path.read_text())
    if meta.get("digest") != plan.sizing_digest(sizing):
        raise SizingError(f"{meta_path} was drawn for another sizing ({meta.get('sizing')}); draw again:\n  {again}")
    return meta


def build(sizing_path: str, out: Path, engine: str, templates: Path | None = None, cell: str | None = None) -> dict:
    sizing = load_sizing(sizing_path, cell)
    tgds = templates or templates_path(out, sizing["cell"])
    meta = load_templates(tgds, sizing_path, sizing)
    tinfo = meta["templates"]
    placement = plan.place(sizing, tinfo)

    from boxbiq.layout import engines
    layout = kdb.Layout()
    layout.read(str(tgds))
    if layout.dbu != 0.001:
        raise plan.PlanError(f"{tgds}: database unit {layout.dbu} um, expected 0.001")
    top = layout.create_cell(sizing["cell"])
    draw = {"laygo2": engines.draw_laygo2, "klayout": engines.draw_klayout}[engine]
    parts = draw(layout, top, placement, tinfo)
    # keep only what the cell uses
    keep = {top.cell_index()} | set(top.called_cells())
    for ci in [c.cell_index() for c in layout.each_cell() if c.cell_index() not in keep]:
        if layout.is_valid_cell_index(ci):
            layout.delete_cell(ci)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, tmp = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.", suffix=".gds")
    os.close(handle)
    layout.write(tmp)
    os.replace(tmp, out)
    place_json = out.with_suffix(".placement.json")
    place_json.write_text(json.dumps(placement, indent=1))
    box = top.bbox()
    return dict(placement=placement, parts=parts, templates=meta, bbox=[box.left, box.bottom, box.right, box.top])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m boxbiq.layout", description=__doc__.splitlines()[0])
    ap.add_argument("sizing")
    ap.add_argument("out", type=Path)
    ap.add_argument("--cell", help="the OTA cell of a design JSON (lp1m_ota1, lp1m_ota2) or its position")
    ap.add_argument("--engine", choices=("laygo2", "klayout"), default="laygo2")
    ap.add_argument("--templates", type=Path, help="templates GDS from the KLayout step (default: beside OUT)")
    args = ap.parse_args(argv)
    try:
        result = build(args.sizing, args.out, args.engine, args.templates, args.cell)
    except (SizingError, plan.PlanError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    p = result["placement"]
    cell = p["cell"]
    for name in sorted({i["template"] for i in p["instances"]}):
        print(f"{cell}/{name}: template drawn by klayout (SG13_dev PCells and own shapes)")
    for part in result["parts"]:
        print(f"{cell} {part}")
    x0, y0, x1, y1 = result["bbox"]
    print(f"{cell}: {(x1 - x0) / 1000:.2f} um x {(y1 - y0) / 1000:.2f} um = {(x1 - x0) * (y1 - y0) / 1e6:.0f} um2 "
          f"(GDS bounding box)")
    print(f"{cell}: GDS written by boxbiq's klayout.db exporter")
    print(f"wrote {args.out}")
    return 0
