"""lp1m layout plan: templates from the design JSON's block section, and the block's placement.

Standard library only, like plan.py: the KLayout binary imports this to know which templates to draw.
Lengths are integer nm; the block's outer ptap ring starts at (0, 0).
"""

from __future__ import annotations

import hashlib
import itertools
import json
import math
import random
import re
from pathlib import Path

from boxbiq.layout import plan
from boxbiq.layout.plan import PlanError, TRACK_P, TRACK_W, nm
from boxbiq.sizing import (BLOCK_CELL, CMIM_MIN, L_MIN_HV, POSITIONS, RPPD_W_MIN, W_FINGER_MIN, SizingError,
                           checked_number, design_sizing, ota_cell)

TEMPLATE_J2 = Path(__file__).resolve().parent.parent / "netlist" / "templates" / "lp1m.spice.j2"
CELL = BLOCK_CELL
PREFIX = f"{CELL}_"
OTA_CELLS = tuple(ota_cell(position) for position in POSITIONS)     # XOTA1, XOTA2 in the template

RING_W = 1000          # outer ptap ring band
RING_GAP = 3000        # ring to the contents
BLOCK_GAP = 3000       # between blocks, and blocks to the trunk band
CAP_GAP = 1800         # between cap units (TopMetal1 space 1.64 um)
ZONE_PITCH = 1200      # the array's tracks under a row of units: wide, to keep their coupling low
SEG_GAP = 1200         # between rppd segments
CH_MARGIN = 900        # a channel's first track to the blocks it serves
PACK_GAP = 900         # two wires on one track: ends this far apart (600 space after the 150 ends)
STUB_PITCH = 700       # stubs leaving one device row
VSS_VIAS = 5           # Via1 cuts from the VSS trunk down to the outer ring
PIN_LENGTH = 650       # a port's Metal3 pin shape along its trunk: 0.3 x 0.65 um
# Magic's LEF outline is the p-well it derives 0.13 um round diffusion (grow 130 in the kit's cifinput), so
# the pins go this far past the ring's Activ to touch the macro's edge.
PIN_OUT = 130

_STRING = re.compile(r'string\("(\w+)",\s*"(\w+)",\s*"(\w+)",\s*(res\.(\w+)|vcm)\)')
_BANK = re.compile(r'bank\("(\w+)",\s*"(\w+)",\s*"(\w+)",\s*cap\.(\w+)\.units\)')
_MOS = re.compile(r'mos\("(\w+)",\s*"(\w+)",\s*"(\w+)",\s*"(\w+)",\s*"(\w+)",\s*bias\.(\w+)\)')
_OTA = re.compile(r'^X(\w+)\s+(.+?)\s+(' + "|".join(OTA_CELLS) + r')\s*$', re.M)
_PORTS = re.compile(r'^\.subckt\s+\{\{\s*cell\s*\}\}\s+(.+)$', re.M)


# ---------------------------------------------------------------- design JSON

def _count(where: str, value, low: int, high: int) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise SizingError(f"{where}: {value!r} is not a whole number from {low} to {high}")
    return value


def _table(where: str, data, keys) -> dict:
    if not isinstance(data, dict):
        raise SizingError(f"{where}: missing or not a table")
    missing = [k for k in keys if k not in data]
    if missing:
        raise SizingError(f"{where}: missing {', '.join(missing)}")
    return data


def load_design(path) -> dict:
    """The design JSON's OTA sizings and block section, checked; every error names the key."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: no such design file") from None
    except (UnicodeDecodeError, IsADirectoryError) as error:
        raise SizingError(f"{path}: not a text file: {error}") from None
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON: {error}") from None
    if not isinstance(design, dict):
        raise SizingError(f"{path}: not a design (a JSON object)")
    sizings = {cell: design_sizing(design, cell, path) for cell in OTA_CELLS}
    if "block" not in design:
        raise SizingError(f"{path}: no block section in this design (block): size the block first")
    return dict(path=str(path), sizings=sizings, block=check_block(design["block"], f"{path}: block"))


def check_block(block, where: str) -> dict:
    """The part of the block section that the layout reads."""
    _table(where, block, ("res", "cap_unit", "cap", "vcm", "bias"))
    res = _table(f"{where}.res", block["res"], ("rin", "r12", "r21", "rq"))
    out = {"res": {}, "cap": {}, "bias": {}}
    for key in ("rin", "r12", "r21", "rq"):
        out["res"][key] = _resistor(f"{where}.res.{key}", res[key])
    out["vcm"] = _resistor(f"{where}.vcm", block["vcm"])
    widths = {r["w"] for r in out["res"].values()}
    if len(widths) != 1:
        raise SizingError(f"{where}.res: the filter resistors have {len(widths)} widths; the arrays need one")
    unit = _table(f"{where}.cap_unit", block["cap_unit"], ("w", "l"))
    out["cap_unit"] = {k: checked_number(f"{where}.cap_unit.{k}", unit[k], CMIM_MIN, 100e-6) for k in ("w", "l")}
    cap = _table(f"{where}.cap", block["cap"], ("c1", "c2"))
    for key in ("c1", "c2"):
        units = _table(f"{where}.cap.{key}", cap[key], ("units",))["units"]
        out["cap"][key] = {"units": _count(f"{where}.cap.{key}.units", units, 1, 200)}
    bias = _table(f"{where}.bias", block["bias"], ("mn", "mp"))
    for key, kind in (("mn", "nmos"), ("mp", "pmos")):
        dev = _table(f"{where}.bias.{key}", bias[key], ("kind", "w", "l", "ng"))
        if dev["kind"] != kind:
            raise SizingError(f"{where}.bias.{key}.kind: {dev['kind']!r}, expected {kind!r}")
        ng = _count(f"{where}.bias.{key}.ng", dev["ng"], 2, 64)
        if ng % 2:
            raise SizingError(f"{where}.bias.{key}.ng = {ng}: the rows draw finger pairs, ng must be even")
        out["bias"][key] = dict(kind=kind, ng=ng, l=checked_number(f"{where}.bias.{key}.l", dev["l"], L_MIN_HV, 20e-6),
                                w=checked_number(f"{where}.bias.{key}.w", dev["w"], W_FINGER_MIN * ng, 1e-3))
    return out


def _resistor(where: str, data) -> dict:
    _table(where, data, ("segments", "w", "l"))
    segments = _count(f"{where}.segments", data["segments"], 2, 64)
    if segments % 2:
        raise SizingError(f"{where}.segments = {segments}: the arrays draw even strings, so that both ends "
                          "of a string sit on the side of its row that faces the channel")
    return dict(segments=segments, w=checked_number(f"{where}.w", data["w"], RPPD_W_MIN, 50e-6),
                l=checked_number(f"{where}.l", data["l"], RPPD_W_MIN, 1e-3))


def digest(design: dict) -> str:
    """Identifies the block section the templates were drawn for."""
    return hashlib.sha256(json.dumps(design["block"], sort_keys=True).encode()).hexdigest()[:16]


# ---------------------------------------------------------------- circuit

def circuit(template: Path = TEMPLATE_J2) -> dict:
    """Ports, OTAs, strings, banks and MOS of lp1m, read from its schematic's template."""
    text = template.read_text()
    ports = _PORTS.search(text)
    otas = [dict(name=m[0], nets=m[1].split(), cell=m[2]) for m in _OTA.findall(text)]
    strings = [dict(name=m[0], start=m[1], end=m[2], key=m[4] or "vcm") for m in _STRING.findall(text)]
    banks = [dict(name=m[0], plus=m[1], minus=m[2], key=m[3]) for m in _BANK.findall(text)]
    mos = [dict(name=m[0], d=m[1], g=m[2], s=m[3], b=m[4], key=m[5]) for m in _MOS.findall(text)]
    if not ports or len(otas) != 2 or len(strings) != 10 or len(banks) != 4 or len(mos) != 5:
        raise PlanError(f"{template}: found {len(otas)} OTAs, {len(strings)} strings, {len(banks)} banks and "
                        f"{len(mos)} MOS, expected 2, 10, 4 and 5")
    if tuple(ota["cell"] for ota in otas) != OTA_CELLS:
        raise PlanError(f"{template}: the OTAs are {', '.join(ota['cell'] for ota in otas)}, "
                        f"expected {', '.join(OTA_CELLS)} in that order")
    for ota in otas:
        if len(ota["nets"]) != len(plan.PORTS):
            raise PlanError(f"{template}: X{ota['name']} has {len(ota['nets'])} nets, {ota['cell']} has "
                            f"{len(plan.PORTS)} ports")
    return dict(ports=ports[1].split(), otas=otas, strings=strings, banks=banks, mos=mos)


def bias_rows(design: dict, ckt: dict) -> list[dict]:
    return plan.rows({"mos": design["block"]["bias"]}, {"mos": ckt["mos"]}, partner={}, prefix=PREFIX)


def templates(design: dict, ckt: dict | None = None) -> list[dict]:
    """Every template the KLayout step draws for lp1m."""
    ckt = ckt or circuit()
    block = design["block"]
    out = bias_rows(design, ckt)
    for key, res in list(block["res"].items()) + [("vcm", block["vcm"])]:
        out.append(dict(type="res", name=f"{PREFIX}res_{key}", w=nm(res["w"]), l=nm(res["l"]), upper=3))
    out.append(dict(type="cap", name=f"{PREFIX}cap_unit", w=nm(block["cap_unit"]["w"]), l=nm(block["cap_unit"]["l"])))
    for lower, upper in ((1, 2), (2, 3), (3, 4)):
        out.append(dict(type="via", name=f"{PREFIX}via{lower}{upper}", lower=f"Metal{lower}",
                        upper=f"Metal{upper}", cut=f"Via{lower}"))
    return out


# ---------------------------------------------------------------- common centroid

def common_centroid(counts: dict[str, int], side: int, seed: int = 1) -> dict[tuple[int, int], str]:
    """Cells (row, column) of a side x side grid given to each group (the rest "D"), so that the groups'
    centroids come together at the grid's centre and units of one group rarely touch."""
    cells = [(r, c) for r in range(side) for c in range(side)]
    free = len(cells) - sum(counts.values())
    if free < 0:
        raise PlanError(f"{sum(counts.values())} units do not fit a {side} x {side} grid")
    names = list(counts) + ["D"]
    want = dict(counts, D=free)
    centre = (side - 1) / 2

    def cost(assign):
        sums = {g: [0.0, 0.0, 0] for g in names}
        for (r, c), g in assign.items():
            s = sums[g]
            s[0] += r - centre
            s[1] += c - centre
            s[2] += 1
        cent = {g: (s[0] / s[2], s[1] / s[2]) for g, s in sums.items() if s[2] and g != "D"}
        keys = list(cent)
        spread = sum((cent[a][0] - cent[b][0]) ** 2 + (cent[a][1] - cent[b][1]) ** 2
                     for i, a in enumerate(keys) for b in keys[i + 1:])
        offset = sum(x * x + y * y for x, y in cent.values())
        touch = sum(1 for (r, c), g in assign.items() for dr, dc in ((0, 1), (1, 0))
                    if assign.get((r + dr, c + dc)) == g)
        return 1000 * spread + 100 * offset + touch

    rng = random.Random(seed)
    best = None
    for _ in range(8):
        pool = [g for g in names for _ in range(want[g])]
        rng.shuffle(pool)
        assign = dict(zip(cells, pool))
        score = cost(assign)
        stale = 0
        while stale < 3000:
            a, b = rng.sample(cells, 2)
            if assign[a] == assign[b]:
                continue
            assign[a], assign[b] = assign[b], assign[a]
            new = cost(assign)
            if new <= score:
                stale = 0 if new < score else stale + 1
                score = new
            else:
                assign[a], assign[b] = assign[b], assign[a]
                stale += 1
        if best is None or score < best[0]:
            best = (score, dict(assign))
    return best[1]


def centroids(units: list[dict], pitch: tuple[int, int]) -> dict[str, tuple[float, float]]:
    """Centroid of each group's units, in unit pitches."""
    sums: dict[str, list[float]] = {}
    for u in units:
        s = sums.setdefault(u["group"], [0.0, 0.0, 0])
        s[0] += u["x"] / pitch[0]
        s[1] += u["y"] / pitch[1]
        s[2] += 1
    return {g: (s[0] / s[2], s[1] / s[2]) for g, s in sums.items()}


# ---------------------------------------------------------------- placement helpers

def _grid(value: int, step: int = 10) -> int:
    return value - value % step


def _bbox(tinfo, name):
    return tinfo[name]["bbox"]


def _size(tinfo, name):
    x0, y0, x1, y1 = tinfo[name]["bbox"]
    return x1 - x0, y1 - y0


def pack(intervals: list[tuple[int, int, str]]) -> dict[str, int]:
    """Greedy track assignment: each (low, high, key) onto the first track that is free there."""
    ends: list[int] = []
    out = {}
    for low, high, key in sorted(intervals):
        for k, end in enumerate(ends):
            if end + PACK_GAP <= low:
                ends[k] = high
                out[key] = k
                break
        else:
            out[key] = len(ends)
            ends.append(high)
    return out


class Block:
    """A group of instances with its own wires, placed by its lower-left corner. Terminals are points where
    a Metal3 stub leaves the block towards its tier's channel (layer: the metal the stub starts on)."""

    def __init__(self, name: str, width: int, height: int):
        self.name, self.width, self.height = name, width, height
        self.instances: list[dict] = []
        self.routes: list[dict] = []
        self.terminals: list[dict] = []

    def moved(self, dx: int, dy: int):
        for inst in self.instances:
            inst["x"] += dx
            inst["y"] += dy
        for r in self.routes:
            r["points"] = [[x + dx, y + dy] for x, y in r["points"]]
        for t in self.terminals:
            t["x"] += dx
            t["y"] += dy
        return self


def _pin_centre(tinfo, template, net):
    for pin in tinfo[template]["pins"]:
        if pin["net"] == net:
            x0, y0, x1, y1 = pin["box"]
            return (x0 + x1) // 2, (y0 + y1) // 2
    raise PlanError(f"{template}: no pin {net}")


def _origin(tinfo, template, x_ll: int, y_ll: int) -> tuple[int, int]:
    """Origin on the 10 nm grid of a template whose bbox should start near (x_ll, y_ll)."""
    bx0, by0, _, _ = _bbox(tinfo, template)
    ox, oy = x_ll - bx0, y_ll - by0
    return ox + (-ox) % 10, oy + (-oy) % 10


def _instance(tinfo, template, name, origin, **extra) -> dict:
    bx0, by0, _, _ = _bbox(tinfo, template)
    return dict(name=name, template=template, x=origin[0] + bx0, y=origin[1] + by0, mirror=False, **extra)


def resistor_block(tinfo: dict, key: str, strings: list[dict], segments: int, side: str) -> Block:
    """One row of rppd segments: the two strings interleaved, a dummy at each end, both on VSS.
    Both ends of each string are on the side that faces the channel (side), links on the other."""
    template = f"{PREFIX}res_{key}"
    w, h = _size(tinfo, template)
    pitch = w + SEG_GAP
    pitch += (-pitch) % 10
    order = [("D", 0)] + [(s, k) for k in range(1, segments + 1) for s in range(len(strings))] + [("D", 1)]
    near, far = ("a", "b") if side == "bottom" else ("b", "a")
    pin_at = {pin: _pin_centre(tinfo, template, pin) for pin in ("a", "b")}
    placed, spans = [], {}
    for i, (s, k) in enumerate(order):
        if s == "D":
            nets, name, device = {"a": "VSS", "b": "VSS"}, f"I_{key.upper()}_DUMMY{k + 1}", None
        else:
            st = strings[s]

            def node(j, st=st):
                return st["start"] if j == 0 else (st["end"] if j == segments else f"{st['name'].lower()}_{j}")
            nets = {near: node(k - 1), far: node(k)} if k % 2 else {far: node(k - 1), near: node(k)}
            name, device = f"I_{st['name']}{k}", f"{st['name']}{k}"
        placed.append((i * pitch, nets, name, device))
        if device is not None:
            spans.setdefault(nets[far], []).append(i * pitch + pin_at[far][0])
    tracks = pack([(min(v), max(v), net) for net, v in spans.items()])
    n_tracks = max(tracks.values(), default=-1) + 1
    link_h = 2 * CH_MARGIN + max(0, n_tracks - 1) * TRACK_P
    link_h += (-link_h) % 10
    block = Block(f"res_{key}", len(order) * pitch - SEG_GAP, h + link_h)
    row_y = 0 if side == "bottom" else link_h
    y_far = None
    for x, nets, name, device in placed:
        origin = _origin(tinfo, template, x, row_y)
        extra = dict(nets=nets, device=device) if device else dict(nets=nets)
        block.instances.append(_instance(tinfo, template, name, origin, **extra))
        at = {pin: (origin[0] + px, origin[1] + py) for pin, (px, py) in pin_at.items()}
        y_far = at[far][1]
        block.terminals.append(dict(net=nets[near], x=at[near][0], y=at[near][1], layer="Metal3", device=device))
        if device is None:
            # a dummy: its far head strapped to its near head over the body
            block.routes.append(dict(net="VSS", grid="m34", points=[list(at[far]), list(at[near])], vias=[False, False]))
    # links: a stub from each far head to its track, the track joins the two heads
    for net, xs in spans.items():
        if side == "bottom":
            yt = row_y + h + CH_MARGIN + tracks[net] * TRACK_P
        else:
            yt = link_h - CH_MARGIN - tracks[net] * TRACK_P
        xs = sorted(x + _origin(tinfo, template, 0, row_y)[0] for x in xs)
        for x in xs:
            block.routes.append(dict(net=net, grid="m34", points=[[x, y_far], [x, yt]], vias=[False, False]))
        block.routes.append(dict(net=net, grid="m34", points=[[x, yt] for x in xs], vias=[True] * len(xs)))
    return block


def row_block(tinfo: dict, spec: dict) -> Block:
    """A device row template; a stub leaves each of its tracks (and one ring rail) downwards."""
    name = spec["name"]
    w, h = _size(tinfo, name)
    origin = _origin(tinfo, name, 0, 0)
    block = Block(name, w + 10, h + 10)
    block.instances.append(_instance(tinfo, name, f"I_{name}", origin))
    pins = sorted(tinfo[name]["pins"], key=lambda p: (p["box"][1], p["box"][0]))
    rail = [p for p in pins if p["net"] == spec["rail"]][:1]
    pins = rail + [p for p in pins if p["net"] != spec["rail"]]
    base = max(p["box"][0] for p in pins) + 400
    limit = min(p["box"][2] for p in pins) - 400
    for k, pin in enumerate(pins):
        x = base + k * STUB_PITCH
        x += (-x) % 10
        if x > limit:
            raise PlanError(f"{name}: {len(pins)} stubs do not fit under its tracks")
        block.terminals.append(dict(net=pin["net"], x=origin[0] + x, y=origin[1] + (pin["box"][1] + pin["box"][3]) // 2,
                                    layer="Metal2"))
    return block


def ota_block(tinfo: dict, ota: dict) -> Block:
    """An instance of the OTA's own cell; its ports leave upwards from their labels on the Metal3 trunks."""
    cell = ota["cell"]
    w, h = _size(tinfo, cell)
    origin = _origin(tinfo, cell, 0, 0)
    block = Block(ota["name"], w + 10, h + 10)
    nets = dict(zip(plan.PORTS, ota["nets"]))
    block.instances.append(_instance(tinfo, cell, f"I_{ota['name']}", origin, nets=nets, device=ota["name"]))
    for pin in tinfo[cell]["pins"]:
        bx0, by0, bx1, by1 = pin["box"]
        block.terminals.append(dict(net=nets[pin["net"]], x=origin[0] + (bx0 + bx1) // 2,
                                    y=origin[1] + by1 - plan.WIRE_EXT, layer="Metal3"))
    return block


# ---------------------------------------------------------------- placement

def place(design: dict, tinfo: dict, ckt: dict | None = None) -> dict:
    """Engine-independent placement of lp1m: instances, grids, routes, labels and plain shapes."""
    ckt = ckt or circuit()
    block = design["block"]
    routes: list[dict] = []
    instances: list[dict] = []
    origin0 = RING_W + RING_GAP

    # the capacitor array: a ring of dummies round a common-centroid core
    banks = {b["name"]: b for b in ckt["banks"]}
    counts = {name: block["cap"][b["key"]]["units"] for name, b in banks.items()}
    total = sum(counts.values())
    inner = math.isqrt(total - 1) + 1
    side = inner + 2
    core = common_centroid(counts, inner)
    unit = f"{PREFIX}cap_unit"
    uw, uh = _size(tinfo, unit)
    ux0, uy0, _, _ = _bbox(tinfo, unit)
    px = uw + CAP_GAP + (-(uw + CAP_GAP)) % 10
    py = uh + CAP_GAP + (-(uh + CAP_GAP)) % 10
    xa, ya = _pin_centre(tinfo, unit, "a")
    xb, yb = _pin_centre(tinfo, unit, "b")
    # zone of tracks under each row: each bank's two plates side by side, a VSS shield between banks,
    # the N banks mirroring the P banks. The shields sit beside the top plates (the virtual grounds), where
    # their load is small beside C1 and C2, and away from the OTA outputs.
    half = [[b["minus"], b["plus"]] for b in banks.values() if b["name"].endswith("P")]
    other = [[b["plus"], b["minus"]] for b in banks.values() if b["name"].endswith("N")][::-1]
    order = [net for pair in half for net in pair + ["VSS"]] + [net for pair in other for net in pair + ["VSS"]]
    order.pop()
    cap_nets = list(dict.fromkeys(order))
    if len(cap_nets) != 2 * len(banks) + 1:
        raise PlanError(f"banks {sorted(banks)}: expected P and N banks on nets of their own")
    zone_mid = (uy0 + uy0 + uh) // 2
    zone_list = [(net, _grid(zone_mid + (k - (len(order) - 1) / 2) * ZONE_PITCH)) for k, net in enumerate(order)]
    shields = [y for net, y in zone_list if net == "VSS"]
    zone = {net: y for net, y in zone_list if net != "VSS"}
    zone["VSS"] = shields[len(shields) // 2]
    z_low, z_high = zone_list[0][1] - TRACK_P, zone_list[-1][1] + TRACK_P
    if not yb + TRACK_P < z_low or not z_high < ya - TRACK_P:
        raise PlanError(f"{unit}: {uh} nm is too short for {len(order)} tracks between its plate pads")
    x_cap, y_cap = origin0 - ux0, origin0 - uy0
    x_cap += (-x_cap) % 10
    y_cap += (-y_cap) % 10
    units = []
    row_vias: dict[tuple[int, str], list[int]] = {}
    for r in range(side):
        for c in range(side):
            group = core.get((r - 1, c - 1), "D") if 0 < r < side - 1 and 0 < c < side - 1 else "D"
            ox, oy = x_cap + c * px, y_cap + r * py
            nets = {"a": "VSS", "b": "VSS"} if group == "D" else {"a": banks[group]["plus"], "b": banks[group]["minus"]}
            units.append(dict(group=group, row=r, col=c, x=c * px, y=r * py))
            instances.append(dict(name=f"I_CAP_{r}_{c}", template=unit, x=ox + ux0, y=oy + uy0, mirror=False,
                                  nets=nets, group=group))
            # every unit has the same two stubs across the whole zone
            for pin, (xp, yp), end in (("a", (xa, ya), z_low), ("b", (xb, yb), z_high)):
                x, y, z = ox + xp, oy + yp, oy + zone[nets[pin]]
                routes.append(dict(net=nets[pin], grid="m34", points=[[x, y], [x, z]], vias=[True, False]))
                routes.append(dict(net=nets[pin], grid="m23", points=[[x, z], [x, oy + end]], vias=[True, False]))
                row_vias.setdefault((r, nets[pin]), []).append(x)
    grouped: dict[str, list[dict]] = {}
    for u in units:
        if u["group"] != "D":
            grouped.setdefault(u["group"], []).append(u)
    cents = centroids(units, (px, py))
    spread = max(math.dist(cents[a], cents[b]) for a in grouped for b in grouped)
    if spread > 0.1:
        raise PlanError(f"the cap groups' centroids are {spread:.3f} unit pitches apart (at most 0.1)")
    cap_right = x_cap + ux0 + (side - 1) * px + uw

    # the blocks right of the trunk band, in tiers; each tier's channel runs to the band
    strings = {}
    for s in ckt["strings"]:
        strings.setdefault(s["key"], []).append(s)
    res = dict(block["res"], vcm=block["vcm"])
    rows = bias_rows(design, ckt)
    tiers = [
        ("above", [ota_block(tinfo, ckt["otas"][0]), ota_block(tinfo, ckt["otas"][1]),
                   resistor_block(tinfo, "vcm", strings["vcm"], res["vcm"]["segments"], "top")]),
        ("below", [resistor_block(tinfo, key, strings[key], res[key]["segments"], "bottom") for key in ("rin", "r12")]
         + [row_block(tinfo, spec) for spec in rows]),
        ("below", [resistor_block(tinfo, key, strings[key], res[key]["segments"], "bottom") for key in ("r21", "rq")]),
    ]

    # nets on trunks: ports, and nets that two parts (the array, a tier) share
    parts: dict[str, set] = {net: {"array"} for net in cap_nets}
    for t, (_, blocks) in enumerate(tiers):
        for b in blocks:
            for term in b.terminals:
                parts.setdefault(term["net"], set()).add(t)
    # the array's nets first, P mirrored by N about VSS, so that each net's neighbours mirror its partner's
    p_nets = [net for pair in half for net in pair]
    n_nets = [net for pair in other for net in pair]
    band_order = p_nets + ["VSS"] + n_nets
    trunk_nets = sorted((n for n, p in parts.items() if len(p) > 1 or n in ckt["ports"]),
                        key=lambda n: (n not in band_order, band_order.index(n) if n in band_order else 0, n))
    band_x0 = cap_right + BLOCK_GAP
    trunk_x = {n: band_x0 + TRACK_W // 2 + i * TRACK_P for i, n in enumerate(trunk_nets)}
    band_x1 = band_x0 + len(trunk_nets) * TRACK_P
    right_x0 = band_x1 + BLOCK_GAP
    right_x0 += (-right_x0) % 10

    # tiers: x of the blocks, then the channel's tracks, then y (from the bottom up)
    stops: dict[str, list[tuple[int, str]]] = {n: [] for n in trunk_nets}
    tier_plans = []
    for direction, blocks in tiers:
        x = right_x0
        for b in blocks:
            b.x = x
            x += b.width + BLOCK_GAP
            x += (-x) % 10
        spans: dict[str, list[int]] = {}
        for b in blocks:
            for term in b.terminals:
                spans.setdefault(term["net"], []).append(b.x + term["x"])
        intervals = [(trunk_x[n] if n in trunk_x else min(v), max(v), n) for n, v in spans.items()]
        tracks = pack(intervals)
        n_tracks = max(tracks.values()) + 1
        tier_plans.append((direction, blocks, spans, tracks, n_tracks))
    y = origin0
    placed_tiers = []
    for direction, blocks, spans, tracks, n_tracks in reversed(tier_plans):
        ch_h = 2 * CH_MARGIN + (n_tracks - 1) * TRACK_P
        height = max(b.height for b in blocks)
        if direction == "below":
            y_blocks, y_track0, step = y + ch_h, y + ch_h - CH_MARGIN, -TRACK_P
            for b in blocks:
                b.y = y_blocks
        else:
            y_blocks = y
            y_track0, step = y + height + CH_MARGIN, TRACK_P
            for b in blocks:
                b.y = y_blocks + height - b.height
                b.y -= b.y % 10
        placed_tiers.append((blocks, spans, {n: y_track0 + k * step for n, k in tracks.items()}))
        y += ch_h + height + BLOCK_GAP
        y += (-y) % 10
    right_top = y - BLOCK_GAP

    for blocks, spans, track_y in placed_tiers:
        for b in blocks:
            b.moved(b.x, b.y)
            instances.extend(b.instances)
            routes.extend(b.routes)
            for term in b.terminals:
                grid = "m23" if term["layer"] == "Metal2" else "m34"
                routes.append(dict(net=term["net"], grid=grid, points=[[term["x"], term["y"]], [term["x"], track_y[term["net"]]]],
                                   vias=[term["layer"] == "Metal2", False]))
        for net, xs in spans.items():
            yt = track_y[net]
            xs_all = sorted(set(xs))
            pts = [[x, yt] for x in xs_all]
            vias = [True] * len(xs_all)
            if net in trunk_x:
                pts.insert(0, [trunk_x[net], yt])
                vias.insert(0, True)
                stops[net].append((yt, "m34"))
            routes.append(dict(net=net, grid="m34", points=pts, vias=vias))

    # the array's tracks to the band: in a row with units, every net runs the whole row, so that each
    # net passes under the same plates as its partner
    for r in range(side):
        present = {net for (row, net) in row_vias if row == r}
        row_left = min(x for (row, _), xs in row_vias.items() if row == r for x in xs)
        for net, y in (zone_list if present != {"VSS"} else [("VSS", zone["VSS"])]):
            yt = y_cap + r * py + y
            routes.append(dict(net=net, grid="m23", points=[[row_left, yt], [trunk_x[net], yt]], vias=[False, True]))
            stops[net].append((yt, "m23"))

    # the outer ring and the cell's size
    top = max(y_cap + uy0 + (side - 1) * py + uh, right_top)
    right = max(b.x + b.width for blocks, _, _ in placed_tiers for b in blocks)
    inner = [RING_W, RING_W, right + RING_GAP, top + RING_GAP]
    inner = [v + (-v) % 10 for v in inner]
    outer = [0, 0, inner[2] + RING_W, inner[3] + RING_W]
    shapes = ring_shapes(outer, inner)
    y_ring = RING_W // 2
    stops["VSS"].append((y_ring, "m23"))
    tx = trunk_x["VSS"]
    ring_xs = [tx + (k - VSS_VIAS // 2) * 600 for k in range(VSS_VIAS)]
    routes.append(dict(net="VSS", grid="m12", points=[[x, y_ring] for x in ring_xs], vias=[True] * VSS_VIAS))

    # trunks, and the port pins at the block's edge
    spans = {net: (min(y for y, _ in stops[net]), max(y for y, _ in stops[net])) for net in trunk_nets}
    ports = [net for net in trunk_nets if net in ckt["ports"]]
    ways = edge_ways(ports, trunk_x, spans, outer[1] - PIN_OUT, outer[3] + PIN_OUT)
    labels = []
    for net in trunk_nets:
        ys = sorted({y for y, _ in stops[net]})
        via_at = {y for y, g in stops[net] if g == "m23"}
        if net in ckt["ports"]:
            pin = edge_pin(net, ways[net], trunk_x, spans, outer, instances, tinfo)
            ys = sorted(ys + [pin["end"]])
            labels.append(pin["label"])
        if len(ys) == 1:
            ys = [ys[0], ys[0]]
        routes.append(dict(net=net, grid="m23", points=[[trunk_x[net], y] for y in ys], vias=[y in via_at for y in ys]))
    missing = [p for p in ckt["ports"] if p not in {l["net"] for l in labels}]
    if missing:
        raise PlanError(f"ports without a trunk: {', '.join(missing)}")

    grids = {
        "m12": dict(vlayer="Metal1", hlayer="Metal2", via=f"{PREFIX}via12", x=set(), y=set()),
        "m23": dict(vlayer="Metal3", hlayer="Metal2", via=f"{PREFIX}via23", x=set(), y=set()),
        "m34": dict(vlayer="Metal3", hlayer="Metal4", via=f"{PREFIX}via34", x=set(), y=set()),
    }
    for r in routes:
        for x, y in r["points"]:
            grids[r["grid"]]["x"].add(x)
            grids[r["grid"]]["y"].add(y)
    for g in grids.values():
        g["x"], g["y"] = sorted(g["x"]), sorted(g["y"])
    placement = dict(
        cell=CELL, width=outer[2], height=outer[3], instances=instances, grids=grids,
        wire=dict(width=TRACK_W, ext=plan.WIRE_EXT), routes=routes, labels=labels, trunks=trunk_x, shapes=shapes,
        cap=dict(pitch=[px, py], side=side, units=units, zone=zone),
        ring=dict(outer=outer, inner=inner),
    )
    plan.check_shorts(placement, tinfo)
    return placement


def _beside(x: int, low: int, high: int, trunk_x: dict, spans: dict) -> int:
    """Length of the column x from low to high that runs next to another net's trunk."""
    length = 0
    for net, tx in trunk_x.items():
        if abs(tx - x) == TRACK_P:
            length += max(0, min(high, spans[net][1]) - max(low, spans[net][0]))
    return length


def edge_ways(ports: list[str], trunk_x: dict, spans: dict, bottom: int, top: int) -> dict[str, str]:
    """Top or bottom edge for each port's trunk. The choice adds the least new trunk, where a run beside
    another trunk (the ports' new runs included) counts twice, so that the ports get little wiring and
    coupling. The two ports of a differential pair go the same way, to load them alike."""
    groups = []
    for net in ports:
        pair = net[:-1] + {"P": "N", "N": "P"}.get(net[-1], "")
        if pair in ports and pair < net:
            continue
        groups.append([net, pair] if pair in ports else [net])
    best = None
    for ways in itertools.product(("bottom", "top"), repeat=len(groups)):
        runs = {net: (bottom, spans[net][0]) if way == "bottom" else (spans[net][1], top)
                for group, way in zip(groups, ways) for net in group}
        reach = dict(spans, **{net: (min(run[0], spans[net][0]), max(run[1], spans[net][1])) for net, run in runs.items()})
        cost = sum(high - low + _beside(trunk_x[net], low, high, trunk_x, reach) for net, (low, high) in runs.items())
        if best is None or cost < best[0]:
            best = (cost, {net: way for group, way in zip(groups, ways) for net in group})
    return best[1]


def edge_pin(net: str, edge: str, trunk_x: dict, spans: dict, outer: list, instances: list, tinfo: dict) -> dict:
    """The end of a port's trunk on the top or bottom edge, and its pin shape and label there."""
    x = trunk_x[net]
    if edge == "bottom":
        y = outer[1] - PIN_OUT
        run, box, end = (y, spans[net][0]), [x - TRACK_W // 2, y, x + TRACK_W // 2, y + PIN_LENGTH], y + plan.WIRE_EXT
    else:
        y = outer[3] + PIN_OUT
        run, box, end = (spans[net][1], y), [x - TRACK_W // 2, y - PIN_LENGTH, x + TRACK_W // 2, y], y - plan.WIRE_EXT

    # check that no instance stands in the column
    column = (x - TRACK_W // 2 - 210, run[0], x + TRACK_W // 2 + 210, run[1])
    for inst in instances:
        w, h = _size(tinfo, inst["template"])
        if inst["x"] < column[2] and column[0] < inst["x"] + w and inst["y"] < column[3] and column[1] < inst["y"] + h:
            raise PlanError(f"the trunk of {net} can't reach the {edge} edge: {inst['name']} is in its way")

    # the engines put the text TRACK_W / 2 below y: at the pin shape's centre
    label = dict(net=net, layer="Metal3", x=x, y=(box[1] + box[3]) // 2 + TRACK_W // 2, box=box, edge=edge)
    return dict(end=end, label=label)


def ring_shapes(outer, inner) -> list[dict]:
    """A ptap ring: Activ, pSD, Metal1 bands and a line of contacts along each band."""
    ox0, oy0, ox1, oy1 = outer
    ix0, iy0, ix1, iy1 = inner
    bands = [(ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)]
    shapes = []
    for b in bands:
        shapes.append(dict(layer="Activ", box=list(b)))
        shapes.append(dict(layer="Metal1", box=list(b)))
    shapes.append(dict(layer="pSD", box=[ox0 - 100, oy0 - 100, ox1 + 100, iy0 + 100]))
    shapes.append(dict(layer="pSD", box=[ox0 - 100, iy1 - 100, ox1 + 100, oy1 + 100]))
    shapes.append(dict(layer="pSD", box=[ox0 - 100, iy0, ix0 + 100, iy1]))
    shapes.append(dict(layer="pSD", box=[ix1 - 100, iy0, ox1 + 100, iy1]))
    half, pitch = 80, 540
    for yc in ((oy0 + iy0) // 2, (iy1 + oy1) // 2):
        for x in range(ox0 + 300, ox1 - 300, pitch):
            shapes.append(dict(layer="Cont", box=[x - half, yc - half, x + half, yc + half]))
    for xc in ((ox0 + ix0) // 2, (ix1 + ox1) // 2):
        for y in range(iy0 + 400, iy1 - 400, pitch):
            shapes.append(dict(layer="Cont", box=[xc - half, y - half, xc + half, y + half]))
    return shapes
