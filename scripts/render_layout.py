"""Render a layout to a PNG with the kit's layer colours.

    $PYTHON_EXE scripts/render_layout.py build/gds/lp1m.gds doc/lp1m_layout.png
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

# layers left out of the picture: implants, markers and cuts hide the floorplan
HIDDEN = {(14, 0), (44, 0), (6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (111, 0), (28, 0), (24, 0),
          (7, 0), (36, 0), (129, 0), (38, 0), (51, 0), (63, 0), (128, 0)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("png", type=Path)
    ap.add_argument("--width", type=int, default=1400, help="pixels")
    args = ap.parse_args(argv)
    if not args.gds.is_file():
        print(f"error: {args.gds}: no such layout", file=sys.stderr)
        return 1
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

    # load the layout with the kit's layer properties
    view = klay.LayoutView()
    view.load_layout(str(args.gds), True)
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    layout = view.cellview(0).layout()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            node.visible = False
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # size the picture to the cell's aspect
    box = view.cellview(0).cell.bbox()
    height = max(200, int(args.width * box.height() / max(1, box.width())))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"wrote {args.png} ({args.width} x {height} px, {args.png.stat().st_size // 1024} kB) from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
