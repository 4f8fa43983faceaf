"""LU.b substrate tie distance"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layout_input import RuleInputError, read_gds, resolve  # noqa: E402

LIMIT_UM = 20.0
RESOLUTION_UM = 0.005
DISK_VERTICES = 256
LAYERS = ["Activ", "pSD", "NWell", "nSD.block", "PWell.block", "DigiSub"]


@dataclass
class Finding:
    cell: str
    nplus_count: int
    tie_count: int
    distance_um: float | None = None
    x_um: float | None = None
    y_um: float | None = None
    places: int = 0
    holds: bool = True


def drawn(layout: kdb.Layout, cell: kdb.Cell, layer: tuple[int, int]) -> kdb.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def substrate_areas(layout: kdb.Layout, cell: kdb.Cell, layers: dict) -> tuple[kdb.Region, kdb.Region]:
    """N+ Activ and p+ ties in the p substrate, derived as the kit's deck derives nact_fet and ptap."""
    activ = drawn(layout, cell, layers["Activ"])
    psd = drawn(layout, cell, layers["pSD"])
    nsd_block = drawn(layout, cell, layers["nSD.block"])
    digisub = drawn(layout, cell, layers["DigiSub"])

    # cut the 1 nm DigiSub outline from the substrate, as the deck does
    gap = max(1, round(0.001 / layout.dbu))
    not_pwell = drawn(layout, cell, layers["NWell"]) + drawn(layout, cell, layers["PWell.block"])
    not_pwell += digisub - digisub.sized(-gap)

    nplus = (activ - (psd + nsd_block)) - not_pwell
    ties = (activ & psd) - not_pwell
    return nplus, ties


def disk(radius: int) -> kdb.Polygon:
    # Vertices lie on the circle, so the grown ties never reach past the radius.
    points = []
    for i in range(DISK_VERTICES):
        angle = 2 * math.pi * i / DISK_VERTICES
        points.append(kdb.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return kdb.Polygon(points)


def uncovered(nplus: kdb.Region, ties: kdb.Region, radius: int) -> kdb.Region:
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disk(radius))


def measure(path: str | Path) -> Finding:
    layers = resolve(LAYERS)
    layout, cell = read_gds(path)
    dbu = layout.dbu

    # refuse a layout without Activ, as an empty cell or a wrong layer map would otherwise hold
    if drawn(layout, cell, layers["Activ"]).is_empty():
        number, datatype = layers["Activ"]
        raise RuleInputError(f"{path}: no Activ ({number}/{datatype}) in {cell.name}, so no N+ area or tie to check")

    nplus, ties = substrate_areas(layout, cell, layers)
    finding = Finding(cell.name, nplus.count(), ties.count())
    if nplus.is_empty():
        return finding
    if ties.is_empty():
        finding.holds = False
        return finding

    # decide at the limit itself, then bisect on the tie sizing
    limit = round(LIMIT_UM / dbu)
    step = max(1, round(RESOLUTION_UM / dbu))
    finding.holds = uncovered(nplus, ties, limit).is_empty()
    if finding.holds:
        low, high = 0, limit
    else:
        box = (nplus + ties).bbox()
        low, high = limit, max(limit, math.ceil(math.hypot(box.width(), box.height())))
        while not uncovered(nplus, ties, high).is_empty():
            high *= 2
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    # the farthest points are what stays uncovered just short of the figure
    pieces = sorted((p.bbox().center() for p in uncovered(nplus, ties, low).merged().each()),
                    key=lambda c: (c.x, c.y))
    finding.distance_um = high * dbu
    finding.x_um = pieces[0].x * dbu
    finding.y_um = pieces[0].y * dbu
    finding.places = len(pieces)
    return finding


def report(finding: Finding) -> str:
    verdict = "holds" if finding.holds else "fails"
    head = f"{finding.cell}: LU.b N+ Activ to substrate tie"
    if finding.nplus_count == 0:
        return f"{head}, no N+ Activ outside NWell: {verdict}"
    if finding.tie_count == 0:
        return f"{head}, {finding.nplus_count} N+ Activ areas and no substrate tie: {verdict}"
    others = finding.places - 1
    places = f" and {others} more place{'s' if others > 1 else ''}" if others else ""
    return (f"{head}, largest distance {finding.distance_um:.3f} um at ({finding.x_um:.3f}, {finding.y_um:.3f}) um"
            f"{places}, limit {LIMIT_UM:g} um: {verdict}")


def main(argv: list[str]) -> int:
    if not argv:
        print("usage: latchup.py GDS...", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        print(f"reading {path}", flush=True)
        try:
            finding = measure(path)
        except RuleInputError as error:
            print(f"latchup: {error}", file=sys.stderr)
            status = max(status, 2)
            continue
        print(report(finding), flush=True)
        if not finding.holds:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
