# OTA templates, drawn inside the KLayout binary (the kit's PCells only load there).
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r boxbiq/layout/klayout_templates.py \
#       -rd sizing=build/lp1m.json -rd cell=lp1m_ota1 -rd out=build/gds/lp1m_ota1_templates.gds
# Writes the GDS and, beside it, a JSON with each template's bbox and pin shapes (nm). A TOML sizing names
# its own cell, so it needs no cell.
import json
import os
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import pya  # noqa: E402

from boxbiq.layout import plan  # noqa: E402
from boxbiq.netlist import SizingError, load_sizing  # noqa: E402

L = plan.LAYER


def um(v_nm):
    text = f"{v_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


class Drawer:
    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.info = {}

    def li(self, name):
        layer, dt = L[name]
        return self.ly.layer(layer, dt)

    def box(self, cell, name, x0, y0, x1, y1):
        cell.shapes(self.li(name)).insert(pya.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1))))

    def square(self, cell, name, xc, yc, side):
        h = side // 2
        self.box(cell, name, xc - h, yc - h, xc - h + side, yc - h + side)

    def pcell(self, name, params):
        cell = self.ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} of SG13_dev did not load: is KLAYOUT_PATH the kit's klayout folder?")
        return cell

    def shapes_of(self, cell, name):
        out = []
        for shape in cell.shapes(self.li(name)).each():
            if shape.is_box() or shape.is_polygon():
                out.append(shape.bbox())
        return out

    def via_stack(self, cell, xc, yc, lower, upper, pad=480):
        """Cuts from Metal{lower} to Metal{upper} at one point, with pads on the metals between."""
        for k in range(lower, upper):
            self.square(cell, f"Via{k}", xc, yc, plan.VIA_CUT)
            if k > lower:
                self.square(cell, f"Metal{k}", xc, yc, pad)
        self.square(cell, f"Metal{upper}", xc, yc, pad)

    # ------------------------------------------------------------ a device row with dummies and its ring
    def row(self, spec):
        kind, wf, l, units = spec["kind"], spec["wf"], spec["l"], spec["units"]
        nf = 2 * len(units) + 2
        cell = self.ly.create_cell(spec["name"])
        dev = self.pcell("nmosHV" if kind == "nmos" else "pmosHV",
                         {"w": um(wf * nf), "l": um(l), "ng": str(nf)})
        cell.insert(pya.CellInstArray(dev.cell_index(), pya.Trans()))
        act = dev.bbox_per_layer(self.li("Activ"))
        strips = sorted((b for b in self.shapes_of(dev, "Metal1") if b.height() >= wf - 1), key=lambda b: b.left)
        fingers = sorted((b for b in self.shapes_of(dev, "GatPoly") if b.height() > wf), key=lambda b: b.left)
        if len(strips) != nf + 1 or len(fingers) != nf or act.bottom != 0 or act.height() != wf:
            raise RuntimeError(f"{spec['name']}: the {kind} PCell drew {len(strips)} strips and {len(fingers)} "
                               f"fingers for ng={nf}; expected {nf + 1} and {nf}")
        width = act.right
        rail, source = spec["rail"], spec["source"]
        bottom, top = spec["bottom_tracks"], spec["top_tracks"]
        yb = [-900 - plan.TRACK_P * i for i in range(len(bottom))]
        yt = [wf + 1080 + plan.TRACK_P * j for j in range(len(top))]
        inner_bottom = (yb[-1] if yb else -300) - 550
        inner_top = (yt[-1] if yt else wf + 580) + 550
        inner_left, inner_right = -1000, width + 1000
        band = plan.RING_BAND
        pins = []
        half = plan.TRACK_W // 2
        t_left, t_right = -600, width + 600

        def strip_net(k):
            if k == 0 or k == nf:
                return source          # dummy's outer strip: on the source, so the dummy is shorted
            if k % 2:
                return source
            return spec["drain"][units[(k - 2) // 2]]

        for k, s in enumerate(strips):
            xc = s.center().x
            net = strip_net(k)
            if net == rail:
                self.box(cell, "Metal1", xc - 130, inner_bottom, xc + 130, 200)
            else:
                y = yb[bottom.index(net)]
                self.box(cell, "Metal1", xc - 130, y - 150, xc + 130, 200)
                self.square(cell, "Via1", xc, y, plan.VIA_CUT)
        for i, net in enumerate(bottom):
            self.box(cell, "Metal2", t_left, yb[i] - half, t_right, yb[i] + half)
            pins.append(dict(net=net, layer="Metal2", box=[t_left, yb[i] - half, t_right, yb[i] + half]))

        # gates: one poly bar per unit (its two fingers), one per dummy finger
        bars = [(fingers[0].left, fingers[0].right, source)]
        for u, name in enumerate(units):
            bars.append((fingers[1 + 2 * u].left, fingers[2 + 2 * u].right, spec["gate"][name]))
        bars.append((fingers[-1].left, fingers[-1].right, source))
        for x0, x1, net in bars:
            self.box(cell, "GatPoly", x0, wf + 100, x1, wf + 580)
            xc = (x0 + x1) // 2
            self.box(cell, "Cont", xc - 80, wf + 260, xc + 80, wf + 420)
            if net == rail:
                self.box(cell, "Metal1", xc - 150, wf + 210, xc + 150, inner_top + 10)
            else:
                y = yt[top.index(net)]
                self.box(cell, "Metal1", xc - 150, wf + 210, xc + 150, y + 150)
                self.square(cell, "Via1", xc, y, plan.VIA_CUT)
        for j, net in enumerate(top):
            self.box(cell, "Metal2", t_left, yt[j] - half, t_right, yt[j] + half)
            pins.append(dict(net=net, layer="Metal2", box=[t_left, yt[j] - half, t_right, yt[j] + half]))
        # thick oxide over the whole gate region, poly bars included
        self.box(cell, "ThickGateOx", -620, -620, width + 620, wf + 620)

        # guard ring: p+ (ptap) for NMOS, n+ in NWell (ntap) for PMOS; Metal1 on the rail
        ox0, oy0, ox1, oy1 = inner_left - band, inner_bottom - band, inner_right + band, inner_top + band
        bands = [(ox0, oy0, ox1, inner_bottom), (ox0, inner_top, ox1, oy1),
                 (ox0, inner_bottom, inner_left, inner_top), (inner_right, inner_bottom, ox1, inner_top)]
        for b in bands:
            self.box(cell, "Activ", *b)
            self.box(cell, "Metal1", *b)
            if kind == "nmos":
                self.box(cell, "pSD", b[0] - 100, b[1] - 100, b[2] + 100, b[3] + 100)
        if kind == "pmos":
            self.box(cell, "NWell", ox0 - 400, oy0 - 400, ox1 + 400, oy1 + 400)
        c = 80
        for yc in (oy0 + band // 2, oy1 - band // 2):
            x = ox0 + 100
            while x + 160 <= ox1 - 100:
                self.box(cell, "Cont", x, yc - c, x + 160, yc + c)
                x += 360
            # Metal2 rail over the band, for the rail's trunk
            self.box(cell, "Metal2", ox0, yc - band // 2, ox1, yc + band // 2)
            pins.append(dict(net=rail, layer="Metal2", box=[ox0, yc - band // 2, ox1, yc + band // 2]))
            x = ox0 + 300
            while x + 300 <= ox1:
                self.square(cell, "Via1", x, yc, plan.VIA_CUT)
                x += 720
        for xc in (ox0 + band // 2, ox1 - band // 2):
            y = inner_bottom + 200
            while y + 160 <= inner_top - 200:
                self.box(cell, "Cont", xc - c, y, xc + c, y + 160)
                y += 360
        self.info[spec["name"]] = dict(type="row", bbox=self.bbox(cell), pins=pins,
                                       ring=[ox0, oy0, ox1, oy1], ring_inner=[inner_left, inner_bottom, inner_right, inner_top],
                                       ring_net=rail, active=[0, 0, width, wf], units=units)

    # ------------------------------------------------------------ rppd with via stacks on its heads
    def res(self, spec):
        cell = self.ly.create_cell(spec["name"])
        dev = self.pcell("rppd", {"w": um(spec["w"]), "l": um(spec["l"]), "b": "0"})
        cell.insert(pya.CellInstArray(dev.cell_index(), pya.Trans()))
        heads = sorted(self.shapes_of(dev, "Metal1"), key=lambda b: b.bottom)
        heads = [heads[0], heads[-1]]
        pins = []
        upper = spec.get("upper", 4)
        for net, h in zip(("a", "b"), heads):
            xc, yc = h.center().x, h.center().y
            self.via_stack(cell, xc, yc, 1, upper)
            pins.append(dict(net=net, layer=f"Metal{upper}", box=[xc - 240, yc - 240, xc + 240, yc + 240]))
        self.info[spec["name"]] = dict(type="res", bbox=self.bbox(cell), pins=pins)

    # ------------------------------------------------------------ cmim with its plates brought down to Metal4
    def cap(self, spec):
        cell = self.ly.create_cell(spec["name"])
        dev = self.pcell("cmim", {"w": um(spec["w"]), "l": um(spec["l"])})
        cell.insert(pya.CellInstArray(dev.cell_index(), pya.Trans()))
        mim = dev.bbox_per_layer(self.li("Metal5"))
        w, l = mim.right - 600, mim.top - 600
        # bottom plate (MINUS): a Metal5 tab with Via4 to a Metal4 pad
        self.box(cell, "Metal5", w + 590, -600, w + 2000, 200)
        xm, ym = w + 1300, -200
        self.square(cell, "Via4", xm, ym, plan.VIA_CUT)
        self.square(cell, "Metal4", xm, ym, 480)
        # top plate (PLUS): a TopMetal1 tab, TopVia1 to a Metal5 island, Via4 to a Metal4 pad
        tm = dev.bbox_per_layer(self.li("TopMetal1"))   # the PCell's plate is not always 200 nm inside
        yt = tm.top - 1000
        xt = w + 2400
        self.box(cell, "TopMetal1", tm.right - 200, tm.top - 2000, w + 3100, tm.top)
        self.square(cell, "TopVia1", xt, yt, 420)
        self.square(cell, "Metal5", xt, yt, 620)
        self.square(cell, "Via4", xt, yt, plan.VIA_CUT)
        self.square(cell, "Metal4", xt, yt, 480)
        pins = [dict(net="a", layer="Metal4", box=[xt - 240, yt - 240, xt + 240, yt + 240]),
                dict(net="b", layer="Metal4", box=[xm - 240, ym - 240, xm + 240, ym + 240])]
        self.info[spec["name"]] = dict(type="cap", bbox=self.bbox(cell), pins=pins)

    def via(self, spec):
        cell = self.ly.create_cell(spec["name"])
        self.square(cell, spec["cut"], 0, 0, plan.VIA_CUT)
        self.square(cell, spec["lower"], 0, 0, plan.TRACK_W)
        self.square(cell, spec["upper"], 0, 0, plan.TRACK_W)
        self.info[spec["name"]] = dict(type="via", bbox=self.bbox(cell), pins=[])

    def bbox(self, cell):
        b = cell.bbox()
        return [b.left, b.bottom, b.right, b.top]


def write_atomic(path, data: bytes):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    handle, name = tempfile.mkstemp(dir=os.path.dirname(os.path.abspath(path)), prefix="." + os.path.basename(path))
    with os.fdopen(handle, "wb") as out:
        out.write(data)
    os.replace(name, path)


def main(sizing_path, out_path, cell=None):
    try:
        sizing = load_sizing(sizing_path, cell)
        specs = plan.templates(sizing)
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
    meta = dict(sizing=os.path.abspath(sizing_path), digest=plan.sizing_digest(sizing), cell=sizing["cell"],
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
        print("usage: klayout -zz -r boxbiq/layout/klayout_templates.py -rd sizing=SIZING -rd out=OUT.gds "
              "[-rd cell=CELL]", file=sys.stderr)
        rc = 1
    else:
        rc = main(_sizing, _out, globals().get("cell") or None)
    if rc:
        sys.exit(rc)
