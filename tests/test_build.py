"""boxbiq build: every refusal before the first write, the layout steps taken from one table, the two OTA
cells from their own sizings, the engine printed for each cell."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from boxbiq import build as builder

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = CASES / "design" / "lp1m_two.json"          # two OTA sizings that differ (OTA2: Cc x0.8, m56 x1.5)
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


def one_position(position, tmp_path):
    design = json.loads(DESIGN.read_text())
    design["ota"] = {position: design["ota"][position]}
    path = tmp_path / f"only_{position}.json"
    path.write_text(json.dumps(design))
    return path


def old_format(tmp_path):
    """One sizing for both OTAs, as the design JSON held it before each position had its own."""
    design = json.loads(DESIGN.read_text())
    design["ota"] = dict(design["ota"]["ota1"], sizing=dict(design["ota"]["ota1"]["sizing"], cell="ota_fd"))
    path = tmp_path / "one_sizing.json"
    path.write_text(json.dumps(design))
    return path


@pytest.mark.parametrize("case, words, says", [
    ("missing", [], "no such design file"),
    ("garbled", [], "not JSON"),
    ("synth", [], "no OTA sizing"),
    ("no_block", [], "no block section"),
    ("no_ota", [], "no OTA sizing"),
    ("only_ota1", [], "ota: needs the positions ota1 and ota2, got ota1"),
    ("only_ota2", [], "ota: needs the positions ota1 and ota2, got ota2"),
    ("one_sizing", [], "Input should be 'ota1' or 'ota2'"),
    ("good", ["--engine", "nokit"], "--engine 'nokit'"),
    ("good", ["--cell", "nokit"], "cell nokit"),
    ("good", ["--cell", "ota_fd"], "cell ota_fd: boxbiq build makes lp1m_ota1, lp1m_ota2, lp1m"),
    ("good", ["--stage", "drc"], "stage drc"),
])
def test_refused_and_nothing_written(case, words, says, tmp_path):
    paths = {"missing": tmp_path / "none.json", "garbled": CASES / "design" / "garbled.json",
             "synth": CASES / "design" / "tow_thomas_lp.json", "good": DESIGN}
    if case.startswith("only_"):
        design = one_position(case[5:], tmp_path)
    elif case == "one_sizing":
        design = old_format(tmp_path)
    else:
        design = paths.get(case) or without(case[3:], tmp_path)
    before = sorted(tmp_path.iterdir())
    done = boxbiq_build(str(design), "--out", str(tmp_path / "out"), *words, cwd=tmp_path)
    print(f"{case}: {done.stderr.strip()}")
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stderr.startswith("error: ") and says in " ".join(done.stderr.split()), done.stderr
    assert "Traceback" not in done.stderr
    assert sorted(tmp_path.iterdir()) == before


@pytest.mark.parametrize("position", ["ota1", "ota2"])
def test_a_design_without_one_position_is_refused_in_one_line(position, tmp_path):
    missing = {"ota1": "ota2", "ota2": "ota1"}[position]
    design = one_position(position, tmp_path)
    done = boxbiq_build(str(design), "--out", str(tmp_path / "out"), cwd=tmp_path)
    print(done.stderr)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.count("\n") == 1 and missing in done.stderr.split("got")[0], done.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("cell", ["lp1m_ota2", "lp1m"])
def test_a_missing_layout_step_is_refused(cell, tmp_path, monkeypatch):
    told = builder.LAYOUT_STEPS[cell][2]
    monkeypatch.setitem(builder.LAYOUT_STEPS, cell, ("boxbiq/layout/no_such_templates.py", STUBS[1], told))
    with pytest.raises(builder.BuildError, match=f"{cell}: the KLayout template step .*no_such_templates.py is not"):
        builder.prepare(DESIGN, tmp_path / "out")
    monkeypatch.setitem(builder.LAYOUT_STEPS, cell, (STUBS[0], "boxbiq.layout.no_such", told))
    with pytest.raises(builder.BuildError, match=r"layout module boxbiq\.layout\.no_such is not in this tree"):
        builder.prepare(DESIGN, tmp_path / "out")
    assert not list(tmp_path.iterdir())


def test_the_ota_cells_share_their_steps_and_are_told_the_cell():
    print(f"cells in build order: {builder.CELLS}")
    assert builder.CELLS == ("lp1m_ota1", "lp1m_ota2", "lp1m")
    steps = {cell: builder.LAYOUT_STEPS[cell] for cell in builder.CELLS}
    assert steps["lp1m_ota1"] == steps["lp1m_ota2"] == ("boxbiq/layout/klayout_templates.py", "boxbiq.layout", True)
    assert steps["lp1m"] == ("boxbiq/layout/lp1m_templates.py", "boxbiq.layout.lp1m", False)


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
    for cell in builder.CELLS:
        monkeypatch.setitem(builder.LAYOUT_STEPS, cell, (*STUBS, builder.LAYOUT_STEPS[cell][2]))
    plan = builder.prepare(DESIGN, tmp_path / "out", engine="klayout")
    builder.run(plan)
    printed = capsys.readouterr().out
    print(printed)
    out = tmp_path / "out"
    design = DESIGN.relative_to(ROOT).as_posix()
    assert (out / "netlist" / "lp1m.spice").read_text().startswith("* lp1m: ")
    assert "wrote " + str(out / "netlist" / "lp1m_bench.spice") in printed
    assert (out / "gds" / "lp1m_templates.gds").read_text() == f"templates of {design}\n"
    assert (out / "gds" / "lp1m.gds").read_text() == f"{design} klayout\n"
    assert "lp1m: templates by the KLayout binary, layout asked of the klayout engine" in printed

    # the OTA cells: the same steps, each told its cell
    for cell in ("lp1m_ota1", "lp1m_ota2"):
        assert (out / "netlist" / f"{cell}.spice").read_text().startswith(f"* {cell}: ")
        assert (out / "gds" / f"{cell}_templates.gds").read_text() == f"templates of {design} for {cell}\n"
        assert (out / "gds" / f"{cell}.gds").read_text() == f"{design} klayout {cell}\n"
    order = [line.split(":")[0] for line in printed.splitlines() if "templates by the KLayout binary" in line]
    assert order == ["lp1m_ota1", "lp1m_ota2", "lp1m"]


def test_a_failing_step_fails(tmp_path, monkeypatch):
    monkeypatch.syspath_prepend(str(ROOT))
    monkeypatch.setitem(builder.LAYOUT_STEPS, "lp1m", (STUBS[0], "tests.cases.layout_steps.failing_layout", False))
    plan = builder.prepare(DESIGN, tmp_path / "out", cells=("lp1m",))
    with pytest.raises(builder.BuildError, match=r"(?s)lp1m layout failed \(exit 3\).*failing on purpose"):
        builder.run(plan)


def test_both_ota_cells_are_built_and_their_engine_named(tmp_path):
    out = tmp_path / "out"
    done = boxbiq_build(str(DESIGN), "--cell", "lp1m_ota2", "--cell", "lp1m_ota1", "--out", str(out), cwd=ROOT)
    assert done.returncode == 0, done.stderr
    print("\n".join(line for line in done.stdout.splitlines() if "bounding box" in line))
    names = sorted(p.relative_to(out).as_posix() for p in out.rglob("*") if p.is_file())
    for cell in ("lp1m_ota1", "lp1m_ota2"):
        assert f"{cell}: templates by the KLayout binary, layout asked of the laygo2 engine" in done.stdout
        assert f"{cell} instances: laygo2" in done.stdout
        assert {f"netlist/{cell}.spice", f"gds/{cell}.gds", f"gds/{cell}_templates.gds"} <= set(names)
    assert not [name for name in names if "ota_fd" in name or name.startswith(("netlist/lp1m.", "gds/lp1m."))]

    # each cell is its own position's sizing: other names, other Cc, another size
    import klayout.db as kdb
    boxes = {}
    for cell in ("lp1m_ota1", "lp1m_ota2"):
        layout = kdb.Layout()
        layout.read(str(out / "gds" / f"{cell}.gds"))
        assert [c.name for c in layout.top_cells()] == [cell]
        assert all(c.name.startswith(f"{cell}_") or "_" not in c.name for c in layout.each_cell() if c.name != cell)
        boxes[cell] = layout.top_cell().bbox()
        netlist = (out / "netlist" / f"{cell}.spice").read_text()
        side = json.loads(DESIGN.read_text())["ota"][cell[-4:]]["sizing"]["cap"]["cc"]["w"]
        assert f".subckt {cell} VDD VSS" in netlist and f"cap_cmim w={side:.6g} l={side:.6g}" in netlist
    print(f"bounding boxes: {boxes}")
    assert boxes["lp1m_ota1"] != boxes["lp1m_ota2"]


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
