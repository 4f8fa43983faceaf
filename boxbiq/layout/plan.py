"""OTA layout plan (the ota_fd template): templates from the sizing, and an engine-independent placement.

Standard library only: the KLayout binary (its own Python, no laygo2, no Jinja2) imports this to know
which templates to draw, and the project's Python imports it to place and route them.
All lengths are integer nm (GDS database unit 1 nm); x and y of the cell start at 0.
"""

from __future__ import annotations

import hashlib
import json
import re
from pathlib import Path

TEMPLATE_J2 = Path(__file__).resolve().parent.parent / "netlist" / "templates" / "ota_fd.spice.j2"
PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SNSP", "SNSN", "VCM", "IBIAS")

# GDS layers (sg13g2.map); pin text on datatype 25, pin shape on datatype 2
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
            "Metal5": (67, 25), "TopMetal1": (126, 25)}
PIN_SHAPE = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
             "Metal5": (67, 2), "TopMetal1": (126, 2)}

# wiring rules used by the plan (nm); SG13G2 minimum values in the comments
TRACK_W = 300        # Metal2/3/4 wires (min 200); 55 nm around a 190 nm via (min 50)
TRACK_P = 600        # wire pitch: 300 nm space (min 210, 240 for wide lines)
WIRE_EXT = 150       # a wire goes this far past the via at its end
VIA_CUT = 190
ROW_MAX_NM = 56_000  # longest device row before its units are split over more rows (at least)
ROW_GAP = 2_000      # between row boxes: NWell to NWell of two rings, and p-ring to NWell
RING_BAND = 360      # guard-ring Activ and Metal1 band
PASSIVE_GAP = 2_500  # passives column to rows, and between passives
LABEL_RUN = 1_000    # a port's trunk goes on this far for its label


class PlanError(ValueError):
    """The circuit or the sizing can't be drawn by this plan."""


def nm(value_m: float) -> int:
    return int(round(value_m * 1e9))


def sizing_digest(sizing: dict) -> str:
    """Identifies the sizing the templates were drawn for."""
    keep = {key: sizing[key] for key in ("cell", "mos", "res", "cap")}
    return hashlib.sha256(json.dumps(keep, sort_keys=True).encode()).hexdigest()[:16]


# ---------------------------------------------------------------- circuit

_MOS = re.compile(r'mos\("(\w+)",\s*"(\w+)",\s*"(\w+)",\s*"(\w+)",\s*"(\w+)",\s*mos_\["(\w+)"\]\)')
_PAS = re.compile(r'^X(\w+)\s+(\w+)\s+(\w+)\s+(?:(\w+)\s+)?(cap_cmim|rppd)\s+w=\{\{\s*(cap|res)\.(\w+)\.w', re.M)


def circuit(template: Path = TEMPLATE_J2) -> dict:
    """Devices and nets of ota_fd, read from the schematic's template (one source of connectivity)."""
    text = template.read_text()
    mos = [dict(name=m[0], d=m[1], g=m[2], s=m[3], b=m[4], key=m[5]) for m in _MOS.findall(text)]
    passives = []
    for m in _PAS.finditer(text):
        name, a, b, third, model, table, key = m.groups()
        passives.append(dict(name=name, model=model, a=a, b=b, bulk=third, key=key))
    if len(mos) != 17 or len(passives) != 8:
        raise PlanError(f"{template}: found {len(mos)} MOS and {len(passives)} passives, expected 17 and 8")
    return {"mos": mos, "passives": passives}


# ---------------------------------------------------------------- device rows

RAIL = {"nmos": "VSS", "pmos": "VDD"}
# matched pairs: a pair with an odd number of units shares a row's centre with nothing else odd
DEVICE_PAIRS = (("MB1", "MB2"), ("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10"),
                ("M11", "M12"))


def _spread(counts: dict[str, int]) -> list[str]:
    """Interleave units so that each device's units are spread evenly (ideal-position sort)."""
    slots = []
    for order, (dev, n) in enumerate(counts.items()):
        for k in range(n):
            slots.append(((k + 0.5) / n, order, dev))
    return [dev for _, _, dev in sorted(slots)]


def unit_pattern(counts: dict[str, int], flip: bool = False) -> list[str]:
    """A row's units, mirror-symmetric about the row centre: every device with an even number of
    units has its centroid on the centre; odd ones share the centre pairwise (AB here, BA with flip)."""
    half = {dev: n // 2 for dev, n in counts.items() if n // 2}
    left = _spread(half)
    centre = [dev for dev, n in counts.items() if n % 2]
    if flip:
        centre.reverse()
    return left + centre + left[::-1]


def rows(sizing: dict, ckt: dict, partner: dict[str, str] | None = None, prefix: str = "") -> list[dict]:
    """Group the MOS into rows of equal kind, source net, finger width and length, then split long rows.
    Each row's template name starts with prefix."""
    groups: dict[tuple, list[dict]] = {}
    for dev in ckt["mos"]:
        size = sizing["mos"][dev["key"]]
        kind = size["kind"]
        if dev["b"] != RAIL[kind]:
            raise PlanError(f"{dev['name']}: bulk {dev['b']} is not {RAIL[kind]}; one ring per row needs that")
        ng = size["ng"]
        if ng % 2:
            raise PlanError(f"mos.{dev['key']}.ng = {ng}: the rows draw finger pairs, ng must be even")
        wf = nm(size["w"] / ng)
        if wf % 5:
            wf = 5 * round(wf / 5)
        l = nm(size["l"])
        if l % 5:
            l = 5 * round(l / 5)
        groups.setdefault((kind, dev["s"], wf, l), []).append(dict(dev, units=ng // 2))
    # a pair with odd units gets its own row when anything else in its group is odd too: two odd
    # things can't both sit on the centre
    split: dict[tuple, list[list[dict]]] = {}
    for key, devs in groups.items():
        odd = {d["name"] for d in devs if d["units"] % 2}
        pairs = [p for p in DEVICE_PAIRS if set(p) <= odd]
        singles = odd - {n for p in pairs for n in p}
        if len(pairs) + (1 if singles else 0) > 1:
            own = pairs if singles else pairs[1:]
            alone = {n for p in own for n in p}
            parts = [[d for d in devs if d["name"] not in alone]]
            parts += [[d for d in devs if d["name"] in p] for p in own]
        else:
            parts = [devs]
        split[key] = parts
    # a big sizing gets longer rows, so that the stack of rows stays about as tall as it is wide
    estimate = sum((2 * sum(d["units"] for d in devs) + 2) * (l + 380) * (wf + 5_000)
                   for (kind, source, wf, l), devs in groups.items())
    row_max = max(ROW_MAX_NM, int(estimate ** 0.5))
    out = []
    partner = net_mirror(ckt) if partner is None else partner
    balance: dict[str, int] = {}
    order = sorted(split.items(), key=lambda kv: (kv[0][0] == "pmos", kv[0][1] != RAIL[kv[0][0]], kv[0][2], kv[0][3]))
    for (kind, source, wf, l), devs in ((key, part) for key, parts in order for part in parts):
        pitch = l + 380
        total = sum(d["units"] for d in devs)
        n_rows = max(1, -(-(2 * total + 2) * pitch // row_max))
        n_rows = min(n_rows, min(d["units"] for d in devs) if len(devs) > 1 else total) or 1
        for r in range(n_rows):
            counts = {}
            for d in devs:
                n = d["units"] // n_rows + (1 if r < d["units"] % n_rows else 0)
                if n:
                    counts[d["name"]] = n
            units = unit_pattern(counts, flip=bool(r % 2))
            byname = {d["name"]: d for d in devs}
            gate_nets, drain_nets = [], []
            for u in units:
                for net, seen in ((byname[u]["g"], gate_nets), (byname[u]["d"], drain_nets)):
                    if net not in seen:
                        seen.append(net)
            # a dummy is dropped by LVS only when it is wholly on one net: off the rail, its gate goes
            # to the source as well, through a top track
            weight = len(units) * pitch
            _balance(gate_nets, partner, balance, weight)
            _balance(drain_nets, partner, balance, weight)
            bottom = list(drain_nets) + ([] if source == RAIL[kind] else [source])
            if source != RAIL[kind]:
                gate_nets.append(source)
            name = f"{prefix}row_{kind[0]}{len(out)}_" + "_".join(sorted({u.lower() for u in units}))
            out.append(dict(type="row", name=name, kind=kind, wf=wf, l=l, source=source, rail=RAIL[kind],
                            units=units, gate={u: byname[u]["g"] for u in units},
                            drain={u: byname[u]["d"] for u in units},
                            top_tracks=gate_nets, bottom_tracks=bottom,
                            devices={d["name"]: counts.get(d["name"], 0) for d in devs}))
    return out


def _balance(tracks: list[str], partner: dict[str, str], balance: dict[str, int], weight: int) -> None:
    """Order each P/N pair of tracks so that, over all rows, each side is as often the inner one
    (next to the devices) as the outer one (next to the ring): their wiring capacitance stays alike."""
    for net in list(tracks):
        other = partner.get(net)
        if other is None or other == net or other not in tracks or net > other:
            continue
        i, j = tracks.index(net), tracks.index(other)
        if (i < j) == (balance.get(net, 0) > 0):
            tracks[i], tracks[j] = tracks[j], tracks[i]
            i, j = j, i
        balance[net] = balance.get(net, 0) + (weight if i < j else -weight)


def prefix(sizing: dict) -> str:
    """The start of every template name of a cell. Both OTA cells are placed in lp1m, where a template
    name must stand for one drawing only."""
    return f"{sizing['cell']}_"


def templates(sizing: dict, ckt: dict | None = None) -> list[dict]:
    """Every template the KLayout step draws."""
    ckt = ckt or circuit()
    start = prefix(sizing)
    out = rows(sizing, ckt, prefix=start)
    for key, dev in sizing["res"].items():
        out.append(dict(type="res", name=f"{start}res_{key}", w=nm(dev["w"]), l=nm(dev["l"])))
    for key, dev in sizing["cap"].items():
        out.append(dict(type="cap", name=f"{start}cap_{key}", w=nm(dev["w"]), l=nm(dev["l"])))
    for lower, upper in ((1, 2), (2, 3), (3, 4)):
        out.append(dict(type="via", name=f"{start}via{lower}{upper}", lower=f"Metal{lower}", upper=f"Metal{upper}",
                        cut=f"Via{lower}"))
    return out


# ---------------------------------------------------------------- placement

def _box_mirror(box, width):
    x0, y0, x1, y1 = box
    return [width - x1, y0, width - x0, y1]


def _pins_at(tinfo: dict, inst: dict) -> list[dict]:
    """Pins of a placed instance in cell coordinates (mirror: about the template's own x span)."""
    t = tinfo[inst["template"]]
    bx0, by0, bx1, by1 = t["bbox"]
    out = []
    for pin in t["pins"]:
        box = list(pin["box"])
        if inst.get("nets"):
            pin = dict(pin, net=inst["nets"][pin["net"]])
        if inst["mirror"]:
            # the instance is placed so that its mirrored bbox starts at inst x
            box = [-box[2], box[1], -box[0], box[3]]
            dx = inst["x"] + bx1
        else:
            dx = inst["x"] - bx0
        dy = inst["y"] - by0
        out.append(dict(pin, box=[box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy]))
    return out


def origin(tinfo: dict, inst: dict) -> tuple[int, int]:
    """Where the template's own (0, 0) lands, for an instance whose bbox starts at (x, y)."""
    bx0, by0, bx1, _ = tinfo[inst["template"]]["bbox"]
    if inst["mirror"]:
        return inst["x"] + bx1, inst["y"] - by0
    return inst["x"] - bx0, inst["y"] - by0


def net_mirror(ckt: dict) -> dict[str, str]:
    """P/N partner of each net, from the paired devices of the signal path and the passives."""
    mos = {d["name"]: d for d in ckt["mos"]}
    pas = {p["name"]: p for p in ckt["passives"]}
    partner = {}
    for a, b in (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8")):
        for t in "dgs":
            partner[mos[a][t]] = mos[b][t]
            partner[mos[b][t]] = mos[a][t]
    for a, b in (("CC1", "CC2"), ("RZ1", "RZ2"), ("RS1", "RS2"), ("CS1", "CS2")):
        for t in "ab":
            partner[pas[a][t]] = pas[b][t]
            partner[pas[b][t]] = pas[a][t]
    return partner


def place(sizing: dict, tinfo: dict, ckt: dict | None = None) -> dict:
    """Engine-independent placement: instances, routing grids, routes (on grid points) and labels."""
    ckt = ckt or circuit()
    start = prefix(sizing)
    row_specs = rows(sizing, ckt, prefix=start)
    T = tinfo

    def size(name):
        x0, y0, x1, y1 = T[name]["bbox"]
        return x1 - x0, y1 - y0

    # passives: left side carries the P half, right side the N half (mirrored)
    pas = {p["name"]: p for p in ckt["passives"]}
    left = {"RS": "RS1", "CC": "CC1", "CS": "CS1", "RZ": "RZ1"}
    right = {"RS": "RS2", "CC": "CC2", "CS": "CS2", "RZ": "RZ2"}
    w_rs, h_rs = size(f"{start}res_rs")
    column = [f"{start}cap_cc", f"{start}cap_cs", f"{start}res_rz"]
    keys = ["CC", "CS", "RZ"]
    w_col = max(size(t)[0] for t in column)
    h_col = sum(size(t)[1] for t in column) + PASSIVE_GAP * (len(column) - 1)
    beside = h_rs >= h_col + 2 * PASSIVE_GAP
    if not beside:
        # RS too short to stand beside the others (their wires would cross its heads): one column
        column.append(f"{start}res_rs")
        keys.append("RS")
        w_col = max(w_col, w_rs)
        h_col += PASSIVE_GAP + h_rs
        w_rs, h_rs = -PASSIVE_GAP, 0

    # rows stacked, each centred on the axis: NMOS widest first, then PMOS narrowest first, so that the
    # narrow rows meet in the middle and the passives column can stand beside them
    row_specs.sort(key=lambda r: (r["kind"] == "pmos", (1 if r["kind"] == "pmos" else -1) * size(r["name"])[0]))
    sizes = [size(r["name"]) for r in row_specs]
    h_rows = sum(h for _, h in sizes) + ROW_GAP * (len(sizes) - 1)
    height = max(h_rs, h_col, h_rows)
    y = (height - h_rows) // 2
    y -= y % 10
    row_y = []
    for w, h in sizes:
        row_y.append((y, y + h, w))
        y += h + ROW_GAP
    y_rs = (height - h_rs) // 2
    y_rs -= y_rs % 10
    n_nets = len({d[t] for d in ckt["mos"] for t in "dgs"} | {p[t] for p in ckt["passives"] for t in "ab"})
    band_half = TRACK_P * (n_nets + 3) // 2          # the trunks over the rows
    outer = w_rs + PASSIVE_GAP                        # the RS bar at the cell's edge (0 when in the column)
    lo, hi = (y_rs + PASSIVE_GAP, y_rs + h_rs - PASSIVE_GAP - h_col) if beside else (0, height - h_col)
    best = None
    for y_col in sorted(set(range(lo, hi + 1, 100)) | {hi}):
        half = max(outer + w_col + PASSIVE_GAP + band_half,
                   max(w // 2 + outer + (w_col + PASSIVE_GAP if y0 < y_col + h_col + PASSIVE_GAP
                                         and y_col - PASSIVE_GAP < y1 else 0)
                       for y0, y1, w in row_y))
        score = (half, abs(2 * y_col + h_col - height))
        if best is None or score < best[0]:
            best = (score, y_col)
    (half, _), y_col = best
    y_col -= y_col % 10
    axis = half + (-half) % 10
    width = 2 * axis
    x_rows = outer + w_col + PASSIVE_GAP

    instances = []
    for r, (y0, _, w) in zip(row_specs, row_y):
        x = axis - w // 2
        x -= x % 10
        instances.append(dict(name=f"I_{r['name']}", template=r["name"], x=x, y=y0, mirror=False, row=r))
    for side, names in (("L", left), ("R", right)):
        mirror = side == "R"

        def at(x_left, w):  # x of a bbox of width w placed at x_left on the left side, mirrored on the right
            return x_left if not mirror else width - x_left - w
        if beside:
            instances.append(dict(name=f"I_{names['RS']}", template=f"{start}res_rs", x=at(0, w_rs), y=y_rs,
                                  mirror=mirror, device=names["RS"],
                                  nets=dict(a=pas[names["RS"]]["a"], b=pas[names["RS"]]["b"])))
        yy = y_col + h_col
        for t, key in zip(column, keys):
            w, h = size(t)
            yy -= h
            instances.append(dict(name=f"I_{names[key]}", template=t, x=at(outer, w), y=yy,
                                  mirror=mirror, device=names[key],
                                  nets=dict(a=pas[names[key]]["a"], b=pas[names[key]]["b"])))
            yy -= PASSIVE_GAP

    # connection points per net
    points: dict[str, list] = {}   # net -> [(kind, pin, inst)]
    for inst in instances:
        for pin in _pins_at(T, inst):
            net = pin["net"]
            points.setdefault(net, []).append(dict(pin, net=net, inst=inst["name"]))

    # trunks: P nets left of the axis, N nets mirrored, self-symmetric nets in the middle
    partner = net_mirror(ckt)
    nets = sorted(points)
    middle = [n for n in nets if partner.get(n, n) == n]
    pairs = sorted({tuple(sorted((n, partner[n]))) for n in nets if partner.get(n, n) != n})
    # order: rails at the centre, then the rest; pairs outwards in the order of their passives
    middle.sort(key=lambda n: (n not in ("VSS", "VDD"), n))
    pair_order = []
    for p, n in pairs:
        p_side = p if p.endswith("P") or p.endswith("p") else n
        pair_order.append((p_side, partner[p_side]))
    pair_order.sort(key=lambda pn: ("INP", "xp", "zp", "SNSP", "OUTP").index(pn[0]) if pn[0] in ("INP", "xp", "zp", "SNSP", "OUTP") else -1)
    trunk_x = {}
    k = len(middle)
    x0 = axis - (k - 1) * TRACK_P // 2
    for i, n in enumerate(middle):
        trunk_x[n] = x0 + i * TRACK_P
    edge = TRACK_P * ((k + 1) // 2) + TRACK_P // 2
    for i, (p, n) in enumerate(pair_order):
        trunk_x[p] = axis - edge - i * TRACK_P
        trunk_x[n] = axis + edge + i * TRACK_P
    if min(trunk_x.values()) < x_rows or max(trunk_x.values()) > width - x_rows:
        raise PlanError("the trunks do not fit between the passives columns")

    routes, labels = [], []
    m23_x, m23_y, m34_x, m34_y = set(), set(), set(), set()
    for net, pins in points.items():
        tx = trunk_x[net]
        m23_x.add(tx)
        m34_x.add(tx)
        stops = []                   # (y, via?) along the trunk
        for pin in pins:
            x0_, y0_, x1_, y1_ = pin["box"]
            yc = (y0_ + y1_) // 2
            if pin["layer"] == "Metal2":
                m23_y.add(yc)
                stops.append((yc, "m23"))
                if not x0_ + WIRE_EXT <= tx <= x1_ - WIRE_EXT:
                    xe = x1_ - WIRE_EXT if tx > x1_ - WIRE_EXT else x0_ + WIRE_EXT
                    m23_x.add(xe)
                    routes.append(dict(net=net, grid="m23", points=[[xe, yc], [tx, yc]], vias=[False, False]))
            elif pin["layer"] == "Metal4":
                xc = (x0_ + x1_) // 2
                m34_x.add(xc)
                m34_y.add(yc)
                m23_y.add(yc)
                stops.append((yc, "m34"))
                routes.append(dict(net=net, grid="m34", points=[[xc, yc], [tx, yc]], vias=[False, True]))
            else:
                raise PlanError(f"pin on {pin['layer']} is not routed by the plan")
        stops = sorted(set(stops))
        ys = sorted({y for y, _ in stops})
        via_at = {y for y, g in stops if g == "m23"}
        top = ys[-1]
        if net in PORTS:
            # the port's label sits on a short run of its trunk above the last connection
            top = ys[-1] + LABEL_RUN
            ys.append(top)
            m23_y.add(top)
            labels.append(dict(net=net, layer="Metal3", x=tx, y=top,
                               box=[tx - TRACK_W // 2, top - LABEL_RUN // 2, tx + TRACK_W // 2, top + WIRE_EXT]))
        if len(ys) == 1:
            ys = [ys[0], ys[0]]
        routes.append(dict(net=net, grid="m23", points=[[tx, y] for y in ys], vias=[y in via_at for y in ys]))

    placement = dict(
        cell=sizing["cell"], width=width, height=height,
        instances=[{k: v for k, v in i.items() if k not in ("row",)} for i in instances],
        grids={
            "m23": dict(vlayer="Metal3", hlayer="Metal2", via=f"{start}via23", x=sorted(m23_x), y=sorted(m23_y)),
            "m34": dict(vlayer="Metal3", hlayer="Metal4", via=f"{start}via34", x=sorted(m34_x), y=sorted(m34_y)),
        },
        wire=dict(width=TRACK_W, ext=WIRE_EXT),
        routes=routes, labels=labels, trunks=trunk_x,
    )
    check_shorts(placement, T)
    return placement


# ---------------------------------------------------------------- a short check on the plan's own wires

def route_boxes(placement: dict):
    """The wires of the routes as (layer, box, net), the same formula laygo2 uses for its Rects."""
    w, ext = placement["wire"]["width"], placement["wire"]["ext"]
    for r in placement["routes"]:
        g = placement["grids"][r["grid"]]
        for (xa, ya), (xb, yb) in zip(r["points"], r["points"][1:]):
            if xa == xb:
                yield g["vlayer"], [xa - w // 2, min(ya, yb) - ext, xa + w // 2, max(ya, yb) + ext], r["net"]
            else:
                yield g["hlayer"], [min(xa, xb) - ext, ya - w // 2, max(xa, xb) + ext, ya + w // 2], r["net"]


def check_shorts(placement: dict, tinfo: dict) -> None:
    """Wires of two nets on one layer must not touch or come closer than the minimum space."""
    shapes = list(route_boxes(placement))
    for inst in placement["instances"]:
        for pin in _pins_at(tinfo, inst):
            shapes.append((pin["layer"], pin["box"], pin["net"]))
    by_layer: dict[str, list] = {}
    for layer, box, net in shapes:
        by_layer.setdefault(layer, []).append((box, net))
    problems = []
    for layer, items in by_layer.items():
        items.sort(key=lambda it: it[0][0])
        for i, (a, na) in enumerate(items):
            for b, nb in items[i + 1:]:
                if b[0] >= a[2] + 210:
                    break
                if na == nb:
                    continue
                if b[0] < a[2] + 210 and a[0] < b[2] + 210 and b[1] < a[3] + 210 and a[1] < b[3] + 210:
                    problems.append(f"{layer}: {na} {a} and {nb} {b}")
    if problems:
        raise PlanError("the plan's wires would short or break spacing:\n  " + "\n  ".join(problems[:20]))
