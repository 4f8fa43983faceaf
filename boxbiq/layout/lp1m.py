"""python -m boxbiq.layout.lp1m DESIGN.json OUT.gds [--engine laygo2|klayout] [--templates T.gds] [--otas FOLDER]

Places and routes lp1m from the templates that boxbiq/layout/lp1m_templates.py drew and its two OTA cells,
each read from CELL.gds in FOLDER (OUT's folder by default), and writes its GDS. The templates' JSON must come
from the same block section; nothing is written on an error.
"""

from __future__ import annotations

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from boxbiq.layout import lp1m_plan, plan
from boxbiq.netlist import SizingError

KLAYOUT_STEP = ("KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r boxbiq/layout/lp1m_templates.py "
                "-rd sizing={sizing} -rd out={templates}")
OTA_STEP = "make build/gds/{cell}.gds"


def load_templates(gds: Path, design: dict) -> dict:
    meta_path = gds.with_suffix(".json")
    again = KLAYOUT_STEP.format(sizing=design["path"], templates=gds)
    if not gds.is_file() or not meta_path.is_file():
        raise SizingError(f"{gds} or {meta_path} is missing; draw the templates first:\n  {again}")
    try:
        meta = json.loads(meta_path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"{meta_path}: not JSON ({error}); draw the templates again:\n  {again}") from None
    if meta.get("digest") != lp1m_plan.digest(design):
        raise SizingError(f"{meta_path} was drawn for another block section ({meta.get('sizing')}); draw again:\n  {again}")
    return meta


def ota_template(gds: Path, name: str) -> tuple[kdb.Layout, dict]:
    """One OTA cell and its ports: the labels on Metal3 (text 30/25 over pin 30/2)."""
    if not gds.is_file():
        raise SizingError(f"{gds} is missing; build the OTA first:\n  {OTA_STEP.format(cell=name)}")
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise SizingError(f"{gds}: no cell {name}")
    text_li = layout.find_layer(*plan.PIN_TEXT["Metal3"])
    pin_li = layout.find_layer(*plan.PIN_SHAPE["Metal3"])
    pins = []
    if text_li is not None and pin_li is not None:
        boxes = [s.bbox() for s in cell.shapes(pin_li).each()]
        for shape in cell.shapes(text_li).each():
            if not shape.is_text():
                continue
            p = shape.text.trans.disp
            hits = [b for b in boxes if b.contains(p)]
            if len(hits) == 1:
                b = hits[0]
                pins.append(dict(net=shape.text.string, layer="Metal3", box=[b.left, b.bottom, b.right, b.top]))
    names = sorted(p["net"] for p in pins)
    if names != sorted(plan.PORTS):
        raise SizingError(f"{gds}: ports {names} on Metal3, expected {sorted(plan.PORTS)}")
    box = cell.bbox()
    return layout, dict(type="ota", bbox=[box.left, box.bottom, box.right, box.top], pins=pins)


def build(design_path: str, out: Path, engine: str, templates: Path | None = None, otas: Path | None = None) -> dict:
    design = lp1m_plan.load_design(design_path)
    tgds = templates or out.parent / "lp1m_templates.gds"
    meta = load_templates(tgds, design)
    ota_paths = {cell: (otas or out.parent) / f"{cell}.gds" for cell in lp1m_plan.OTA_CELLS}
    ota_layouts, tinfo = {}, dict(meta["templates"])
    for cell, path in ota_paths.items():
        ota_layouts[cell], tinfo[cell] = ota_template(path, cell)
    placement = lp1m_plan.place(design, tinfo)

    from boxbiq.layout import engines
    layout = kdb.Layout()
    layout.read(str(tgds))
    for cell, ota_layout in ota_layouts.items():
        if layout.dbu != 0.001 or ota_layout.dbu != 0.001:
            raise plan.PlanError(f"{tgds} or {ota_paths[cell]}: database unit is not 0.001 um")
    # copy_tree renames an OTA's subcells where they clash with cells already here (the kit's PCells)
    for cell, ota_layout in ota_layouts.items():
        layout.create_cell(cell).copy_tree(ota_layout.cell(cell))
    top = layout.create_cell(lp1m_plan.CELL)
    notes = []
    if engine == "laygo2":
        try:
            parts = engines.draw_laygo2(layout, top, placement, tinfo)
        except Exception as error:  # noqa: BLE001 - any failure of laygo2 hands the cell to klayout.db
            notes.append(f"{lp1m_plan.CELL}: laygo2 failed ({type(error).__name__}: {error}); drawing with klayout.db")
            layout.delete_cell(top.cell_index())
            top = layout.create_cell(lp1m_plan.CELL)
            engine = "klayout"
    if engine == "klayout":
        parts = engines.draw_klayout(layout, top, placement, tinfo)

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
    out.with_suffix(".placement.json").write_text(json.dumps(placement, indent=1))
    box = top.bbox()
    return dict(placement=placement, parts=parts, bbox=[box.left, box.bottom, box.right, box.top],
                otas=ota_paths, engine=engine, notes=notes)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m boxbiq.layout.lp1m", description=__doc__.splitlines()[0])
    ap.add_argument("design")
    ap.add_argument("out", type=Path)
    ap.add_argument("--engine", choices=("laygo2", "klayout"), default="laygo2")
    ap.add_argument("--templates", type=Path, help="templates GDS from the KLayout step (default: beside OUT)")
    ap.add_argument("--otas", type=Path, help="folder of the OTA cells' GDS (default: OUT's folder)")
    args = ap.parse_args(argv)
    try:
        result = build(args.design, args.out, args.engine, args.templates, args.otas)
    except (SizingError, plan.PlanError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in result["notes"]:
        print(note)
    engine = result["engine"]
    p = result["placement"]
    cell = p["cell"]
    for name in sorted({i["template"] for i in p["instances"]}):
        if name in result["otas"]:
            print(f"{cell}/{name}: copied from {result['otas'][name]} (drawn by its own step, python -m boxbiq.layout)")
        else:
            print(f"{cell}/{name}: template drawn by klayout (SG13_dev PCells and own shapes)")
    for part in result["parts"]:
        print(f"{cell} {part}")
    x0, y0, x1, y1 = result["bbox"]
    print(f"{cell}: {(x1 - x0) / 1000:.2f} um x {(y1 - y0) / 1000:.2f} um = {(x1 - x0) * (y1 - y0) / 1e6:.0f} um2 "
          f"(GDS bounding box)")
    print(f"{cell}: drawn by the {engine} engine; GDS written by boxbiq's klayout.db exporter")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
