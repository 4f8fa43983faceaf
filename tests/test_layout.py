"""OTA layout generator (the ota_fd template, drawn as lp1m_ota1 or lp1m_ota2): pins, refusals, the two
engines, guard rings, one cell a position.

Tests that need the KLayout binary run it; if it is missing they fail.
"""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "design" / "lp1m_two.json"     # OTA2: Cc x0.8, m56 x1.5 of OTA1's
PDK_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# a second sizing inside the plan's rules, far from the nominal one
CASES = ROOT / "tests" / "cases" / "sizing"
OTHER = (CASES / "other_sizing.toml").read_text()


def klayout_binary() -> str:
    exe = shutil.which("klayout")
    assert exe, "the KLayout binary is not on PATH; these tests need it"
    return exe


def run_templates(sizing: Path, out: Path, cell: str | None = None) -> subprocess.CompletedProcess:
    env = dict(os.environ, KLAYOUT_PATH=str(PDK_KLAYOUT))
    told = ["-rd", f"cell={cell}"] if cell else []
    return subprocess.run([klayout_binary(), "-zz", "-r", str(ROOT / "boxbiq/layout/klayout_templates.py"),
                           "-rd", f"sizing={sizing}", *told, "-rd", f"out={out}"],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=300)


def run_layout(sizing: Path, out: Path, *extra: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "boxbiq.layout", str(sizing), str(out), *extra],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=300)


def generate(sizing: Path, folder: Path, engine: str = "laygo2", cell: str | None = None, name: str = "") -> Path:
    """A TOML sizing is drawn as its own cell (ota_fd); a design's OTA as the cell asked for."""
    cell_name = cell or "ota_fd"
    templates = folder / f"{cell_name}_templates.gds"
    if not templates.exists():
        step1 = run_templates(sizing, templates, cell)
        assert step1.returncode == 0, step1.stdout + step1.stderr
    out = folder / (name or f"{cell_name}.gds")
    told = ["--cell", cell] if cell else []
    step2 = run_layout(sizing, out, "--engine", engine, "--templates", str(templates), *told)
    assert step2.returncode == 0, step2.stdout + step2.stderr
    assert f"wires and vias: {engine}" in step2.stdout
    print(next(line for line in step2.stdout.splitlines() if "bounding box" in line))
    return out


def schematic_ports(sizing: Path, folder: Path, cell: str | None = None) -> list[str]:
    from boxbiq.netlist import load_sizing, render
    text = render("ota_fd.spice.j2", load_sizing(sizing, cell), str(sizing))
    line = next(l for l in text.splitlines() if l.lower().startswith(".subckt"))
    return line.split()[2:]


def labels_on_metal(gds: Path) -> dict[str, list[str]]:
    """Port labels of the top cell: text on a pin-text layer (datatype 25) with metal of that layer under it."""
    from boxbiq.layout import plan
    ly = kdb.Layout()
    ly.read(str(gds))
    (top,) = ly.top_cells()
    found: dict[str, list[str]] = {}
    for metal, (number, dt) in plan.PIN_TEXT.items():
        text_li = ly.find_layer(number, dt)
        metal_li = ly.find_layer(*plan.LAYER[metal])
        if text_li is None:
            continue
        drawn = kdb.Region(top.begin_shapes_rec(metal_li)) if metal_li is not None else kdb.Region()
        for shape in top.shapes(text_li).each():
            if shape.is_text():
                p = shape.text.trans.disp
                on = drawn.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
                if not on.is_empty():
                    found.setdefault(shape.text.string, []).append(metal)
    return found


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    return generate(NOMINAL, folder, cell="lp1m_ota1"), folder


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    return generate(NOMINAL, folder, cell="lp1m_ota2"), folder


@pytest.fixture(scope="module")
def other(tmp_path_factory):
    folder = tmp_path_factory.mktemp("other")
    sizing = folder / "ota_fd_other.toml"
    sizing.write_text(OTHER)
    return generate(sizing, folder), folder, sizing


def test_nominal_has_every_port_label_on_metal(nominal):
    gds, folder = nominal
    ly = kdb.Layout()
    ly.read(str(gds))
    assert [c.name for c in ly.top_cells()] == ["lp1m_ota1"]
    ports = schematic_ports(NOMINAL, folder, "lp1m_ota1")
    assert ports == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SNSP", "SNSN", "VCM", "IBIAS"]
    labels = labels_on_metal(gds)
    assert sorted(labels) == sorted(ports), labels
    assert all(len(v) == 1 for v in labels.values()), labels


def test_other_sizing_has_every_port_label_on_metal(other):
    gds, folder, sizing = other
    labels = labels_on_metal(gds)
    assert sorted(labels) == sorted(schematic_ports(sizing, folder))


def test_sense_ports_are_not_joined_to_outputs(nominal):
    """SNSP/SNSN and OUTP/OUTN are four nets: their trunks are four separate Metal3 shapes."""
    gds, _ = nominal
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    m3 = kdb.Region(top.begin_shapes_rec(ly.find_layer(30, 0))).merged()
    texts = {s.text.string: s.text.trans.disp for s in top.shapes(ly.find_layer(30, 25)).each() if s.is_text()}
    owner = {}
    for name in ("OUTP", "OUTN", "SNSP", "SNSN"):
        p = texts[name]
        hit = [i for i, poly in enumerate(m3.each()) if poly.inside(p)]
        assert len(hit) == 1, name
        owner[name] = hit[0]
    assert len(set(owner.values())) == 4


def test_each_position_is_drawn_as_its_own_cell(nominal, second):
    """OTA2 of the case has Cc at 0.8 of OTA1's side and wider m56: another cell, other templates, other size."""
    from boxbiq.netlist import load_sizing
    cells = {}
    for cell, (gds, folder) in (("lp1m_ota1", nominal), ("lp1m_ota2", second)):
        ly = kdb.Layout()
        ly.read(str(gds))
        assert [c.name for c in ly.top_cells()] == [cell]
        assert sorted(labels_on_metal(gds)) == sorted(schematic_ports(NOMINAL, folder, cell))
        meta = json.loads((folder / f"{cell}_templates.json").read_text())
        assert meta["cell"] == cell and all(name.startswith(f"{cell}_") for name in meta["templates"])
        side = round(load_sizing(NOMINAL, cell)["cap"]["cc"]["w"] * 1e9)
        assert [t["w"] for t in meta["specs"] if t["name"] == f"{cell}_cap_cc"] == [side]
        cells[cell] = ly.top_cell().bbox()
    print(f"bounding boxes: {cells}")
    assert cells["lp1m_ota1"] != cells["lp1m_ota2"]


def test_a_design_needs_the_cell_and_nothing_is_written(tmp_path):
    step1 = run_templates(NOMINAL, tmp_path / "ota_templates.gds")
    assert step1.returncode == 1 and "name the cell (lp1m_ota1, lp1m_ota2)" in step1.stderr, step1.stderr
    step2 = run_layout(NOMINAL, tmp_path / "ota.gds")
    assert step2.returncode == 1 and "name the cell (lp1m_ota1, lp1m_ota2)" in step2.stderr, step2.stderr
    step3 = run_layout(NOMINAL, tmp_path / "ota.gds", "--cell", "ota_fd")
    assert step3.returncode == 1 and "OTA 'ota_fd'" in step3.stderr, step3.stderr
    assert not list(tmp_path.iterdir())


def test_templates_of_the_other_position_are_refused(nominal, second, tmp_path):
    _, folder = second
    out = tmp_path / "lp1m_ota1.gds"
    step = run_layout(NOMINAL, out, "--cell", "lp1m_ota1", "--templates", str(folder / "lp1m_ota2_templates.gds"))
    assert step.returncode != 0 and "another sizing" in step.stderr, step.stderr
    assert not out.exists()


@pytest.mark.parametrize("case", ["missing", "garbled", "nokit"])
def test_bad_sizing_fails_clearly_and_writes_nothing(tmp_path, case):
    sizing = tmp_path / "ota_fd.toml"
    if case != "missing":
        shutil.copy(CASES / f"{case}.toml", sizing)
    templates = tmp_path / "ota_fd_templates.gds"
    step1 = run_templates(sizing, templates)
    assert step1.returncode != 0
    expect = {"missing": "no such sizing file", "garbled": "not TOML", "nokit": "kit 'nokit'"}[case]
    assert expect in step1.stderr, step1.stderr
    out = tmp_path / "ota_fd.gds"
    step2 = run_layout(sizing, out)
    assert step2.returncode != 0
    assert expect in step2.stderr, step2.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == (["ota_fd.toml"] if case != "missing" else [])


def test_templates_of_another_sizing_are_refused(nominal, other, tmp_path):
    _, folder_nominal = nominal
    _, _, sizing_other = other
    out = tmp_path / "ota_fd.gds"
    step = run_layout(sizing_other, out, "--templates", str(folder_nominal / "lp1m_ota1_templates.gds"))
    assert step.returncode != 0 and "another sizing" in step.stderr, step.stderr
    assert not out.exists()


def _flat(gds: Path):
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    layers = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        # merged into a region of its own: one read straight from the layout is a view of it, which is empty
        # once the layout is gone, and two empty views would compare equal
        layers[(info.layer, info.datatype)] = kdb.Region(top.begin_shapes_rec(li)).merged()
    texts = sorted((s.text.string, s.text.trans.disp.x, s.text.trans.disp.y, k)
                   for k, li in ((ly.get_info(li).layer, li) for li in ly.layer_indexes())
                   for s in top.shapes(li).each() if s.is_text())
    return layers, texts


@pytest.mark.parametrize("which", ["nominal", "second", "other"])
def test_laygo2_and_klayout_engines_draw_the_same_gds(which, nominal, second, other):
    gds, folder = {"nominal": nominal, "second": second, "other": other[:2]}[which]
    sizing = other[2] if which == "other" else NOMINAL
    cell = {"nominal": "lp1m_ota1", "second": "lp1m_ota2", "other": None}[which]
    gds_kl = generate(sizing, folder, engine="klayout", cell=cell, name="klayout.gds")
    a_layers, a_texts = _flat(gds)
    b_layers, b_texts = _flat(gds_kl)
    assert set(a_layers) == set(b_layers)
    drawn = sorted(key for key, region in a_layers.items() if not region.is_empty())
    print(f"{len(drawn)} layers drawn, compared by XOR: {drawn}")
    assert {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0)} <= set(drawn)
    for key in a_layers:
        assert (a_layers[key] ^ b_layers[key]).is_empty(), f"layer {key} differs"
    assert a_texts == b_texts and a_texts


def _rings(gds: Path):
    """Device Activ, gates and taps of the flattened cell, for both kinds."""
    from boxbiq.layout import plan
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()

    def region(name):
        li = ly.find_layer(*plan.LAYER[name])
        return kdb.Region(top.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()
    activ, poly, psd, nwell, m1 = (region(n) for n in ("Activ", "GatPoly", "pSD", "NWell", "Metal1"))
    gates = activ & poly
    out = {}
    for kind, taps, devices in (
            ("nmos", (activ & psd) - nwell, activ - psd - nwell),
            ("pmos", (activ & nwell) - psd, activ & psd & nwell)):
        dev_activ = devices.interacting(gates)
        out[kind] = (taps.merged(), dev_activ, m1)
    return out


@pytest.mark.parametrize("which", ["nominal", "second", "other"])
def test_every_transistor_in_a_closed_ring_within_10um(which, nominal, second, other):
    gds = {"nominal": nominal, "second": second, "other": other}[which][0]
    for kind, (taps, devices, m1) in _rings(gds).items():
        assert not devices.is_empty()
        rings = [p for p in taps.each() if p.holes() > 0]
        assert rings, f"no closed {kind} ring"
        for dev in devices.each():
            box = dev.bbox()
            holders = [r for r in rings if any(kdb.Polygon(list(r.each_point_hole(h))).bbox().contains(box.center())
                                               for h in range(r.holes()))]
            assert len(holders) == 1, f"{kind} device at {box} is in {len(holders)} rings"
            ring = holders[0]
            hole = min((kdb.Polygon(list(ring.each_point_hole(h))).bbox() for h in range(ring.holes())),
                       key=lambda b: b.area())
            assert hole.contains(box.p1) and hole.contains(box.p2)
            gaps = (box.left - hole.left, hole.right - box.right, box.bottom - hole.bottom, hole.top - box.top)
            assert max(gaps) <= 10_000, f"{kind} device at {box}: ring {max(gaps) / 1000} um away"
            # the ring is Metal1 all round
            assert (kdb.Region(ring) - m1).is_empty(), f"{kind} ring at {ring.bbox()} is not all Metal1"


def _centroids(sizing_text: str | None):
    from boxbiq.layout import plan
    from boxbiq.netlist import load_sizing
    import tempfile
    if sizing_text is None:
        sizing = load_sizing(NOMINAL, "lp1m_ota1")
    else:
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "s.toml"
            path.write_text(sizing_text)
            sizing = load_sizing(path)
    sums: dict[str, list[float]] = {}
    for row in plan.rows(sizing, plan.circuit()):
        n = len(row["units"])
        for k, dev in enumerate(row["units"]):
            sums.setdefault(dev, []).append(k - (n - 1) / 2)    # unit position from its row's centre
    return {dev: sum(v) / len(v) for dev, v in sums.items()}, sums


@pytest.mark.parametrize("which", ["nominal", "other"])
def test_pairs_share_a_centroid(which):
    """Paired devices (input pair, loads, second stage, its sources) have their units' centroid on
    one point, to within one unit where a pair has an odd number of units in a row."""
    centre, units = _centroids(None if which == "nominal" else OTHER)
    for a, b in (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10"), ("M11", "M12")):
        assert len(units[a]) == len(units[b])
        assert abs(centre[a] - centre[b]) <= 1.0 + 1e-9, (a, b, centre[a], centre[b])
    if which == "nominal":
        # even unit counts per row: exact common centroid
        for a in ("M1", "M2", "M5", "M6", "M7", "M8"):
            assert abs(centre[a]) < 1e-9, (a, centre[a])
