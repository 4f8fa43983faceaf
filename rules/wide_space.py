"""Space beside a wide metal line"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layout_input import RuleInputError, read_gds, resolve  # noqa: E402

SEARCH_FACTOR = 5


@dataclass(frozen=True)
class SpaceClass:
    layer: str
    width_um: float
    run_um: float
    limit_um: float
    exclude: str | None = None


CLASSES = [SpaceClass("Metal1", 0.3, 1.0, 0.22), SpaceClass("Metal1", 10.0, 10.0, 0.6)]
for n in range(2, 6):
    CLASSES += [SpaceClass(f"Metal{n}", 0.39, 1.0, 0.24), SpaceClass(f"Metal{n}", 10.0, 10.0, 0.6)]
CLASSES.append(SpaceClass("TopMetal2", 5.0, 50.0, 5.0, exclude="IND"))


@dataclass
class Finding:
    cell: str
    space_class: SpaceClass
    wide_count: int = 0
    space_um: float | None = None
    x_um: float | None = None
    y_um: float | None = None
    under_limit: int = 0

    @property
    def holds(self) -> bool:
        return self.under_limit == 0


def drawn(layout: kdb.Layout, cell: kdb.Cell, layer: tuple[int, int]) -> kdb.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def wide_part(metal: kdb.Region, width_um: float, dbu: float) -> kdb.Region:
    # A part of exactly the threshold width shrinks to nothing, so only wider parts survive.
    half = round(width_um / 2 / dbu)
    return metal.sized(-half).sized(half)


def smallest_space(metal: kdb.Region, wide: kdb.Region, space_class: SpaceClass, dbu: float) -> kdb.EdgePairs:
    search = round(SEARCH_FACTOR * space_class.limit_um / dbu)
    run = round(space_class.run_um / dbu) + 1

    # check unshielded, because the wide part lies inside the metal and would shield itself
    return metal.separation_check(wide, search, False, kdb.Region.Projection, None, run, None, False)


def measure_class(layout: kdb.Layout, cell: kdb.Cell, layers: dict, space_class: SpaceClass) -> Finding:
    dbu = layout.dbu
    metal = drawn(layout, cell, layers[space_class.layer])
    candidates = metal
    if space_class.exclude:
        candidates = metal - drawn(layout, cell, layers[space_class.exclude])
    wide = wide_part(candidates, space_class.width_um, dbu)
    finding = Finding(cell.name, space_class, wide.count())
    if wide.is_empty():
        return finding

    found = smallest_space(metal, wide, space_class, dbu)
    pairs = sorted(((pair.distance(), pair.bbox().center()) for pair in found.each()),
                   key=lambda pair: (pair[0], pair[1].x, pair[1].y))
    if not pairs:
        return finding
    distance, where = pairs[0]
    finding.space_um = distance * dbu
    finding.x_um = where.x * dbu
    finding.y_um = where.y * dbu
    limit = round(space_class.limit_um / dbu)
    finding.under_limit = sum(1 for space, _ in pairs if space < limit)
    return finding


def measure(path: str | Path) -> list[Finding]:
    names = sorted({c.layer for c in CLASSES} | {c.exclude for c in CLASSES if c.exclude})
    layers = resolve(names)
    layout, cell = read_gds(path)

    # refuse a layout without metal, as an empty cell or a wrong layer map would otherwise hold
    metals = sorted({c.layer for c in CLASSES})
    if all(drawn(layout, cell, layers[metal]).is_empty() for metal in metals):
        listed = ", ".join(f"{metal} ({layers[metal][0]}/{layers[metal][1]})" for metal in metals)
        raise RuleInputError(f"{path}: no shape on any checked metal in {cell.name} ({listed})")

    return [measure_class(layout, cell, layers, space_class) for space_class in CLASSES]


def report(finding: Finding) -> str:
    c = finding.space_class
    head = f"{finding.cell}: {c.layer} wider than {c.width_um:g} um, run above {c.run_um:g} um, limit {c.limit_um:g} um"
    if finding.wide_count == 0:
        outside = f" outside {c.exclude}" if c.exclude else ""
        return f"{head}: no {c.layer} line that wide{outside}"
    if finding.space_um is None:
        search = SEARCH_FACTOR * c.limit_um
        return f"{head}: {finding.wide_count} wide parts, no space under {search:g} um over such a run"
    verdict = "holds" if finding.holds else f"fails ({finding.under_limit} edge pairs under the limit)"
    return f"{head}: smallest space {finding.space_um:.3f} um at ({finding.x_um:.3f}, {finding.y_um:.3f}) um: {verdict}"


def main(argv: list[str]) -> int:
    if not argv:
        print("usage: wide_space.py GDS...", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        print(f"reading {path}", flush=True)
        try:
            findings = measure(path)
        except RuleInputError as error:
            print(f"wide_space: {error}", file=sys.stderr)
            status = max(status, 2)
            continue
        for finding in findings:
            print(report(finding), flush=True)
            if not finding.holds:
                status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
