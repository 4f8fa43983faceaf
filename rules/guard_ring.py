"""Guard rings of MOS devices"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))

from layout_input import RuleInputError, read_gds, resolve  # noqa: E402

LIMIT_NM = 10000
SUPPLY = {"ptap": "VSS", "ntap": "VDD"}
RING_OF = {"nmos": "ptap", "pmos": "ntap"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
BASE = ["Activ", "pSD", "NWell", "GatPoly"]


@dataclass
class Device:
    kind: str
    active: kdb.Polygon          # top coordinates
    holder: tuple                # occurrence key of the cell that holds the device's instance
    cell: str
    to_cell: kdb.ICplxTrans      # top to the holding cell's coordinates

    def where(self) -> str:
        c = self.to_cell * self.active.bbox().center()
        return f"({c.x / 1000:.3f}, {c.y / 1000:.3f}) um"


@dataclass
class Occurrence:
    cell: str
    trans: kdb.ICplxTrans        # the cell's coordinates to top
    activ: kdb.Region = field(default_factory=kdb.Region)


@dataclass
class Result:
    cell: str
    device: Device
    ring: str
    distance_nm: float


class Check:
    def __init__(self, path: str):
        self.path = Path(path)
        self.layout, self.top = read_gds(self.path)
        self.layers = resolve(BASE + METALS + CUTS + [f"{m}.pin" for m in METALS] + [f"{m}.text" for m in METALS])
        self.violations: list[tuple[float, str]] = []
        self.results: list[Result] = []

    def index(self, name: str) -> int:
        return self.layout.layer(*self.layers[name])

    def flat(self, name: str) -> kdb.Region:
        return kdb.Region(self.top.begin_shapes_rec(self.index(name)))

    def fail(self, text: str, size: float = 0.0):
        self.violations.append((size, text))

    # collect the Activ of every cell occurrence
    def occurrences(self) -> dict[tuple, Occurrence]:
        found = {(): Occurrence(self.top.name, kdb.ICplxTrans())}
        it = self.top.begin_shapes_rec(self.index("Activ"))
        while not it.at_end():
            path = tuple(it.path())
            key = occurrence_key(path)
            if key not in found:
                found[key] = Occurrence(self.layout.cell(it.cell_index()).name, it.trans())
            shape = it.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                found[key].activ.insert(shape.polygon.transformed(it.trans()))
            it.next()
        return found

    def run(self) -> int:
        activ, psd, nwell, poly = (self.flat(n) for n in BASE)
        gate = (activ & poly).merged()
        taps = {"ptap": activ & psd - nwell, "ntap": activ & nwell - psd}
        self.metal1 = self.flat("Metal1")
        occurrences = self.occurrences()

        # find the MOS devices and the cell that holds each one's instance
        devices = []
        for polygon in activ.merged().interacting(gate).each():
            region = kdb.Region(polygon)
            own = gate & region
            if (own - nwell).is_empty():
                kind = "pmos"
            elif (own & nwell).is_empty():
                kind = "nmos"
            else:
                self.fail(f"guard ring: device at {fmt(polygon.bbox().center())} of {self.top.name} has its gate "
                          "partly in NWell")
                continue
            owners = [k for k, o in occurrences.items() if not (o.activ & own).is_empty()]
            if len(owners) != 1:
                self.fail(f"guard ring: device at {fmt(polygon.bbox().center())} of {self.top.name} is drawn "
                          f"across {len(owners)} cells")
                continue
            holder = owners[0][:-1] if owners[0] else ()
            occurrence = occurrences.setdefault(holder, Occurrence(self.holding_cell(owners[0]),
                                                                   self.holding_trans(owners[0])))
            devices.append(Device(kind, polygon, holder, occurrence.cell, occurrence.trans.inverted()))
        if not devices and not self.violations:
            raise RuleInputError(f"{self.path}: no MOS device (GatPoly over Activ) in {self.top.name}")
        print(f"guard_ring: {self.path.name}: {len(devices)} MOS devices "
              f"({sum(d.kind == 'nmos' for d in devices)} NMOS, {sum(d.kind == 'pmos' for d in devices)} PMOS)")

        nets = Nets(self)
        for device in devices:
            self.check_device(device, devices, occurrences[device.holder], taps, nets, poly)
        return self.report()

    def holding_cell(self, key: tuple) -> str:
        return key[-1][1] if key else self.top.name

    def holding_trans(self, key: tuple) -> kdb.ICplxTrans:
        trans = kdb.ICplxTrans()
        for element in key[:-1]:
            trans = trans * element[2]
        return trans

    def check_device(self, device, devices, occurrence, taps, nets, poly):
        want = RING_OF[device.kind]
        name = f"{device.kind.upper()} at {device.where()} of cell {device.cell}"
        own = occurrence.activ.merged().not_interacting(poly)
        enclosing = []
        for polygon in (own & taps[want]).merged().each():
            for hole in holes(polygon):
                if (kdb.Region(device.active) - kdb.Region(hole)).is_empty():
                    enclosing.append((distance_nm(device.active, hole), polygon, hole))
        if not enclosing:
            other = "ntap" if want == "ptap" else "ptap"
            hint = ""
            if any((kdb.Region(device.active) - kdb.Region(h)).is_empty()
                   for p in (own & taps[other]).merged().each() for h in holes(p)):
                hint = f"; an {other} ring of the wrong kind encloses it"
            elif not (own & taps[want]).is_empty():
                hint = f"; the {want} drawn in {device.cell} is open"
            self.fail(f"guard ring: {name} has no closed {want} ring in its own cell{hint}")
            return
        distance, ring, hole = min(enclosing, key=lambda e: e[0])

        # devices of other cells inside the ring
        inside = kdb.Region(hole)
        for other in devices:
            if other.holder != device.holder and not (kdb.Region(other.active) & inside).is_empty():
                self.fail(f"guard ring: the {want} ring of {name} also encloses the {other.kind.upper()} at "
                          f"{other.where()} of cell {other.cell}")

        # tie to the supply: Metal1 over the whole ring, on the supply's net
        supply = SUPPLY[want]
        bare = kdb.Region(ring) - self.metal1
        if not bare.is_empty():
            self.fail(f"guard ring: the {want} ring of {name} is not covered by Metal1 "
                      f"({bare.area() / 1e6:.3f} um2 bare, at {fmt(bare.bbox().center())})")
        names = nets.names(ring)
        if names != {supply}:
            on = ", ".join(sorted(names)) or "no named net"
            alone = " alone" if supply in names else ""
            self.fail(f"guard ring: the {want} ring of {name} is not tied by metal to {supply}{alone} (it is on {on})")

        if distance > LIMIT_NM:
            self.fail(f"guard ring: {name} is {distance / 1000:.3f} um from its {want} ring, more than "
                      f"{LIMIT_NM / 1000:g} um", distance)
        self.results.append(Result(device.cell, device, f"{want} on {supply}", distance))

    def report(self) -> int:
        cells: dict[str, Result] = {}
        for r in self.results:
            if r.cell not in cells or r.distance_nm > cells[r.cell].distance_nm:
                cells[r.cell] = r
        for cell in sorted(cells):
            r = cells[cell]
            count = sum(x.cell == cell for x in self.results)
            print(f"guard_ring: {self.path.name} cell {cell}: largest device-to-ring distance "
                  f"{r.distance_nm / 1000:.3f} um, {r.device.kind.upper()} at {r.device.where()} "
                  f"({r.ring}, {count} occurrence{'s' if count > 1 else ''})")
        if self.results:
            worst = max(self.results, key=lambda x: x.distance_nm)
            print(f"guard_ring: {self.path.name} largest device-to-ring distance {worst.distance_nm / 1000:.3f} um "
                  f"in cell {worst.cell}, {worst.device.kind.upper()} at {worst.device.where()}")
        if not self.violations:
            print(f"guard_ring: {self.path.name} passes ({len(cells)} cells, limit {LIMIT_NM / 1000:g} um)")
            return 0
        for _, text in self.violations:
            print(text)
        sized = [v for v in self.violations if v[0] > 0]
        if sized:
            size, text = max(sized, key=lambda v: v[0])
            print(f"guard ring: {self.path.name} worst distance violation {size / 1000:.3f} um: "
                  f"{text.removeprefix('guard ring: ')}")
        count = len(self.violations)
        print(f"guard ring: {self.path.name} fails with {count} violation{'s' if count > 1 else ''}")
        return 1


class Nets:
    """Flat connectivity of the taps, cuts and metals by LayoutToNetlist, named by the metals' labels."""

    def __init__(self, check: Check):
        # flatten a second copy, so that every net and label is in the one top circuit
        layout, top = read_gds(check.path)
        top.flatten(-1, True)
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

        def make(name):
            return self.l2n.make_layer(layout.layer(*check.layers[name]), name)

        activ, poly = make("Activ"), make("GatPoly")
        self.tap = activ.not_interacting(poly)
        self.l2n.register(self.tap, "tap")
        conductors = [self.tap]
        for metal in METALS:
            drawn = make(metal) + make(f"{metal}.pin")
            self.l2n.register(drawn, f"{metal}_all")
            conductors.append(drawn)
            text = self.l2n.make_text_layer(layout.layer(*check.layers[f"{metal}.text"]), f"{metal}_text")
            self.l2n.connect(drawn, text)
        cuts = [make(c) for c in CUTS]
        for layer in conductors + cuts:
            self.l2n.connect(layer)
        for k, cut in enumerate(cuts):
            self.l2n.connect(conductors[k], cut)
            self.l2n.connect(cut, conductors[k + 1])
        self.l2n.extract_netlist()

    def names(self, ring: kdb.Polygon) -> set[str]:
        point = inside_point(ring)
        net = self.l2n.probe_net(self.tap, point)
        if net is None:
            return set()
        return {n for n in (net.name or "").split(",") if n}


def occurrence_key(path) -> tuple:
    return tuple((e.inst().cell.name, e.inst().parent_cell.name, e.specific_cplx_trans()) for e in path)


def holes(polygon: kdb.Polygon) -> list[kdb.Polygon]:
    return [kdb.Polygon(list(polygon.each_point_hole(h))) for h in range(polygon.holes())]


def inside_point(polygon: kdb.Polygon) -> kdb.Point:
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return kdb.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def segment_distance(a: kdb.Edge, b: kdb.Edge) -> float:
    if a.intersects(b):
        return 0.0
    return min(point_distance(a.p1, b), point_distance(a.p2, b), point_distance(b.p1, a), point_distance(b.p2, a))


def point_distance(p: kdb.Point, e: kdb.Edge) -> float:
    dx, dy = e.p2.x - e.p1.x, e.p2.y - e.p1.y
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((p.x - e.p1.x) * dx + (p.y - e.p1.y) * dy) / length))
    return math.hypot(p.x - e.p1.x - t * dx, p.y - e.p1.y - t * dy)


def distance_nm(active: kdb.Polygon, hole: kdb.Polygon) -> float:
    """Largest over the ring's inner edges of each edge's distance to the device's active area."""
    device_edges = list(active.each_edge())
    return max(min(segment_distance(edge, d) for d in device_edges) for edge in hole.each_edge())


def fmt(point: kdb.Point) -> str:
    return f"({point.x / 1000:.3f}, {point.y / 1000:.3f}) um"


def main(argv: list[str]) -> int:
    if not argv:
        print("usage: guard_ring.py GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        print(f"guard_ring: checking {path}")
        try:
            status = max(status, Check(path).run())
        except RuleInputError as error:
            print(f"guard_ring: cannot check {path}: {error}")
            status = 2
        except Exception as error:  # noqa: BLE001 - a crash of the check is a failure, never a pass
            print(f"guard_ring: cannot check {path}: {type(error).__name__}: {error}")
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
