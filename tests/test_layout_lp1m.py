"""lp1m layout: common centroid of the capacitor array, resistor segments, its two OTA cells of unequal size,
the two engines, refusals.

The KLayout binary draws the templates once for the module; tests that need it fail if it is missing.
"""

from __future__ import annotations

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "design" / "lp1m_two.json"   # two OTA sizings that differ
CASES = ROOT / "tests" / "cases" / "layout_lp1m"
BLOCK = CASES / "block.json"                         # the block section the layout is drawn from here
PDK_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
RES_MARKER = (128, 0)                                # the rppd PCell's body marker: w x l
PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "IBIAS"]
OTA_CELLS = ("lp1m_ota1", "lp1m_ota2")
OTA_PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SNSP", "SNSN", "VCM", "IBIAS"]
# lp1m's net on each OTA port (boxbiq/netlist/templates/lp1m.spice.j2)
OTA_NETS = {"lp1m_ota1": ["VDD", "VSS", "a1p", "a1n", "o1p", "o1n", "o1p", "o1n", "vcm", "ib1"],
            "lp1m_ota2": ["VDD", "VSS", "a2p", "a2n", "OUTP", "OUTN", "OUTP", "OUTN", "vcm", "ib2"]}
# metals and cuts of the wiring: a port's net in lp1m is joined by these alone, never through a device
WIRING = [("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
          ("Metal1.pin", (8, 2)), ("Metal2.pin", (10, 2)), ("Metal3.pin", (30, 2)), ("Metal4.pin", (50, 2))]
CUTS = [("Via1", (19, 0)), ("Via2", (29, 0)), ("Via3", (49, 0))]
MAGIC_WELL = 130                                     # nm of p-well that Magic derives round diffusion


def klayout_binary() -> str:
    exe = shutil.which("klayout")
    assert exe, "the KLayout binary is not on PATH; these tests need it"
    return exe


def run_klayout(script: str, design: Path, out: Path, *extra: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, KLAYOUT_PATH=str(PDK_KLAYOUT))
    return subprocess.run([klayout_binary(), "-zz", "-r", str(ROOT / "boxbiq/layout" / script),
                           "-rd", f"sizing={design}", *extra, "-rd", f"out={out}"],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=300)


def run_python(module: str, *args: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", module, *args], capture_output=True, text=True, env=env,
                          cwd=ROOT, timeout=300)


def design_with_block(folder: Path) -> Path:
    design = json.loads(NOMINAL.read_text())
    design["block"] = json.loads(BLOCK.read_text())
    path = folder / "lp1m.json"
    path.write_text(json.dumps(design))
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lp1m")
    design = design_with_block(folder)
    print("drawing the OTA cells' and lp1m's templates with the KLayout binary")
    for cell in OTA_CELLS:
        step = run_klayout("klayout_templates.py", design, folder / f"{cell}_templates.gds", "-rd", f"cell={cell}")
        assert step.returncode == 0, step.stdout + step.stderr
        step = run_python("boxbiq.layout", str(design), str(folder / f"{cell}.gds"), "--cell", cell)
        assert step.returncode == 0, step.stdout + step.stderr
    step = run_klayout("lp1m_templates.py", design, folder / "lp1m_templates.gds")
    assert step.returncode == 0, step.stdout + step.stderr
    gds = {}
    for engine in ("laygo2", "klayout"):
        print(f"placing lp1m with the {engine} engine")
        out = folder / f"lp1m_{engine}.gds"
        step = run_python("boxbiq.layout.lp1m", str(design), str(out), "--engine", engine,
                          "--templates", str(folder / "lp1m_templates.gds"), "--otas", str(folder))
        assert step.returncode == 0, step.stdout + step.stderr
        assert f"lp1m: drawn by the {engine} engine" in step.stdout
        assert f"wires and vias: {engine}" in step.stdout
        print(next(line for line in step.stdout.splitlines() if "bounding box" in line))
        gds[engine] = out
    placement = json.loads(gds["laygo2"].with_suffix(".placement.json").read_text())
    return dict(folder=folder, design=design, gds=gds, placement=placement)


def _top(gds: Path):
    ly = kdb.Layout()
    ly.read(str(gds))
    (top,) = ly.top_cells()
    return ly, top


def _instances(gds: Path, cell_name: str) -> list[kdb.Point]:
    ly, top = _top(gds)
    cell = ly.cell(cell_name)
    assert cell is not None, f"no {cell_name} in {gds}"
    return [inst.trans.disp for inst in top.each_inst() if inst.cell_index == cell.cell_index()]


def test_cap_groups_share_a_centroid_and_every_dummy_is_drawn(built):
    placement = built["placement"]
    units = {(i["x"], i["y"]): i["group"] for i in placement["instances"] if i["template"] == "lp1m_cap_unit"}
    tinfo = json.loads((built["folder"] / "lp1m_templates.json").read_text())["templates"]
    bx0, by0 = tinfo["lp1m_cap_unit"]["bbox"][:2]
    px, py = placement["cap"]["pitch"]
    side = placement["cap"]["side"]
    origins = _instances(built["gds"]["laygo2"], "lp1m_cap_unit")
    assert len(origins) == side * side
    sums: dict[str, list[float]] = {}
    for p in origins:
        group = units[(p.x + bx0, p.y + by0)]
        s = sums.setdefault(group, [0.0, 0.0, 0])
        s[0] += p.x / px
        s[1] += p.y / py
        s[2] += 1
    block = json.loads(BLOCK.read_text())
    want = {"C1P": block["cap"]["c1"]["units"], "C1N": block["cap"]["c1"]["units"],
            "C2P": block["cap"]["c2"]["units"], "C2N": block["cap"]["c2"]["units"]}
    assert {g: int(s[2]) for g, s in sums.items() if g != "D"} == want
    assert sums["D"][2] == side * side - sum(want.values())
    centre = {g: (s[0] / s[2], s[1] / s[2]) for g, s in sums.items() if g != "D"}
    for a in centre:
        for b in centre:
            assert math.dist(centre[a], centre[b]) <= 0.1, (a, b, centre)


def test_dummy_caps_have_both_plates_on_the_vss_track(built):
    placement = built["placement"]
    zone = placement["cap"]["zone"]
    ly, top = _top(built["gds"]["klayout"])
    via2 = kdb.Region(top.begin_shapes_rec(ly.find_layer(29, 0)))
    tinfo = json.loads((built["folder"] / "lp1m_templates.json").read_text())["templates"]
    t = tinfo["lp1m_cap_unit"]
    bx0, by0 = t["bbox"][:2]
    pads = [((p["box"][0] + p["box"][2]) // 2) for p in t["pins"]]
    dummies = [i for i in placement["instances"] if i["template"] == "lp1m_cap_unit" and i["group"] == "D"]
    assert dummies
    for inst in dummies:
        ox, oy = inst["x"] - bx0, inst["y"] - by0
        for x in pads:
            hits = via2.interacting(kdb.Region(kdb.Box(ox + x - 1, oy - 100_000, ox + x + 1, oy + 100_000)))
            hits = [p.bbox().center().y - oy for p in hits.each() if oy <= p.bbox().center().y <= oy + 40_000]
            assert hits == [zone["VSS"]], (inst["name"], hits)


# ---------------------------------------------------------------- the two OTA cells

def _ota_instances(gds: Path) -> dict[str, list[kdb.Instance]]:
    ly, top = _top(gds)
    found: dict[str, list] = {}
    for inst in top.each_inst():
        if inst.cell.name.startswith("lp1m_ota"):
            found.setdefault(inst.cell.name, []).append((inst.cell.name, inst.bbox(), inst.trans))
    return found


def test_one_instance_of_each_ota_cell_of_its_own_size(built):
    for engine, gds in built["gds"].items():
        found = _ota_instances(gds)
        print(f"{engine}: " + ", ".join(f"{cell} {items[0][1]}" for cell, items in sorted(found.items())))
        assert sorted(found) == list(OTA_CELLS) and all(len(items) == 1 for items in found.values())
        one, two = (found[cell][0][1] for cell in OTA_CELLS)
        assert (one.width(), one.height()) != (two.width(), two.height())

        # each OTA cell as drawn by its own step, unchanged
        ly, _ = _top(gds)
        for cell in OTA_CELLS:
            alone = kdb.Layout()
            alone.read(str(built["folder"] / f"{cell}.gds"))
            assert ly.cell(cell).bbox() == alone.top_cell().bbox(), cell


def test_the_ota_cells_overlap_nothing(built):
    ly, top = _top(built["gds"]["laygo2"])
    placed = [(inst.cell.name, inst.bbox()) for inst in top.each_inst()]
    for cell in OTA_CELLS:
        (box,) = [b for name, b in placed if name == cell]
        others = [(name, b) for name, b in placed if name != cell and b.overlaps(box)]
        assert not others, (cell, others)


def test_the_vcm_divider_stands_right_of_ota2_and_the_block_holds_both(built):
    placement = built["placement"]
    x = {i["device"]: i for i in placement["instances"] if i.get("device") in ("OTA1", "OTA2")}
    tinfo = {}
    for cell in OTA_CELLS:
        ly = kdb.Layout()
        ly.read(str(built["folder"] / f"{cell}.gds"))
        b = ly.top_cell().bbox()
        tinfo[cell] = b.width()
    right_of = {name: i["x"] + tinfo[i["template"]] for name, i in x.items()}
    divider = min(i["x"] for i in placement["instances"] if i["template"] == "lp1m_res_vcm")
    print(f"OTA1 {x['OTA1']['x']} to {right_of['OTA1']}, OTA2 {x['OTA2']['x']} to {right_of['OTA2']}, "
          f"divider from {divider}, block width {placement['width']}")
    assert x["OTA1"]["template"] == "lp1m_ota1" and x["OTA2"]["template"] == "lp1m_ota2"
    assert right_of["OTA1"] < x["OTA2"]["x"] and right_of["OTA2"] < divider
    assert max(right_of.values()) < placement["ring"]["inner"][2]


@pytest.mark.parametrize("grown, dx, dy", [("lp1m_ota1", 30_000, 25_000), ("lp1m_ota2", 30_000, 25_000),
                                            ("lp1m_ota1", 0, -20_000), ("lp1m_ota2", -20_000, 0)])
def test_the_plan_takes_ota_cells_of_any_size(built, grown, dx, dy):
    """One OTA cell made wider, taller or smaller than drawn, its ports kept at its top: the blocks right of
    it move with it, and the plan's own spacing check passes."""
    from boxbiq.layout import lp1m, lp1m_plan, plan
    folder = built["folder"]
    design = lp1m_plan.load_design(built["design"])
    tinfo = json.loads((folder / "lp1m_templates.json").read_text())["templates"]
    for cell in OTA_CELLS:
        tinfo[cell] = lp1m.ota_template(folder / f"{cell}.gds", cell)[1]
    before = lp1m_plan.place(design, tinfo)

    # the grown cell: bbox to the right and up, its port labels moved up with its top
    x0, y0, x1, y1 = tinfo[grown]["bbox"]
    pins = [dict(pin, box=[pin["box"][0], pin["box"][1] + dy, pin["box"][2], pin["box"][3] + dy])
            for pin in tinfo[grown]["pins"]]
    tinfo[grown] = dict(tinfo[grown], bbox=[x0, y0, x1 + dx, y1 + dy], pins=pins)
    after = lp1m_plan.place(design, tinfo)

    # the OTAs side by side, the divider right of OTA2, nothing over an OTA, all inside the ring
    boxes = []
    for inst in after["instances"]:
        bx0, by0, bx1, by1 = tinfo[inst["template"]]["bbox"]
        boxes.append((inst["template"], (inst["x"], inst["y"], inst["x"] + bx1 - bx0, inst["y"] + by1 - by0)))
    otas = {name: box for name, box in boxes if name in OTA_CELLS}
    one, two = otas["lp1m_ota1"], otas["lp1m_ota2"]
    divider = min(box[0] for name, box in boxes if name == "lp1m_res_vcm")
    print(f"{grown} by ({dx}, {dy}) nm: OTA1 {one}, OTA2 {two}, divider from {divider}, "
          f"block {before['width']} x {before['height']} -> {after['width']} x {after['height']} nm")
    assert one[2] < two[0] and two[2] < divider
    assert max(box[2] for _, box in boxes) < after["ring"]["inner"][2]
    assert after["width"] == before["width"] + dx
    for name, box in boxes:
        for cell, ota in otas.items():
            if name != cell:
                assert box[2] <= ota[0] or ota[2] <= box[0] or box[3] <= ota[1] or ota[3] <= box[1], (name, cell)

    # the Metal4 channel above the OTAs: every OTA port's stub rises to a track above both
    top = max(one[3], two[3])
    stubs = [r for r in after["routes"] if r["grid"] == "m34" and len(r["points"]) == 2
             and r["points"][0][1] < top < r["points"][1][1]
             and any(b[0] < r["points"][0][0] < b[2] for b in (one, two))]
    assert len(stubs) == 2 * len(plan.PORTS)


def _wiring_nets(gds: Path):
    """The flat layout's nets of the metals and vias alone (no device joins two of them), and the top cell."""
    ly, top = _top(gds)
    flat = kdb.Layout()
    flat.dbu = ly.dbu
    flat_top = flat.create_cell(top.name)
    flat_top.copy_tree(top)
    flat_top.flatten(-1, True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(flat, flat_top, []))
    layers = {}
    for name, (number, datatype) in WIRING + CUTS:
        layers[name] = l2n.make_layer(flat.layer(number, datatype), name.replace(".", "_"))
    metals = {}
    for name in ("Metal1", "Metal2", "Metal3", "Metal4"):
        metals[name] = layers[name] + layers[f"{name}.pin"]
        l2n.register(metals[name], f"{name}_all")
        l2n.connect(metals[name])
    for k, (cut, _) in enumerate(CUTS, start=1):
        l2n.connect(layers[cut])
        l2n.connect(metals[f"Metal{k}"], layers[cut])
        l2n.connect(layers[cut], metals[f"Metal{k + 1}"])
    l2n.extract_netlist()
    return l2n, metals["Metal3"], ly, top


def test_every_ota_port_is_on_its_own_net_of_lp1m(built):
    """Probed on the metals alone: two OTA ports share a net exactly where lp1m.spice.j2 joins them."""
    l2n, metal3, ly, top = _wiring_nets(built["gds"]["laygo2"])
    probes = {}
    for inst in top.each_inst():
        if inst.cell.name not in OTA_CELLS:
            continue
        for pin in lp1m_ota_pins(ly, inst.cell):
            net = l2n.probe_net(metal3, inst.trans * pin["centre"])
            assert net is not None, (inst.cell.name, pin["net"])
            probes[(inst.cell.name, pin["net"])] = net.cluster_id
    assert sorted(probes) == sorted((cell, port) for cell in OTA_CELLS for port in OTA_PORTS)
    want = {(cell, port): net for cell in OTA_CELLS for port, net in zip(OTA_PORTS, OTA_NETS[cell])}
    for a in probes:
        for b in probes:
            assert (probes[a] == probes[b]) == (want[a] == want[b]), (a, want[a], b, want[b])
    print(f"{len(probes)} OTA ports on {len(set(probes.values()))} nets of lp1m, as its schematic joins them")

    # the ports of lp1m itself reach the OTA ports on their nets
    labels = {s.text.string: s.text.trans.disp for s in top.shapes(ly.find_layer(30, 25)).each() if s.is_text()}
    for (cell, port), cluster in probes.items():
        net = want[(cell, port)]
        if net in labels:
            assert l2n.probe_net(metal3, labels[net]).cluster_id == cluster, (cell, port, net)


def lp1m_ota_pins(ly: kdb.Layout, cell: kdb.Cell) -> list[dict]:
    """Each port label of an OTA cell on Metal3, at its pin shape's centre."""
    shapes = [s.bbox() for s in cell.shapes(ly.find_layer(30, 2)).each()]
    pins = []
    for shape in cell.shapes(ly.find_layer(30, 25)).each():
        if shape.is_text():
            p = shape.text.trans.disp
            (box,) = [b for b in shapes if b.contains(p)]
            pins.append(dict(net=shape.text.string, centre=box.center()))
    return pins


def test_resistor_segments_have_one_length_and_width(built):
    block = json.loads(BLOCK.read_text())
    ly, top = _top(built["gds"]["laygo2"])
    marker = ly.find_layer(*RES_MARKER)
    for key in ("rin", "r12", "r21", "rq", "vcm"):
        want = block["vcm"] if key == "vcm" else block["res"][key]
        cell = ly.cell(f"lp1m_res_{key}")
        bodies = kdb.Region(cell.begin_shapes_rec(marker)).merged()
        assert bodies.count() == 1, key
        box = bodies.bbox()
        assert (box.width(), box.height()) == (round(want["w"] * 1e9), round(want["l"] * 1e9)), key
        placed = [i for i in top.each_inst() if i.cell_index == cell.cell_index()]
        assert len(placed) == 2 * want["segments"] + 2, key     # both halves and a dummy at each end
    widths = {round(block["res"][k]["w"] * 1e9) for k in ("rin", "r12", "r21", "rq")}
    assert len(widths) == 1


def _flat(gds: Path):
    ly, top = _top(gds)
    layers = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        # merged into a region of its own: one read straight from the layout is a view of it, which is empty
        # once the layout is gone, and two empty views would compare equal
        layers[(info.layer, info.datatype)] = kdb.Region(top.begin_shapes_rec(li)).merged()
    texts = sorted((s.text.string, s.text.trans.disp.x, s.text.trans.disp.y, ly.get_info(li).layer)
                   for li in ly.layer_indexes() for s in top.shapes(li).each() if s.is_text())
    return layers, texts


def test_laygo2_and_klayout_engines_draw_the_same_gds(built):
    a_layers, a_texts = _flat(built["gds"]["laygo2"])
    b_layers, b_texts = _flat(built["gds"]["klayout"])
    assert set(a_layers) == set(b_layers)
    drawn = sorted(key for key, region in a_layers.items() if not region.is_empty())
    print(f"{len(drawn)} layers drawn, compared by XOR: {drawn}")
    assert {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0)} <= set(drawn)
    for key in a_layers:
        assert (a_layers[key] ^ b_layers[key]).is_empty(), f"layer {key} differs"
    assert a_texts == b_texts and a_texts


def _pins(gds: Path) -> dict[str, list[kdb.Box]]:
    """Each top-cell text on Metal3 (30/25) with the pin shapes (30/2) under it; the text must sit on metal."""
    ly, top = _top(gds)
    metal = kdb.Region(top.begin_shapes_rec(ly.find_layer(30, 0)))
    shapes = kdb.Region(top.shapes(ly.find_layer(30, 2)))
    found: dict[str, list[kdb.Box]] = {}
    for shape in top.shapes(ly.find_layer(30, 25)).each():
        if not shape.is_text():
            continue
        p = shape.text.trans.disp
        spot = kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        assert not metal.interacting(spot).is_empty(), shape.text.string
        found.setdefault(shape.text.string, []).extend(b.bbox() for b in shapes.interacting(spot).each())
    return found


def test_each_port_is_labelled_once_on_its_pin_shape(built):
    ly, top = _top(built["gds"]["laygo2"])
    pins = _pins(built["gds"]["laygo2"])
    assert sorted(pins) == sorted(PORTS)
    assert all(len(boxes) == 1 for boxes in pins.values()), pins
    texts = [s.text.string for s in top.shapes(ly.find_layer(30, 25)).each() if s.is_text()]
    assert sorted(texts) == sorted(PORTS)
    assert top.shapes(ly.find_layer(30, 2)).size() == len(PORTS)


def test_each_port_pin_reaches_the_outline(built):
    """Magic's LEF outline is the p-well it derives 0.13 um round the ring's diffusion; every pin shape
    must touch its top or bottom edge from inside, on the port's own trunk."""
    ly, top = _top(built["gds"]["laygo2"])
    ring = kdb.Region(top.shapes(ly.find_layer(1, 0))).bbox()
    outline = ring.enlarged(MAGIC_WELL, MAGIC_WELL)
    trunks = kdb.Region(top.shapes(ly.find_layer(30, 0)))
    edges = {}
    for name, (box,) in _pins(built["gds"]["laygo2"]).items():
        assert outline.contains(box.p1) and outline.contains(box.p2), (name, box)
        assert box.bottom == outline.bottom or box.top == outline.top, (name, box, outline)
        assert (kdb.Region(box) - trunks).is_empty(), name
        edges[name] = "bottom" if box.bottom == outline.bottom else "top"
    assert edges == {label["net"]: label["edge"] for label in built["placement"]["labels"]}
    assert edges["INP"] == edges["INN"] and edges["OUTP"] == edges["OUTN"]


def test_outer_ring_is_closed_round_everything(built):
    ly, top = _top(built["gds"]["laygo2"])
    activ = kdb.Region(top.shapes(ly.find_layer(1, 0))).merged()
    rings = [p for p in activ.each() if p.holes() == 1]
    assert len(rings) == 1
    hole = kdb.Polygon(list(rings[0].each_point_hole(0))).bbox()
    pins = kdb.Region(top.shapes(ly.find_layer(30, 2))).bbox()
    assert rings[0].bbox().enlarged(100, 100) + pins == top.bbox()   # pSD over the ring's Activ, pins past it
    for inst in top.each_inst():
        if inst.cell.name.startswith("lp1m_via"):
            continue                                                 # the VSS trunk's vias down to the ring
        assert hole.contains(inst.bbox().p1) and hole.contains(inst.bbox().p2), inst.cell.name


@pytest.mark.parametrize("case", ["missing", "garbled", "no_ota", "no_ota2", "no_block"])
def test_bad_design_fails_and_writes_nothing(tmp_path, case):
    design = tmp_path / "lp1m.json"
    if case == "garbled":
        shutil.copy(CASES / "garbled.json", design)
    elif case in ("no_ota", "no_ota2", "no_block"):
        data = json.loads(NOMINAL.read_text())
        data["block"] = json.loads(BLOCK.read_text())
        if case == "no_ota2":
            del data["ota"]["ota2"]
        else:
            del data["ota" if case == "no_ota" else "block"]
        design.write_text(json.dumps(data))
    before = sorted(p.name for p in tmp_path.iterdir())
    expect = {"missing": "no such design file", "garbled": "not JSON", "no_ota": "no OTA sizing",
              "no_ota2": "no OTA sizing for ota2", "no_block": "no block section"}[case]
    step = run_klayout("lp1m_templates.py", design, tmp_path / "lp1m_templates.gds")
    assert step.returncode == 1 and expect in step.stderr, step.stdout + step.stderr
    step = run_python("boxbiq.layout.lp1m", str(design), str(tmp_path / "lp1m.gds"))
    assert step.returncode == 1 and expect in step.stderr, step.stdout + step.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == before


@pytest.mark.parametrize("path, value, expect", [
    ("res.rq.segments", 7, "res.rq.segments = 7"),
    ("res.rq.segments", 1, "from 2 to 64"),
    ("res.rin.segments", True, "not a whole number"),
    ("res.r12.l", float("nan"), "not a finite number"),
    ("res.r21.w", 0.49e-6, "outside"),
    ("cap.c1.units", 0, "from 1 to 200"),
    ("cap_unit.w", 1.13e-6, "outside"),
    ("bias.mn.kind", "pmos", "expected 'nmos'"),
    ("bias.mp.ng", 3, "ng must be even"),
    ("vcm.l", "106u", "not a finite number"),
    ("cap", None, "block: missing cap"),
    ("cap.c2", None, "block.cap: missing c2"),
])
def test_block_section_just_past_a_limit_is_refused(path, value, expect):
    from boxbiq.layout import lp1m_plan
    from boxbiq.netlist import SizingError
    block = json.loads(BLOCK.read_text())
    *keys, last = path.split(".")
    table = block
    for key in keys:
        table = table[key]
    if value is None:
        del table[last]
    else:
        table[last] = value
    with pytest.raises(SizingError, match=expect.replace("(", r"\(").replace(")", r"\)")):
        lp1m_plan.check_block(block, "block")


def test_odd_string_is_refused():
    from boxbiq.layout import lp1m_plan
    from boxbiq.netlist import SizingError
    block = json.loads(BLOCK.read_text())
    block["res"]["rq"]["segments"] = 7
    with pytest.raises(SizingError, match="res.rq.segments = 7"):
        lp1m_plan.check_block(block, "block")


def test_two_filter_widths_are_refused():
    from boxbiq.layout import lp1m_plan
    from boxbiq.netlist import SizingError
    block = json.loads(BLOCK.read_text())
    block["res"]["rq"]["w"] = 2.5e-6
    with pytest.raises(SizingError, match="2 widths"):
        lp1m_plan.check_block(block, "block")


BROKEN = "class Broken:\n    def __init__(self, *args, **kwargs):\n        raise RuntimeError('laygo2 is broken here')\n"


@pytest.mark.parametrize("how", ["import", "raise"])
def test_klayout_engine_draws_when_laygo2_fails(built, tmp_path, how):
    """A laygo2 that can't be imported, or one that raises: the klayout.db engine draws the same
    placement and says so."""
    fake = tmp_path / "fake" / "laygo2"
    (fake / "object").mkdir(parents=True)
    if how == "import":
        (fake / "__init__.py").write_text('raise ImportError("laygo2 is broken here")\n')
    else:
        (fake / "__init__.py").write_text("")
        (fake / "object" / "__init__.py").write_text("")
        names = {"database": ["Design"], "grid": ["CircularMapping", "CircularMappingArray", "OneDimGrid",
                                                   "PlacementGrid", "RoutingGrid"],
                 "physical": ["Pin", "Rect", "Text", "Instance"], "template": ["NativeInstanceTemplate"]}
        for module, classes in names.items():
            (fake / "object" / f"{module}.py").write_text(BROKEN + "".join(f"{c} = Broken\n" for c in classes))
    folder = built["folder"]
    out = tmp_path / "lp1m.gds"
    env = dict(os.environ, PYTHONPATH=f"{tmp_path / 'fake'}{os.pathsep}{ROOT}")
    step = subprocess.run([sys.executable, "-m", "boxbiq.layout.lp1m", str(built["design"]), str(out),
                           "--templates", str(folder / "lp1m_templates.gds"), "--otas", str(folder)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=300)
    assert step.returncode == 0, step.stdout + step.stderr
    error = "ImportError" if how == "import" else "RuntimeError"
    assert f"laygo2 failed ({error}: laygo2 is broken here); drawing with klayout.db" in step.stdout
    assert "lp1m: drawn by the klayout engine" in step.stdout
    a_layers, _ = _flat(out)
    b_layers, _ = _flat(built["gds"]["klayout"])
    assert all((a_layers[key] ^ b_layers[key]).is_empty() for key in b_layers)


def test_bias_rows_sit_in_closed_rings_of_their_own_kind(built):
    """Each bias row cell holds its own ring: ptap round the NMOS, ntap in NWell round the PMOS, within 10 um."""
    ly, top = _top(built["gds"]["laygo2"])
    rows = [c for c in ly.each_cell() if c.name.startswith("lp1m_row_")]
    assert sorted(c.name[9] for c in rows) == ["n", "p"]
    for cell in rows:
        def region(number):
            li = ly.find_layer(number, 0)
            return kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()
        activ, poly, psd, nwell = region(1), region(5), region(14), region(31)
        if cell.name[9] == "n":
            taps, devices = (activ & psd) - nwell, activ - psd - nwell
        else:
            taps, devices = (activ & nwell) - psd, activ & psd & nwell
        devices = devices.interacting(activ & poly)
        rings = [p for p in taps.merged().each() if p.holes() == 1]
        assert len(rings) == 1 and devices.count() == 1, cell.name
        hole = kdb.Polygon(list(rings[0].each_point_hole(0))).bbox()
        box = devices.bbox()
        assert hole.contains(box.p1) and hole.contains(box.p2), cell.name
        gaps = (box.left - hole.left, hole.right - box.right, box.bottom - hole.bottom, hole.top - box.top)
        assert max(gaps) <= 10_000, (cell.name, gaps)


@pytest.mark.parametrize("top, edge", [(29_990, "top"), (30_010, "bottom")])
def test_a_port_takes_the_shorter_way_to_the_edge(top, edge):
    from boxbiq.layout import lp1m_plan
    ways = lp1m_plan.edge_ways(["A"], {"A": 0}, {"A": (10_000, 20_000)}, 0, top)
    assert ways == {"A": edge}


@pytest.mark.parametrize("top, edge", [(39_990, "top"), (40_010, "bottom")])
def test_a_run_beside_another_trunk_counts_twice(top, edge):
    from boxbiq.layout import lp1m_plan
    trunk_x = {"A": 0, "B": lp1m_plan.TRACK_P, "C": -2 * lp1m_plan.TRACK_P}
    spans = {"A": (10_000, 20_000), "B": (0, 10_000), "C": (0, 10_000)}
    assert lp1m_plan.edge_ways(["A"], trunk_x, spans, 0, top) == {"A": edge}


@pytest.mark.parametrize("spans, edge", [({"INP": (10_000, 10_000), "INN": (29_000, 29_000)}, "bottom"),
                                         ({"INP": (30_000, 30_000), "INN": (11_000, 11_000)}, "top")])
def test_the_ports_of_a_pair_go_the_same_way(spans, edge):
    from boxbiq.layout import lp1m_plan
    ways = lp1m_plan.edge_ways(["INP", "INN"], {"INP": 0, "INN": 10_000}, spans, 0, 40_000)
    assert ways == {"INP": edge, "INN": edge}


@pytest.mark.parametrize("edge, box, end", [("bottom", [-150, -130, 150, 520], 20),
                                            ("top", [-150, 29_480, 150, 30_130], 29_980)])
def test_a_pin_lies_at_the_edge_on_its_trunk(edge, box, end):
    from boxbiq.layout import lp1m_plan
    pin = lp1m_plan.edge_pin("A", edge, {"A": 0}, {"A": (10_000, 20_000)}, [0, 0, 50_000, 30_000], [], {})
    assert pin["label"]["box"] == box and pin["end"] == end
    assert box[1] < pin["label"]["y"] - lp1m_plan.TRACK_W // 2 < box[3]


@pytest.mark.parametrize("x, fails", [(350, True), (360, False), (-1350, True), (-1360, False)])
def test_an_instance_in_the_way_of_a_trunk_is_refused(x, fails):
    from boxbiq.layout import lp1m_plan
    tinfo = {"block": {"bbox": [0, 0, 1000, 1000], "pins": []}}
    instances = [dict(name="I_BLOCK", template="block", x=x, y=5_000, mirror=False)]
    args = ("A", "bottom", {"A": 0}, {"A": (10_000, 20_000)}, [0, 0, 50_000, 30_000], instances, tinfo)
    if fails:
        with pytest.raises(lp1m_plan.PlanError, match="the trunk of A can't reach the bottom edge: I_BLOCK"):
            lp1m_plan.edge_pin(*args)
    else:
        assert lp1m_plan.edge_pin(*args)["end"] == 20
