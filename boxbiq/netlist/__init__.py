"""Schematic netlists from Jinja2 templates and a sizing file."""

from __future__ import annotations

import json
import math
import os
import sys
import tempfile
import tomllib
from functools import partial
from pathlib import Path

from boxbiq.sizing import POSITIONS, SizingError, check_sizing, design_sizing, ota_cell

TEMPLATES = Path(__file__).parent / "templates"


def load_sizing(path: str | os.PathLike, cell: str | None = None) -> dict:
    """Read and check a sizing: one OTA's of a design JSON, named by its cell (lp1m_ota1) or position
    (ota1), or a TOML sizing file; every error names the key."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except UnicodeDecodeError as error:
        raise SizingError(f"{path}: not text: {error}") from None
    if path.suffix == ".json":
        # a design JSON: the sizes that `boxbiq ota` wrote (read with json alone: KLayout's Python has no pydantic)
        try:
            design = json.loads(text)
        except json.JSONDecodeError as error:
            raise SizingError(f"{path}: not JSON: {error}") from None
        if cell is None:
            cells = ", ".join(ota_cell(position) for position in POSITIONS)
            raise SizingError(f"{path}: a design holds one OTA sizing a position; name the cell ({cells})")
        sizing = design_sizing(design, cell, path)
    else:
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise SizingError(f"{path}: not TOML: {error}") from None
        sizing = check_sizing(data, path)
        if cell is not None and sizing["cell"] != cell:
            raise SizingError(f"{path}: cell {sizing['cell']!r}, not the {cell!r} asked for")
    return sizing


def read_block(path: str | os.PathLike) -> dict:
    """The block section of a design JSON with json alone, for the KLayout binary (no pydantic there).
    Its keys and ranges are checked by load_block, which boxbiq build runs before any layout step."""
    try:
        design = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such design file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizingError(f"{path}: not a readable JSON design: {error}") from None
    block = design.get("block") if isinstance(design, dict) else None
    if not isinstance(block, dict):
        raise SizingError(f"{path}: no block section in this design (block): run boxbiq ota on it first")
    return block


def load_block(path: str | os.PathLike) -> dict:
    """The block section of a design JSON, checked by boxbiq.design; every error names the key."""
    from boxbiq.design import DesignError, load

    try:
        design = load(path)
    except DesignError as error:
        raise SizingError(str(error)) from None
    if design.block is None:
        raise SizingError(f"{path}: no block section in this design (block): run boxbiq ota on it first")
    return design.block.model_dump(mode="json")


def si(value: float) -> str:
    """A SPICE number: six significant digits, no unit."""
    return f"{value:.6g}"


def render(template: str, sizing: dict, source: str) -> str:
    import jinja2  # here, so that the KLayout binary (no Jinja2) can still read a sizing

    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.filters["si"] = si
    text = env.get_template(template).render(cell=sizing["cell"], mos_=sizing["mos"], res=sizing["res"],
                                             cap=sizing["cap"], source=source)
    return text.lstrip("\n")


def render_block(block: dict, source: str, cell: str = "lp1m") -> str:
    import jinja2

    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.filters["si"] = si
    text = env.get_template(f"{cell}.spice.j2").render(
        cell=cell, res=block["res"], cap=block["cap"], cap_unit=block["cap_unit"], vcm=block["vcm"],
        bias=block["bias"], source=source)
    return text.lstrip("\n")


def render_bench_include(path: str | os.PathLike, cell: str = "lp1m") -> str:
    """The .param lines that the benches read: replica and cap unit sizes, R0·C0, the design's f0 and DC gain,
    and what the ota_char benches put round each OTA (the filter's elements, the bench load, the wiring)."""
    import jinja2

    block = load_block(path)
    design = json.loads(Path(path).read_text())
    f0_hz = design.get("f0_hz")
    if isinstance(f0_hz, bool) or not isinstance(f0_hz, (int, float)) or not f0_hz > 0:
        raise SizingError(f"{path}: f0_hz: {f0_hz!r} is not a positive frequency; the ac bench predicts f0 from it")

    # DC gain R12/Rin of the strings as drawn, for the startup bench's step
    res = block["res"]
    dc_gain = res["r12"]["segments"] * res["r12"]["ohm"] / (res["rin"]["segments"] * res["rin"]["ohm"])

    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.filters["si"] = si
    text = env.get_template(f"{cell}_bench.spice.j2").render(
        cell=cell, replica=block["replica"], cap_unit=block["cap_unit"], r0c0_s=block["r0c0_s"], f0_hz=f0_hz,
        dc_gain=dc_gain, surround=ota_surround(path), source=str(path))
    return text.lstrip("\n")


FILTER_ELEMENTS = ("Rin", "R12", "Rq", "C1", "R21", "C2")


def ota_surround(path: str | os.PathLike) -> dict:
    """The compensated filter elements, the block's load and each position's output wiring, in SI."""
    from boxbiq.design import POSITIONS, DesignError, load

    try:
        design = load(path)
    except DesignError as error:
        raise SizingError(str(error)) from None
    compensated = design.scaled.compensated if design.scaled else None
    if not compensated:
        raise SizingError(f"{path}: scaled.compensated: none; the ota_char benches take the compensated elements")
    missing = [name for name in FILTER_ELEMENTS if name not in compensated]
    if missing:
        raise SizingError(f"{path}: scaled.compensated: no {', '.join(missing)}")
    if design.loads is None:
        raise SizingError(f"{path}: loads: none; the ota_char benches put the block's load on OTA2")
    if design.ota is None:
        raise SizingError(f"{path}: no OTA sizing in this design (ota): run boxbiq ota on it first")

    surround = {name.lower(): compensated[name] for name in FILTER_ELEMENTS}
    surround["cload"] = design.loads.c_load_f
    surround["rload"] = design.loads.r_diff_ohm
    for position in POSITIONS:
        wire = design.ota[position].filter_loads.get("c_wire_f")
        if wire is None or not math.isfinite(wire) or wire < 0:
            raise SizingError(f"{path}: ota.{position}.filter_loads.c_wire_f: {wire!r} is not a capacitance")
        surround[f"{position}_cwire"] = wire
    return surround


# each cell's bench include, written beside its netlist
BENCH_INCLUDES = {"lp1m": render_bench_include}


def ota_netlist(path: str | os.PathLike, cell: str | None = None) -> str:
    """The ota_fd template rendered as one OTA cell, from its sizing."""
    return render("ota_fd.spice.j2", load_sizing(path, cell), str(path))


# each cell: how its netlist is made from a design JSON
CELLS = {ota_cell(position): partial(ota_netlist, cell=ota_cell(position)) for position in POSITIONS}
CELLS["lp1m"] = lambda path: render_block(load_block(path), str(path))


def netlist(cell: str, path: str | os.PathLike) -> str:
    if cell not in CELLS:
        raise SizingError(f"cell {cell!r}: boxbiq.netlist makes {', '.join(CELLS)}")
    return CELLS[cell](path)


def write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as out:
        out.write(text)
    os.replace(name, path)


def main(argv: list[str] | None = None) -> int:
    """python -m boxbiq.netlist SIZING OUT.spice [--cell CELL]"""
    argv = list(sys.argv[1:] if argv is None else argv)
    usage = f"usage: python -m boxbiq.netlist SIZING OUT.spice [--cell {'|'.join(CELLS)}]"
    cell = None
    if "--cell" in argv:
        at = argv.index("--cell")
        cell = argv[at + 1] if at + 1 < len(argv) else ""
        del argv[at:at + 2]
    if len(argv) != 2:
        print(usage, file=sys.stderr)
        return 1

    # a TOML sizing names its own cell; a design JSON needs --cell
    try:
        text = ota_netlist(argv[0]) if cell is None else netlist(cell, argv[0])
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_atomic(Path(argv[1]), text)
    print(f"wrote {argv[1]}")
    return 0
