"""boxbiq build: every refusal before the first write, the layout steps taken from one table, the engine
printed for each cell."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from boxbiq import build as builder

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "lp1m.json"
CASES = ROOT / "tests" / "cases"
STUBS = ("tests/cases/layout_steps/stub_templates.py", "tests.cases.layout_steps.stub_layout")


def boxbiq_build(*words, cwd):
    return subprocess.run([sys.executable, "-m", "boxbiq.cli", "build", *words], capture_output=True, text=True,
                          cwd=cwd, timeout=600)


def without(key, tmp_path):
    design = json.loads(DESIGN.read_text())
    design[key] = None
    path = tmp_path / f"no_{key}.json"
    path.write_text(json.dumps(design))
    return path


@pytest.mark.parametrize("case, words, says", [
    ("missing", [], "no such design file"),
    ("garbled", [], "not JSON"),
    ("synth", [], "no OTA sizing"),
    ("no_block", [], "no block section"),
    ("no_ota", [], "no OTA sizing"),
    ("good", ["--engine", "nokit"], "--engine 'nokit'"),
    ("good", ["--cell", "nokit"], "cell nokit"),
    ("good", ["--stage", "drc"], "stage drc"),
])
def test_refused_and_nothing_written(case, words, says, tmp_path):
    paths = {"missing": tmp_path / "none.json", "garbled": CASES / "design" / "garbled.json",
             "synth": CASES / "design" / "tow_thomas_lp.json", "good": DESIGN}
    design = paths.get(case) or without(case[3:], tmp_path)
    before = sorted(tmp_path.iterdir())
    done = boxbiq_build(str(design), "--out", str(tmp_path / "out"), *words, cwd=tmp_path)
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stderr.startswith("error: ") and says in " ".join(done.stderr.split()), done.stderr
    assert "Traceback" not in done.stderr
    assert sorted(tmp_path.iterdir()) == before


def test_a_missing_layout_step_is_refused(tmp_path, monkeypatch):
    monkeypatch.setitem(builder.LAYOUT_STEPS, "lp1m", ("boxbiq/layout/no_such_templates.py", STUBS[1]))
    with pytest.raises(builder.BuildError, match="no_such_templates.py is not in this tree"):
        builder.prepare(DESIGN, tmp_path / "out")
    monkeypatch.setitem(builder.LAYOUT_STEPS, "lp1m", (STUBS[0], "boxbiq.layout.no_such"))
    with pytest.raises(builder.BuildError, match=r"layout module boxbiq\.layout\.no_such is not in this tree"):
        builder.prepare(DESIGN, tmp_path / "out")
    assert not list(tmp_path.iterdir())


def test_a_garbled_block_writes_nothing(tmp_path):
    design = json.loads(DESIGN.read_text())
    design["block"]["res"]["rq"]["l"] = -1
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(design))
    done = boxbiq_build(str(bad), "--out", str(tmp_path / "out"), cwd=tmp_path)
    assert done.returncode == 1 and "block.res.rq.l" in done.stderr, done.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == ["bad.json"]


def test_steps_run_from_the_table(tmp_path, monkeypatch, capsys):
    monkeypatch.syspath_prepend(str(ROOT))
    monkeypatch.setitem(builder.LAYOUT_STEPS, "lp1m", STUBS)
    plan = builder.prepare(DESIGN, tmp_path / "out", cells=("lp1m",), engine="klayout")
    builder.run(plan)
    printed = capsys.readouterr().out
    print(printed)
    out = tmp_path / "out"
    assert (out / "netlist" / "lp1m.spice").read_text().startswith("* lp1m: ")
    assert "wrote " + str(out / "netlist" / "lp1m_bench.spice") in printed
    assert (out / "gds" / "lp1m_templates.gds").read_text().startswith("templates of designs/lp1m.json")
    assert (out / "gds" / "lp1m.gds").read_text().split()[1] == "klayout"
    assert "lp1m: templates by the KLayout binary, layout asked of the klayout engine" in printed


def test_a_failing_step_fails(tmp_path, monkeypatch):
    monkeypatch.syspath_prepend(str(ROOT))
    monkeypatch.setitem(builder.LAYOUT_STEPS, "lp1m", (STUBS[0], "tests.cases.layout_steps.failing_layout"))
    plan = builder.prepare(DESIGN, tmp_path / "out", cells=("lp1m",))
    with pytest.raises(builder.BuildError, match=r"(?s)lp1m layout failed \(exit 3\).*failing on purpose"):
        builder.run(plan)


def test_ota_fd_is_built_and_its_engine_named(tmp_path):
    done = boxbiq_build(str(DESIGN), "--cell", "ota_fd", "--out", str(tmp_path / "out"), cwd=ROOT)
    assert done.returncode == 0, done.stderr
    print(done.stdout.splitlines()[-1])
    assert "ota_fd: templates by the KLayout binary, layout asked of the laygo2 engine" in done.stdout
    assert "ota_fd instances: laygo2" in done.stdout
    names = sorted(p.relative_to(tmp_path / "out").as_posix() for p in (tmp_path / "out").rglob("*") if p.is_file())
    assert {"netlist/ota_fd.spice", "gds/ota_fd.gds", "gds/ota_fd_templates.gds"} <= set(names)


def test_bench_include(tmp_path):
    """The ac bench's .params come from the block section; the replicas stay out of lp1m's own netlist."""
    plan = builder.prepare(DESIGN, tmp_path / "out", cells=("lp1m",), stages=("netlist",))
    builder.run(plan)
    text = (tmp_path / "out" / "netlist" / "lp1m_bench.spice").read_text()
    params = dict(line.split()[1::2] for line in text.splitlines() if line.startswith(".param"))
    # the values round each OTA are checked in test_ota_char.py
    params = {name: value for name, value in params.items() if not name.startswith(("ota_", "ota1_", "ota2_"))}
    block = json.loads(DESIGN.read_text())["block"]
    assert {name: float(value) for name, value in params.items()} == {
        "replica_w": block["replica"]["w"], "replica_l": block["replica"]["l"],
        "cap_unit_w": block["cap_unit"]["w"], "cap_unit_l": block["cap_unit"]["l"],
        "r0c0_s": pytest.approx(block["r0c0_s"], rel=1e-11), "f0_design_hz": 1e6,
        "dc_gain": pytest.approx(block["res"]["r12"]["segments"] * block["res"]["r12"]["ohm"]
                                 / (block["res"]["rin"]["segments"] * block["res"]["rin"]["ohm"]), rel=1e-11)}
    cell = (tmp_path / "out" / "netlist" / "lp1m.spice").read_text()
    assert "replica" not in cell.lower() and f"l={block['replica']['l']:.6g}" not in cell


def test_bench_include_needs_f0(tmp_path):
    design = json.loads(DESIGN.read_text())
    design["f0_hz"] = None
    path = tmp_path / "no_f0.json"
    path.write_text(json.dumps(design))
    with pytest.raises(builder.BuildError, match="f0_hz: None is not a positive frequency"):
        builder.prepare(path, tmp_path / "out", cells=("lp1m",), stages=("netlist",))
    assert sorted(p.name for p in tmp_path.iterdir()) == ["no_f0.json"]


def test_each_step_runs_in_its_own_temporary_folder(monkeypatch):
    seen = []

    def fake_run(words, **kwargs):
        seen.append(kwargs["env"]["TMPDIR"])
        assert Path(kwargs["env"]["TMPDIR"]).is_dir()
        return subprocess.CompletedProcess(words, 0, stdout="", stderr="")

    monkeypatch.setattr(builder.subprocess, "run", fake_run)
    builder._run(["true"], "first", print)
    builder._run(["true"], "second", print)
    print(f"temporary folders of the steps: {seen}")
    assert len(set(seen)) == 2 and all(not Path(folder).exists() for folder in seen)
