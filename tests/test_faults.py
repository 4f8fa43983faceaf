"""Planted faults of signoff/lp1m.toml, each applied to a copy of the sources."""

from __future__ import annotations

import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from boxbiq.compensate import dominant_pair
from boxbiq.theory import tow_thomas

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
DESIGN = ROOT / "designs" / "lp1m.json"
BUILD_DESIGN = ROOT / "tests" / "cases" / "design" / "lp1m_two.json"   # one OTA sizing a position
OTA_CELLS = ("lp1m_ota1", "lp1m_ota2")
CONFIG = tomllib.loads((ROOT / "signoff" / "lp1m.toml").read_text())
STRINGS = ("RINP", "RINN", "RQP", "RQN", "R12P", "R12N", "R21P", "R21N", "RVH", "RVL")

# The patched compensation, run in the copy and printed as JSON.
COMPENSATE = r"""
import json, sys
import boxbiq
from boxbiq.compensate import compensate, dominant_pair
from boxbiq.theory import tow_thomas
design = json.load(open(sys.argv[1]))
ideal = design["normalized"]["ideal"]
g1, g2 = (design["ota"][p]["design"]["gbn"] for p in ("ota1", "ota2"))
result = compensate("tow-thomas", "lp", design["q"], g1, diff=True, start=ideal, ratios={"E1": 1.0, "E2": g2 / g1})
pair = dominant_pair(tow_thomas.coefficients("lp", result.compensated, {"E1": g1, "E2": g2}, True)[1])
print(json.dumps(dict(source=boxbiq.__file__, compensated=result.compensated, w0=pair.w0, q=pair.q)))
"""

# What build writes from the copy: lp1m's netlist, and the placement of each filter resistor's row.
BUILD = r"""
import json, sys
import boxbiq
from boxbiq import netlist
from boxbiq.layout import lp1m_plan
design, tinfo = sys.argv[1], json.loads(sys.argv[2])
ckt = lp1m_plan.circuit()
strings = {}
for s in ckt["strings"]:
    strings.setdefault(s["key"], []).append(s)
block = netlist.load_block(design)
rows = {}
for key in ("rin", "r12", "r21", "rq"):
    row = lp1m_plan.resistor_block(tinfo, key, strings[key], block["res"][key]["segments"], "bottom")
    rows[key] = dict(instances=row.instances, routes=row.routes, terminals=row.terminals)
print(json.dumps(dict(source=boxbiq.__file__, netlist=netlist.netlist("lp1m", design), block=block,
                      strings=len(ckt["strings"]), rows=rows)))
"""


def res_template(length_nm: int) -> dict:
    """An rppd segment template shaped as lp1m_templates.py draws one: heads on Metal3, a at the bottom."""
    top = length_nm + 600
    return {"type": "res", "bbox": [-200, -610, 2200, top + 90],
            "pins": [{"net": "a", "layer": "Metal3", "box": [760, -520, 1240, -40]},
                     {"net": "b", "layer": "Metal3", "box": [760, top - 480, 1240, top]}]}


TINFO = {f"lp1m_res_{key}": res_template(length) for key, length in
         (("rin", 13860), ("r12", 13860), ("r21", 13860), ("rq", 13400))}


# what build/lp1m.json depends on in the Makefile (SYNTH_SRC and the sizing)
DESIGN_STEP = re.compile(r"boxbiq/(theory/)?[^/]+\.py|boxbiq/ota/size\.py")


def patched_files(name: str) -> list[str]:
    return re.findall(r"^\+\+\+ b/(\S+)", (FAULTS / f"{name}.patch").read_text(), re.M)


def planted(tmp_path: Path, name: str) -> Path:
    """A copy of boxbiq with the fault's patch applied."""
    copy = tmp_path / name
    shutil.copytree(ROOT / "boxbiq", copy / "boxbiq", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{name}.patch")],
                          cwd=copy, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    print(f"{name}: planted in {copy}")
    return copy


def run_in(folder: Path, script: str, *args: str) -> dict:
    done = subprocess.run([sys.executable, "-c", script, *args], cwd=folder, capture_output=True, text=True,
                          env={"PYTHONPATH": str(folder), "PATH": "/usr/bin:/bin"}, timeout=120)
    assert done.returncode == 0, done.stderr
    out = json.loads(done.stdout)
    assert Path(out["source"]).is_relative_to(folder), f"boxbiq was imported from {out['source']}, not {folder}"
    return out


def segments(text: str) -> dict[str, list[list[str]]]:
    """Each string's segments in the netlist, as their two nodes."""
    out: dict[str, list[list[str]]] = {name: [] for name in STRINGS}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 4 and words[4] == "rppd":
            out[re.sub(r"\d+$", "", words[0][1:])].append(words[1:3])
    return out


def is_chain(nodes: list[list[str]], start: str, end: str) -> bool:
    at = start
    for a, b in nodes:
        if a != at:
            return False
        at = b
    return at == end


def heads(instance: dict) -> list[tuple[int, int]]:
    """Centres of a placed segment's two heads."""
    template = TINFO[instance["template"]]
    x0, y0 = instance["x"] - template["bbox"][0], instance["y"] - template["bbox"][1]
    return sorted((x0 + (p["box"][0] + p["box"][2]) // 2, y0 + (p["box"][1] + p["box"][3]) // 2)
                  for p in template["pins"])


def effective(row: dict, string: str) -> int:
    """Segments of a string whose two heads are on different nets."""
    return sum(1 for i in row["instances"] if (i.get("device") or "").rstrip("0123456789") == string
               and len(set(i["nets"].values())) == 2)


# ---------------------------------------------------------------- every fault

@pytest.mark.parametrize("fault", CONFIG["fault"], ids=lambda f: f["name"])
def test_every_fault_patch_says_what_it_is_and_applies(fault):
    patch = ROOT / fault["patch"]
    first = patch.read_text().splitlines()[0]
    print(f"{fault['name']}: {first}")
    assert first.startswith("Deliberate test bug") and fault["name"] in first
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr


# ---------------------------------------------------------------- gb_sign_flip

def test_gb_sign_flip_moves_the_compensated_values_the_wrong_way(tmp_path):
    design = json.loads(DESIGN.read_text())
    ideal = design["normalized"]["ideal"]
    gbn = {"E1": design["ota"]["ota1"]["design"]["gbn"], "E2": design["ota"]["ota2"]["design"]["gbn"]}
    clean = run_in(ROOT, COMPENSATE, str(DESIGN))
    flipped = run_in(planted(tmp_path, "gb_sign_flip"), COMPENSATE, str(DESIGN))

    # every moved element on the other side of its ideal value, by the inverse ratio
    for name in ("Rin", "R12", "R21", "Rq"):
        right, wrong = clean["compensated"][name] / ideal[name], flipped["compensated"][name] / ideal[name]
        print(f"{name}: compensated x{right:.5f}, flipped x{wrong:.5f}")
        assert right < 0.99 and wrong > 1.01
        assert right * wrong == pytest.approx(1, rel=1e-9)
    assert flipped["compensated"]["C1"] == ideal["C1"] and flipped["compensated"]["C2"] == ideal["C2"]

    # the design's own pair prediction: the uncompensated error about doubles
    pair = dominant_pair(tow_thomas.coefficients("lp", ideal, gbn, True)[1])
    w0_ratio = (flipped["w0"] - 1) / (pair.w0 - 1)
    q_ratio = (flipped["q"] / design["q"] - 1) / (pair.q / design["q"] - 1)
    print(f"ideal values: w0 {pair.w0:.5f}, Q {pair.q:.5f}; flipped: w0 {flipped['w0']:.5f}, Q {flipped['q']:.5f}")
    assert clean["w0"] == pytest.approx(1, abs=1e-9) and clean["q"] == pytest.approx(design["q"], abs=1e-9)
    assert 1.8 < w0_ratio < 2.2 and 1.8 < q_ratio < 2.2


def test_gb_sign_flip_is_planted_in_the_design_step():
    assert patched_files("gb_sign_flip") == ["boxbiq/compensate.py"]
    assert DESIGN_STEP.fullmatch("boxbiq/compensate.py")
    entry = next(f for f in CONFIG["fault"] if f["name"] == "gb_sign_flip")
    assert "build/lp1m.json" in entry["build"].split() and entry["fails"] == "spec:f0_error"


# ---------------------------------------------------------------- rppd_drop, rppd_drop_r12

@pytest.mark.parametrize("fault,string,key,count,other", [
    ("rppd_drop", "RQP", "rq", 6, "RQN"),
    ("rppd_drop_r12", "R12P", "r12", 8, "R12N"),
])
def test_one_segment_dropped_on_one_half_after_compensation(tmp_path, fault, string, key, count, other):
    clean = run_in(ROOT, BUILD, str(BUILD_DESIGN), json.dumps(TINFO))
    dropped = run_in(planted(tmp_path, fault), BUILD, str(BUILD_DESIGN), json.dumps(TINFO))

    # the design and its block section are left as they were
    assert not any(DESIGN_STEP.fullmatch(path) for path in patched_files(fault))
    assert dropped["block"] == clean["block"] and dropped["block"]["res"][key]["segments"] == count
    assert dropped["strings"] == clean["strings"] == len(STRINGS)

    # netlist: one segment fewer on the one half, still from its start to its end; the rest as it was
    before, after = segments(clean["netlist"]), segments(dropped["netlist"])
    print(f"{fault}: netlist {string} {len(before[string])} -> {len(after[string])} segments")
    assert len(before[string]) == count and len(after[string]) == count - 1
    assert is_chain(after[string], before[string][0][0], before[string][-1][1])
    assert all(after[name] == before[name] for name in STRINGS if name != string)
    assert len(after[other]) == count

    # layout: every segment placed, the last of the one half strapped with both heads on the string's end
    row, clean_row = dropped["rows"][key], clean["rows"][key]
    names = [i["name"] for i in row["instances"]]
    assert names == [i["name"] for i in clean_row["instances"]]
    last = next(i for i in row["instances"] if i.get("device") == f"{string}{count}")
    end = before[string][-1][1]
    assert last["nets"] == {"a": end, "b": end}
    strap = [r for r in row["routes"] if sorted(map(tuple, r["points"])) == heads(last)]
    print(f"{fault}: layout {string}{count} on {end} at both heads, strapped by {strap}")
    assert [r["net"] for r in strap] == [end]
    assert not [r for r in clean_row["routes"] if sorted(map(tuple, r["points"])) == heads(last)]
    assert effective(clean_row, string) == count and effective(row, string) == count - 1
    assert [i for i in row["instances"] if (i.get("device") or "").startswith(other)] == \
        [i for i in clean_row["instances"] if (i.get("device") or "").startswith(other)]
    assert all(dropped["rows"][k] == clean["rows"][k] for k in ("rin", "r12", "r21", "rq") if k != key)


@pytest.mark.parametrize("fault", ["rppd_drop", "rppd_drop_r12"])
def test_rppd_faults_rebuild_without_the_design_step(fault):
    entry = next(f for f in CONFIG["fault"] if f["name"] == fault)
    assert entry["build"] == "make netlists gds"
    assert entry["fails"] == {"rppd_drop": "spec:q", "rppd_drop_r12": "spec:f0_error"}[fault]


# ---------------------------------------------------------------- miller_half

# What build draws of each OTA cell from the copy: its netlist, the layout templates' list, the sizing; and the
# block, whose netlist places both cells.
OTA_BUILD = r"""
import json, sys
import boxbiq
from boxbiq import build, netlist
from boxbiq.layout import plan
design, cell = sys.argv[1:3]
sizing = netlist.load_sizing(design, cell)
print(json.dumps(dict(source=boxbiq.__file__, cells=build.CELLS, netlist=netlist.netlist(cell, design),
                      templates=plan.templates(sizing), mos=sizing["mos"], res=sizing["res"], cap=sizing["cap"],
                      block=netlist.load_block(design), lp1m=netlist.netlist("lp1m", design))))
"""


@pytest.mark.parametrize("cell", OTA_CELLS)
def test_miller_half_halves_cc_alone_after_sizing(tmp_path, cell):
    clean = run_in(ROOT, OTA_BUILD, str(BUILD_DESIGN), cell)
    halved = run_in(planted(tmp_path, "miller_half"), OTA_BUILD, str(BUILD_DESIGN), cell)
    sized = json.loads(BUILD_DESIGN.read_text())["ota"][cell[-4:]]["sizing"]

    # every OTA cell that build draws is of this kind, and lp1m places it as it was
    assert [c for c in clean["cells"] if c != "lp1m"] == list(OTA_CELLS) == [c for c in halved["cells"] if c != "lp1m"]
    assert halved["lp1m"] == clean["lp1m"] and f" {cell}\n" in clean["lp1m"]

    # the design is not remade, and every size but Cc's reaches build as the design holds it
    assert not any(DESIGN_STEP.fullmatch(path) for path in patched_files("miller_half"))
    assert halved["mos"] == clean["mos"] == sized["mos"]
    assert halved["mos"]["m56"] == sized["mos"]["m56"]
    assert halved["res"] == clean["res"] == sized["res"]
    assert halved["block"] == clean["block"]
    assert halved["cap"]["cs"] == clean["cap"]["cs"]

    # Cc: its side over sqrt 2 on the 10 nm grid, so half its area
    side = clean["cap"]["cc"]["w"]
    assert side == sized["cap"]["cc"]["w"] == clean["cap"]["cc"]["l"]
    new = halved["cap"]["cc"]["w"]
    print(f"miller_half: {cell} Cc side {side * 1e6:.3f} um -> {new * 1e6:.3f} um, area x {(new / side) ** 2:.5f}")
    assert halved["cap"]["cc"]["l"] == new
    assert abs(new - side / math.sqrt(2)) <= 5e-9
    assert abs((new / side) ** 2 - 0.5) < 1e-3

    # netlist: both Miller capacitors at the new side, every other line as it was
    before, after = clean["netlist"].splitlines(), halved["netlist"].splitlines()
    assert len(before) == len(after)
    changed = [(b, a) for b, a in zip(before, after) if b != a]
    assert [a.split()[0] for _, a in changed] == ["XCC1", "XCC2"]
    for _, line in changed:
        assert f"w={new:.6g} l={new:.6g}" in line

    # layout templates: the cc template at the new side in nm, the rest as it was
    by_name = lambda templates: {t["name"]: t for t in templates}
    before, after = by_name(clean["templates"]), by_name(halved["templates"])
    assert set(before) == set(after)
    assert after[f"{cell}_cap_cc"]["w"] == after[f"{cell}_cap_cc"]["l"] == round(new * 1e9)
    assert before[f"{cell}_cap_cc"]["w"] == round(side * 1e9)
    assert all(after[name] == before[name] for name in before if name != f"{cell}_cap_cc")


@pytest.mark.parametrize("fault,row", [("miller_half", "phase_margin_dm1"), ("miller_half_dm2", "phase_margin_dm2"),
                                       ("miller_half_cm1", "phase_margin_cm1")])
def test_miller_half_rebuilds_without_the_design_step(fault, row):
    entry = next(f for f in CONFIG["fault"] if f["name"] == fault)
    assert entry["patch"] == "tests/faults/miller_half.patch"
    assert entry["build"] == "make netlists gds" and entry["fails"] == f"spec:{row}"
    assert patched_files("miller_half") == ["boxbiq/netlist/__init__.py"]
