"""The design JSON: strict keys, finite positive values, errors that name the key, atomic saves."""

import json
import os
import re
from pathlib import Path

import pytest

from boxbiq import design as dj

CASES = Path(__file__).parent / "cases" / "design"


def good() -> dict:
    return json.loads((CASES / "tow_thomas_lp.json").read_text())


def test_reads_a_good_design():
    d = dj.load(CASES / "tow_thomas_lp.json")
    assert d.normalized.ideal["Rq"] == pytest.approx(0.7071067811865476)


@pytest.mark.parametrize("change, key", [
    (lambda d: d.pop("q"), "q: Field required"),
    (lambda d: d.update(colour="blue"), "colour: Extra inputs"),
    (lambda d: d["normalized"]["ideal"].update(R12=-1.0), "normalized.ideal.R12"),
    (lambda d: d["normalized"]["ideal"].update(C1=float("nan")), "normalized.ideal.C1"),
    (lambda d: d.update(schema_version=2), "schema_version"),
    (lambda d: d.update(topology="nokit-biquad"), "topology"),
    (lambda d: d["units"]["counts"].update(C2=0), "units.counts.C2"),
])
def test_bad_design_names_the_key(change, key, tmp_path):
    data = good()
    change(data)
    path = tmp_path / "d.json"
    path.write_text(json.dumps(data))
    with pytest.raises(dj.DesignError, match=key.replace(".", r"\.")):
        dj.load(path)


def test_garbled_and_missing(tmp_path):
    with pytest.raises(dj.DesignError, match="not JSON"):
        dj.load(CASES / "garbled.json")
    with pytest.raises(dj.DesignError, match="no such design file"):
        dj.load(tmp_path / "none.json")


def test_save_is_atomic_and_round_trips(tmp_path, monkeypatch):
    d = dj.load(CASES / "tow_thomas_lp.json")
    path = tmp_path / "out.json"
    path.write_text("old\n")

    def crash(*args):
        raise OSError("disk full")
    monkeypatch.setattr(os, "replace", crash)
    with pytest.raises(OSError):
        dj.save(d, path)
    assert path.read_text() == "old\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["out.json"]
    monkeypatch.undo()
    dj.save(d, path)
    assert dj.load(path) == d


LP1M = Path(__file__).parents[1] / "designs" / "lp1m.json"


def lp1m() -> dict:
    return json.loads(LP1M.read_text())


def test_block_is_read_and_may_be_absent():
    assert dj.load(LP1M).block.res.rq.segments == 6
    data = good()
    data.pop("block", None)
    assert dj.parse(json.dumps(data)).block is None
    assert dj.parse(json.dumps(data | {"block": None})).block is None


@pytest.mark.parametrize("change, key", [
    (lambda b: b["res"].pop("rq"), "block.res.rq: Field required"),
    (lambda b: b["res"].update(rx=b["res"]["rq"]), "block.res.rx: Extra inputs"),
    (lambda b: b["vcm"].pop("ohm"), "block.vcm.ohm: Field required"),
    (lambda b: b.update(colour="blue"), "block.colour: Extra inputs"),
    (lambda b: b["res"]["rin"].update(w=0.49e-6), "block.res.rin.w: Input should be greater"),
    (lambda b: b["res"]["rq"].update(l=13.405e-6), "block.res.rq.l: Value error, 1.3405e-05 m is off"),
    (lambda b: b["res"]["rq"].update(l="13.4u"), "block.res.rq.l"),
    (lambda b: b["res"]["r12"].update(ohm=float("nan")), "block.res.r12.ohm"),
    (lambda b: b["res"]["rq"].update(segments=5), "block.res.rq.segments: 5 against units.counts.Rq 6"),
    (lambda b: b["res"]["rq"].update(segments=65), "block.res.rq.segments: Input should be less"),
    (lambda b: b["res"]["rq"].update(segments=6.0), "block.res.rq.segments: Input should be a valid integer"),
    (lambda b: b["cap"]["c2"].update(units=8), "block.cap.c2.units: 8 against units.counts.C2 9"),
    (lambda b: b["cap_unit"].update(l=28.8e-6), "block.cap_unit: Value error, w 2.881e-05 and l 2.88e-05 differ"),
    (lambda b: b["cap_unit"].update(w=100.01e-6, l=100.01e-6), "block.cap_unit.w: Input should be less"),
    (lambda b: b["vcm"].update(l=120.01e-6), "block: Value error, vcm.l: 0.00012001 m, longer"),
    (lambda b: b["bias"]["mn"].update(kind="nokit"), "block.bias.mn.kind"),
    (lambda b: b["bias"]["mp"].update(ng=54), "block.bias.mp: Value error, w 1.6e-05 in ng 54 is a finger under"),
    (lambda b: b["bias"]["mp"].update(l=0.44e-6), "block.bias.mp.l: Input should be greater"),
    (lambda b: b.pop("r0c0_s"), "block.r0c0_s: Field required"),
])
def test_bad_block_names_the_key(change, key, tmp_path):
    data = lp1m()
    change(data["block"])
    path = tmp_path / "d.json"
    path.write_text(json.dumps(data))
    with pytest.raises(dj.DesignError, match=re.escape(key)):
        dj.load(path)


@pytest.mark.parametrize("change", [
    lambda b: b["vcm"].update(l=120e-6),
    lambda b: b["res"]["rin"].update(w=0.5e-6),
    lambda b: b["bias"]["mp"].update(ng=53),
    lambda b: b["res"]["rq"].update(l=13.41e-6),
])
def test_block_at_its_limits_is_read(change):
    data = lp1m()
    change(data["block"])
    dj.parse(json.dumps(data))


def test_block_without_units_is_refused():
    data = lp1m() | {"units": None}
    with pytest.raises(dj.DesignError, match="block: the design has no units"):
        dj.parse(json.dumps(data))



@pytest.mark.parametrize("module, use, not_loaded", [
    ("boxbiq.design", "boxbiq.design.load('designs/lp1m.json')", "boxbiq.netlist"),
    ("boxbiq.sizing", "None", "boxbiq.design"),
    ("boxbiq.sizing", "None", "boxbiq.netlist"),
])
def test_imports_run_one_way(module, use, not_loaded):
    # netlist reads the design and the design the sizing checks, never the other way round
    import subprocess
    import sys
    probe = f"import sys, {module}; {use}; print({not_loaded!r} in sys.modules)"
    done = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, check=True,
                          cwd=Path(__file__).resolve().parent.parent)
    print(f"{module} loads {not_loaded}: {done.stdout.strip()}")
    assert done.stdout.strip() == "False"
