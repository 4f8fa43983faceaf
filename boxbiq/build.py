"""Netlists and layouts of lp1m and its two OTA cells from one design JSON."""

from __future__ import annotations

import importlib.util
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from boxbiq import netlist
from boxbiq.sizing import BLOCK_CELL, POSITIONS, ota_cell

ROOT = Path(__file__).resolve().parents[1]

# each cell's layout steps, run from the project's root as
#   klayout -zz -r SCRIPT -rd sizing=DESIGN.json [-rd cell=CELL] -rd out=build/gds/CELL_templates.gds
#   python -m MODULE DESIGN.json build/gds/CELL.gds [--cell CELL] --engine ENGINE
# The third entry is True where the steps are told the cell. Both OTA cells are drawn by the same steps from
# the one ota_fd template, each from its own position's sizing.
LAYOUT_STEPS = {
    **{ota_cell(position): ("boxbiq/layout/klayout_templates.py", "boxbiq.layout", True) for position in POSITIONS},
    BLOCK_CELL: ("boxbiq/layout/lp1m_templates.py", "boxbiq.layout.lp1m", False),
}
CELLS = (*(ota_cell(position) for position in POSITIONS), BLOCK_CELL)   # in build order: lp1m places the OTAs
STAGES = ("netlist", "templates", "layout")
ENGINES = ("laygo2", "klayout")
KLAYOUT = os.environ.get("KLAYOUT", "klayout")
# A layout step that runs this long is stuck; it fails rather than holding up make.
STEP_TIMEOUT_S = 3600


class BuildError(Exception):
    """A design, tool or layout step that boxbiq build can't use; nothing is written."""


@dataclass
class Plan:
    design: Path
    out: Path
    cells: tuple
    stages: tuple
    engine: str
    netlists: dict = field(default_factory=dict)       # cell: text
    bench_includes: dict = field(default_factory=dict)  # cell: text

    def bench_include_path(self, cell: str) -> Path:
        return self.out / "netlist" / f"{cell}_bench.spice"

    def netlist_path(self, cell: str) -> Path:
        return self.out / "netlist" / f"{cell}.spice"

    def templates_path(self, cell: str) -> Path:
        return self.out / "gds" / f"{cell}_templates.gds"

    def gds_path(self, cell: str) -> Path:
        return self.out / "gds" / f"{cell}.gds"


def _module_runs(module: str) -> bool:
    """module exists and `python -m module` can run it (a package needs its __main__)."""
    try:
        spec = importlib.util.find_spec(module)
        if spec is not None and spec.submodule_search_locations is not None:
            spec = importlib.util.find_spec(f"{module}.__main__")
    except ImportError:
        return False
    return spec is not None


def prepare(design: Path, out: Path, cells=CELLS, stages=STAGES, engine: str = "laygo2") -> Plan:
    """Every check of a build, before anything is written; the netlists are rendered here."""
    from boxbiq.design import DesignError, load

    unknown = [c for c in cells if c not in CELLS]
    if unknown or not cells:
        raise BuildError(f"cell {', '.join(unknown) or '(none)'}: boxbiq build makes {', '.join(CELLS)}")
    unknown = [s for s in stages if s not in STAGES]
    if unknown or not stages:
        raise BuildError(f"stage {', '.join(unknown) or '(none)'}: the stages are {', '.join(STAGES)}")
    if engine not in ENGINES:
        raise BuildError(f"--engine {engine!r}: one of {', '.join(ENGINES)}")
    try:
        loaded = load(design)
    except DesignError as error:
        raise BuildError(str(error)) from None
    if loaded.ota is None:
        raise BuildError(f"{design}: no OTA sizing in this design (ota): run boxbiq ota on it first")
    if loaded.block is None:
        raise BuildError(f"{design}: no block section in this design (block): run boxbiq ota on it first")
    plan = Plan(design=Path(design), out=Path(out), cells=tuple(c for c in CELLS if c in cells),
                stages=tuple(s for s in STAGES if s in stages), engine=engine)

    # render every netlist, so that a template error writes nothing
    for cell in plan.cells:
        try:
            plan.netlists[cell] = netlist.netlist(cell, design)
            if cell in netlist.BENCH_INCLUDES and "netlist" in plan.stages:
                plan.bench_includes[cell] = netlist.BENCH_INCLUDES[cell](design, cell)
        except netlist.SizingError as error:
            raise BuildError(f"{cell} netlist: {error}") from None

    # the layout steps must all be there
    for cell in plan.cells:
        script, module, _ = LAYOUT_STEPS[cell]
        if "templates" in plan.stages and not (ROOT / script).is_file():
            raise BuildError(f"{cell}: the KLayout template step {script} is not in this tree; {cell} can't be drawn")
        if "layout" in plan.stages and not _module_runs(module):
            raise BuildError(f"{cell}: the layout module {module} is not in this tree (python -m {module}); "
                             f"{cell} can't be drawn")
    if "templates" in plan.stages and shutil.which(KLAYOUT) is None:
        raise BuildError(f"{KLAYOUT} is not on PATH: the templates are drawn by the KLayout binary")
    if "templates" in plan.stages and not os.environ.get("PDK_ROOT"):
        raise BuildError("PDK_ROOT is not set: KLayout loads the kit's PCells from it")
    return plan


def _run(words: list[str], what: str, echo) -> None:
    env = dict(os.environ)
    env.setdefault("KLAYOUT_PATH", str(Path(env.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    env["PYTHONPATH"] = os.pathsep.join(p for p in (str(ROOT), env.get("PYTHONPATH")) if p)
    # Give each step its own temporary folder. The kit's PCell library writes and deletes a file of a fixed
    # name there (bondpad_code_pre.py) as KLayout starts, so two builds side by side (signoff's fault runs)
    # can delete it under each other.
    with tempfile.TemporaryDirectory(prefix="boxbiq-step-") as temp:
        env["TMPDIR"] = temp
        try:
            done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, env=env, timeout=STEP_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BuildError(f"{what} ran past {STEP_TIMEOUT_S} s: {' '.join(words)}") from None
    for line in done.stdout.splitlines():
        echo(line)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-15:])
        raise BuildError(f"{what} failed (exit {done.returncode}): {' '.join(words)}\n{tail}")


def run(plan: Plan, echo=print) -> None:
    for cell in plan.cells:
        if "netlist" in plan.stages:
            target = plan.netlist_path(cell)
            netlist.write_atomic(target, plan.netlists[cell])
            echo(f"wrote {target}")
            if cell in plan.bench_includes:
                target = plan.bench_include_path(cell)
                netlist.write_atomic(target, plan.bench_includes[cell])
                echo(f"wrote {target}")
    for cell in plan.cells:
        script, module, told = LAYOUT_STEPS[cell]
        design = os.path.relpath(plan.design.resolve(), ROOT)
        if "templates" in plan.stages:
            templates = plan.templates_path(cell)
            templates.parent.mkdir(parents=True, exist_ok=True)
            _run([KLAYOUT, "-zz", "-r", script, "-rd", f"sizing={design}", *(["-rd", f"cell={cell}"] if told else []),
                  "-rd", f"out={os.path.relpath(templates.resolve(), ROOT)}"], f"{cell} templates", echo)
        if "layout" in plan.stages:
            gds = plan.gds_path(cell)
            _run([sys.executable, "-m", module, design, os.path.relpath(gds.resolve(), ROOT),
                  *(["--cell", cell] if told else []), "--engine", plan.engine], f"{cell} layout", echo)
            echo(f"{cell}: templates by the KLayout binary, layout asked of the {plan.engine} engine (the step's lines "
                 f"above say which engine drew it): {gds}")
