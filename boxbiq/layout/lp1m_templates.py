# lp1m templates, drawn inside the KLayout binary (the kit's PCells only load there).
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r boxbiq/layout/lp1m_templates.py \
#       -rd sizing=build/lp1m.json -rd out=build/gds/lp1m_templates.gds
# Writes the GDS and, beside it, a JSON with each template's bbox and pin shapes (nm).
import json
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from boxbiq.layout import lp1m_plan, plan  # noqa: E402
from boxbiq.layout.klayout_templates import Drawer, write_atomic  # noqa: E402
from boxbiq.netlist import SizingError  # noqa: E402


def main(design_path, out_path):
    try:
        design = lp1m_plan.load_design(design_path)
        specs = lp1m_plan.templates(design)
    except (SizingError, plan.PlanError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    d = Drawer()
    for spec in specs:
        getattr(d, spec["type"])(spec)

    # write both files only once everything is drawn
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    tmp = out_path + ".tmp.gds"
    d.ly.write(tmp)
    os.replace(tmp, out_path)
    meta = dict(sizing=os.path.abspath(design_path), digest=lp1m_plan.digest(design), cell=lp1m_plan.CELL,
                specs=specs, templates=d.info)
    write_atomic(os.path.splitext(out_path)[0] + ".json", json.dumps(meta, indent=1).encode())
    for spec in specs:
        print(f"template {spec['name']}: klayout (SG13_dev PCells and own shapes)")
    print(f"wrote {out_path}")
    return 0


if __name__ == "__main__" or "sizing" in globals():
    _sizing = globals().get("sizing")
    _out = globals().get("out")
    if not _sizing or not _out:
        print("usage: klayout -zz -r boxbiq/layout/lp1m_templates.py -rd sizing=DESIGN.json -rd out=OUT.gds",
              file=sys.stderr)
        rc = 1
    else:
        rc = main(_sizing, _out)
    if rc:
        sys.exit(rc)
