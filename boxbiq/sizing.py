"""ota_fd sizing checks."""

from __future__ import annotations

import math

from boxbiq import KIT

# What the ota_fd template needs, and the range each size may take (SI).
MOS = ("mb1", "mb2", "mb3", "mt", "m12", "m34", "m56", "m78", "mct", "m910", "m1112")
RES = ("rz", "rs")
CAP = ("cc", "cs")
L_MIN_HV = 0.45e-6       # shortest sg13_hv_* gate the plan allows
W_FINGER_MIN = 0.3e-6    # narrower fingers are drawn without contacts by the kit's PCell
RPPD_W_MIN = 0.5e-6
CMIM_MIN = 1.14e-6

# build draws the block as lp1m whatever the design's name (boxbiq:build:design_names on signoff/pending)
BLOCK_CELL = "lp1m"
POSITIONS = ("ota1", "ota2")


def ota_cell(position: str) -> str:
    return f"{BLOCK_CELL}_{position}"


class SizingError(ValueError):
    """The sizing file is missing, unreadable or out of range."""


def checked_number(where: str, value, low: float, high: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {value!r} is not a finite number")
    if not low <= value <= high:
        raise SizingError(f"{where}: {value:g} is outside {low:g} .. {high:g}")
    return float(value)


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


def position_of(name: str) -> str:
    """The OTA position that a cell name (lp1m_ota1) or a position (ota1) stands for."""
    for position in POSITIONS:
        if name in (position, ota_cell(position)):
            return position
    cells = ", ".join(ota_cell(p) for p in POSITIONS)
    raise SizingError(f"OTA {name!r}: the OTA cells are {cells} (or their positions {', '.join(POSITIONS)})")


def design_sizing(design, name: str, source) -> dict:
    """The checked sizing of one OTA position from a design JSON's data; every error names the key."""
    position = position_of(name)
    ota = design.get("ota") if isinstance(design, dict) else None
    if not isinstance(ota, dict):
        raise SizingError(f"{source}: no OTA sizing in this design (ota): run boxbiq ota on it first")
    made = ota.get(position)
    if not isinstance(made, dict) or not isinstance(made.get("sizing"), dict):
        raise SizingError(f"{source}: no OTA sizing for {position} in this design (ota.{position}.sizing); "
                          f"it needs one for each of {', '.join(POSITIONS)}")
    where = f"{source}: ota.{position}.sizing"
    data = check_sizing(dict(made["sizing"]), where)
    if data["cell"] != ota_cell(position):
        raise SizingError(f"{where}.cell: {data['cell']!r}, not {ota_cell(position)!r}")
    return data
