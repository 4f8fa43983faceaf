"""Schematic netlists from Jinja2 templates and a sizing file."""

from __future__ import annotations

import json
import math
import os
import sys
import tempfile
import tomllib
from pathlib import Path

from boxbiq import KIT

TEMPLATES = Path(__file__).parent / "templates"

# What the ota_fd template needs, and the range each size may take (SI).
MOS = ("mb1", "mb2", "mb3", "mt", "m12", "m34", "m56", "m78", "mct", "m910", "m1112")
RES = ("rz", "rs")
CAP = ("cc", "cs")
L_MIN_HV = 0.45e-6       # shortest sg13_hv_* gate the plan allows
W_FINGER_MIN = 0.3e-6    # narrower fingers are drawn without contacts by the kit's PCell
RPPD_W_MIN = 0.5e-6
CMIM_MIN = 1.14e-6


class SizingError(ValueError):
    """The sizing file is missing, unreadable or out of range."""


def checked_number(where: str, value, low: float, high: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {value!r} is not a finite number")
    if not low <= value <= high:
        raise SizingError(f"{where}: {value:g} is outside {low:g} .. {high:g}")
    return float(value)


def load_sizing(path: str | os.PathLike) -> dict:
    """Read and check a sizing file; every error names the key."""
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
        ota = design.get("ota") if isinstance(design, dict) else None
        if not isinstance(ota, dict) or not isinstance(ota.get("sizing"), dict):
            raise SizingError(f"{path}: no OTA sizing in this design (ota.sizing): run boxbiq ota on it first")
        data = dict(ota["sizing"])
        path = Path(f"{path}: ota.sizing")
    else:
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise SizingError(f"{path}: not TOML: {error}") from None
    return check_sizing(data, path)


def check_sizing(data: dict, path) -> dict:
    """The checks of a sizing, from a TOML file or a design JSON; every error names the key."""
    kit = data.get("kit", KIT)
    if kit != KIT:
        raise SizingError(f"{path}: kit {kit!r} is not on this machine; boxbiq draws on {KIT} only")
    for table, names in (("mos", MOS), ("res", RES), ("cap", CAP)):
        got = data.get(table)
        if not isinstance(got, dict):
            raise SizingError(f"{path}: no [{table}] table")
        missing = [name for name in names if name not in got]
        extra = [name for name in got if name not in names]
        if missing or extra:
            raise SizingError(f"{path}: [{table}] " + "; ".join(
                part for part in (missing and f"missing {', '.join(missing)}", extra and f"unknown {', '.join(extra)}") if part))
    for name, dev in data["mos"].items():
        where = f"{path}: mos.{name}"
        if not isinstance(dev, dict) or set(dev) != {"kind", "w", "l", "ng"}:
            raise SizingError(f"{where}: needs exactly kind, w, l, ng")
        if dev["kind"] not in ("nmos", "pmos"):
            raise SizingError(f"{where}.kind: {dev['kind']!r} is neither nmos nor pmos")
        if isinstance(dev["ng"], bool) or not isinstance(dev["ng"], int) or not 1 <= dev["ng"] <= 64:
            raise SizingError(f"{where}.ng: {dev['ng']!r} is not a whole number from 1 to 64")
        checked_number(f"{where}.l", dev["l"], L_MIN_HV, 20e-6)
        checked_number(f"{where}.w", dev["w"], W_FINGER_MIN * dev["ng"], 1e-3)
    # passives: (w range, l range) of rppd and cap_cmim
    for table, (w_range, l_range) in (("res", ((RPPD_W_MIN, 50e-6), (RPPD_W_MIN, 1e-3))),
                                      ("cap", ((CMIM_MIN, 100e-6), (CMIM_MIN, 100e-6)))):
        for name, dev in data[table].items():
            where = f"{path}: {table}.{name}"
            if not isinstance(dev, dict) or set(dev) != {"w", "l"}:
                raise SizingError(f"{where}: needs exactly w, l")
            checked_number(f"{where}.w", dev["w"], *w_range)
            checked_number(f"{where}.l", dev["l"], *l_range)
    data.setdefault("cell", "ota_fd")
    return data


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
    """The .param lines that the benches read: replica and cap unit sizes, R0·C0, the design's f0 and DC gain."""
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
        dc_gain=dc_gain, source=str(path))
    return text.lstrip("\n")


# each cell's bench include, written beside its netlist
BENCH_INCLUDES = {"lp1m": render_bench_include}


# each cell: how its netlist is made from a design JSON or sizing file
CELLS = {
    "ota_fd": lambda path: render("ota_fd.spice.j2", load_sizing(path), str(path)),
    "lp1m": lambda path: render_block(load_block(path), str(path)),
}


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
    """python -m boxbiq.netlist SIZING OUT.spice [--cell ota_fd|lp1m]"""
    argv = list(sys.argv[1:] if argv is None else argv)
    cell = "ota_fd"
    if "--cell" in argv:
        at = argv.index("--cell")
        cell = argv[at + 1] if at + 1 < len(argv) else ""
        del argv[at:at + 2]
    if len(argv) != 2:
        print("usage: python -m boxbiq.netlist SIZING OUT.spice [--cell ota_fd|lp1m]", file=sys.stderr)
        return 1
    try:
        text = netlist(cell, argv[0])
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_atomic(Path(argv[1]), text)
    print(f"wrote {argv[1]}")
    return 0
