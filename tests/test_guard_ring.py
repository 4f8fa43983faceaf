"""Guard-ring rule: the built cells, the deleted ring, and small drawn cases with known distances"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
RULE = ROOT / "rules" / "guard_ring.py"
BUILT = {name: ROOT / "build" / "gds" / f"{name}.gds" for name in ("lp1m", "lp1m_ota1", "lp1m_ota2")}
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
         "pSD": (14, 0), "NWell": (31, 0)}
BAND = 1000
FIGURE = re.compile(r"cell (\S+): largest device-to-ring distance ([\d.]+) um")
COUNT = re.compile(r"guard_ring: (\S+): (\d+) MOS devices \((\d+) NMOS, (\d+) PMOS\)")
OCCURRENCES = re.compile(r"cell (\S+): largest device-to-ring distance .*, (\d+) occurrences?\)$", re.M)


def run_rule(*paths: Path, env: dict | None = None) -> subprocess.CompletedProcess:
    print(f"running guard_ring.py on {', '.join(p.name for p in paths)}")
    return subprocess.run([sys.executable, str(RULE), *map(str, paths)], capture_output=True, text=True,
                          cwd=ROOT, timeout=120, env=env)


def figures(stdout: str) -> dict[str, float]:
    return {cell: float(value) for cell, value in FIGURE.findall(stdout)}


# ---------------------------------------------------------------- drawn cases

class Case:
    """A top cell holding row cells; each row has one device cell and, if asked, its own ring."""

    def __init__(self, top: str = "case"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.layout.layer(*LAYER[layer])).insert(kdb.Box(x0, y0, x1, y1))

    def label(self, cell, text, x, y):
        cell.shapes(self.layout.layer(*LAYER["Metal1.text"])).insert(kdb.Text(text, kdb.Trans(x, y)))

    def row(self, name, kind="nmos", at=(0, 0), gaps=(1000, 1000, 1000, 1000), ring="own", net=None,
            gap_in_ring=False, bare_band=False):
        """A device 2 x 1 um with a ring whose inner edge is gaps (left, bottom, right, top) nm from it.
        ring: own (the row's kind), wrong (the other kind) or none."""
        device = self.layout.create_cell(f"{name}_mos")
        self.box(device, "Activ", 0, 0, 2000, 1000)
        self.box(device, "GatPoly", 900, -300, 1100, 1300)
        row = self.layout.create_cell(name)
        row.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans()))
        left, bottom, right, top = gaps
        inner = (-left, -bottom, 2000 + right, 1000 + top)
        outer = (inner[0] - BAND, inner[1] - BAND, inner[2] + BAND, inner[3] + BAND)
        tap = kind if ring == "own" else ("pmos" if kind == "nmos" else "nmos")
        if kind == "pmos":
            self.box(row, "NWell", -300, -300, 2300, 1300)
        if ring != "none":
            bands = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
                     (outer[0], inner[1], inner[0], inner[3])]
            right_band = (inner[2], inner[1], outer[2], inner[3])
            if gap_in_ring:
                mid = (inner[1] + inner[3]) // 2
                bands += [(right_band[0], right_band[1], right_band[2], mid - 300),
                          (right_band[0], mid + 300, right_band[2], right_band[3])]
            else:
                bands.append(right_band)
            for k, band in enumerate(bands):
                self.box(row, "Activ", *band)
                if not (bare_band and k == 0):
                    self.box(row, "Metal1", *band)
                if tap == "nmos":
                    self.box(row, "pSD", band[0] - 100, band[1] - 100, band[2] + 100, band[3] + 100)
                x, y = (band[0] + band[2]) // 2, (band[1] + band[3]) // 2
                self.box(row, "Cont", x - 80, y - 80, x + 80, y + 80)
            if tap == "pmos" and kind == "pmos":
                self.box(row, "NWell", outer[0] - 400, outer[1] - 400, outer[2] + 400, outer[3] + 400)
            elif tap == "pmos":
                for band in bands:
                    self.box(row, "NWell", band[0] - 400, band[1] - 400, band[2] + 400, band[3] + 400)
            supply = net or ("VSS" if tap == "nmos" else "VDD")
            self.label(row, supply, outer[0] + BAND // 2, (inner[1] + inner[3]) // 2)
        self.top.insert(kdb.CellInstArray(row.cell_index(), kdb.Trans(*at)))
        return row

    def write(self, folder: Path) -> Path:
        path = folder / f"{self.top.name}.gds"
        self.layout.write(str(path))
        return path


def test_a_clean_nmos_and_pmos_pass(tmp_path):
    case = Case()
    case.row("row_n", gaps=(1000, 1500, 2500, 1200))
    case.row("row_p", kind="pmos", at=(0, 20000), gaps=(3000, 1000, 1000, 1000))
    result = run_rule(case.write(tmp_path))
    print(result.stdout)
    assert result.returncode == 0, result.stdout
    assert "guard ring" not in result.stdout
    assert figures(result.stdout) == {"row_n": 2.5, "row_p": 3.0}


def test_a_device_just_inside_the_limit_passes(tmp_path):
    case = Case()
    case.row("row_n", gaps=(1000, 1000, 9900, 1000))
    result = run_rule(case.write(tmp_path))
    print(result.stdout)
    assert result.returncode == 0, result.stdout
    assert abs(figures(result.stdout)["row_n"] - 9.9) <= 0.010


def test_a_device_just_past_the_limit_fails(tmp_path):
    case = Case()
    case.row("row_n", gaps=(1000, 1000, 1000, 10100))
    result = run_rule(case.write(tmp_path))
    print(result.stdout)
    assert result.returncode == 1
    assert "guard ring: NMOS at (1.000, 0.500) um of cell row_n is 10.100 um from its ptap ring" in result.stdout


def test_a_ring_with_a_gap_fails(tmp_path):
    case = Case()
    case.row("row_n", gap_in_ring=True)
    result = run_rule(case.write(tmp_path))
    print(result.stdout)
    assert result.returncode == 1
    assert "has no closed ptap ring in its own cell; the ptap drawn in row_n is open" in result.stdout


def test_a_ring_of_the_wrong_kind_fails(tmp_path):
    case = Case()
    case.row("row_n", ring="wrong")
    result = run_rule(case.write(tmp_path))
    print(result.stdout)
    assert result.returncode == 1
    assert "no closed ptap ring in its own cell; an ntap ring of the wrong kind encloses it" in result.stdout


def test_a_ring_that_encloses_a_device_of_another_cell_fails(tmp_path):
    case = Case()
    case.row("row_a", gaps=(1000, 1000, 9000, 1000))
    case.row("row_b", at=(5000, 0), ring="none")
    result = run_rule(case.write(tmp_path))
    print(result.stdout)
    assert result.returncode == 1
    assert ("guard ring: the ptap ring of NMOS at (1.000, 0.500) um of cell row_a also encloses the NMOS at "
            "(1.000, 0.500) um of cell row_b") in result.stdout


def test_a_ring_not_tied_to_its_supply_fails(tmp_path):
    case = Case()
    case.row("row_n", net="NET1")
    case.row("row_p", kind="pmos", at=(0, 20000), net="VSS")
    result = run_rule(case.write(tmp_path))
    print(result.stdout)
    assert result.returncode == 1
    assert "the ptap ring of NMOS at (1.000, 0.500) um of cell row_n is not tied by metal to VSS (it is on NET1)" \
        in result.stdout
    assert "the ntap ring of PMOS at (1.000, 0.500) um of cell row_p is not tied by metal to VDD (it is on VSS)" \
        in result.stdout


def test_a_ring_on_its_supply_shorted_to_another_net_fails(tmp_path):
    case = Case()
    row = case.row("row_n")
    case.label(row, "NET1", -1500, 2000)
    result = run_rule(case.write(tmp_path))
    print(result.stdout)
    assert result.returncode == 1
    assert "row_n is not tied by metal to VSS alone (it is on NET1, VSS)" in result.stdout


@pytest.mark.parametrize("first, second", [(10500, 12000), (12000, 10500)])
def test_the_worst_of_two_distance_violations_is_reported(tmp_path, first, second):
    case = Case()
    case.row("row_a", gaps=(1000, 1000, first, 1000))
    case.row("row_b", at=(0, 20000), gaps=(1000, 1000, second, 1000))
    result = run_rule(case.write(tmp_path))
    print(result.stdout)
    assert result.returncode == 1
    worst = "row_a" if first > second else "row_b"
    assert (f"guard ring: case.gds worst distance violation 12.000 um: NMOS at (1.000, 0.500) um of "
            f"cell {worst} is 12.000 um") in result.stdout
    assert f"largest device-to-ring distance 12.000 um in cell {worst}" in result.stdout


def test_a_gate_partly_in_nwell_fails(tmp_path):
    case = Case()
    row = case.row("row_n")
    case.box(row, "NWell", 1000, -500, 3000, 1500)
    result = run_rule(case.write(tmp_path))
    print(result.stdout)
    assert result.returncode == 1
    assert "guard ring: device at (1.000, 0.500) um of case has its gate partly in NWell" in result.stdout


def test_a_device_drawn_across_two_cells_fails(tmp_path):
    case = Case()
    row = case.row("row_n")
    case.box(row, "Activ", 1000, 0, 2500, 1000)
    result = run_rule(case.write(tmp_path))
    print(result.stdout)
    assert result.returncode == 1
    assert "guard ring: device at (1.250, 0.500) um of case is drawn across 2 cells" in result.stdout


def test_a_ring_without_metal1_on_one_band_fails(tmp_path):
    case = Case()
    case.row("row_n", bare_band=True)
    result = run_rule(case.write(tmp_path))
    print(result.stdout)
    assert result.returncode == 1
    assert "the ptap ring of NMOS at (1.000, 0.500) um of cell row_n is not covered by Metal1 (6.000 um2 bare" \
        in result.stdout
    assert "fails with 1 violation\n" in result.stdout


# ---------------------------------------------------------------- inputs it can't read

def test_a_missing_gds_fails(tmp_path):
    result = run_rule(tmp_path / "lp1m.gds")
    assert result.returncode == 2
    assert "cannot check" in result.stdout and "no such GDS" in result.stdout


def test_a_garbled_gds_fails(tmp_path):
    path = tmp_path / "lp1m.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    result = run_rule(path)
    assert result.returncode == 2
    assert "not a readable GDS" in result.stdout


def test_another_top_cell_fails(tmp_path):
    case = Case("other")
    case.row("row_n")
    path = case.write(tmp_path).rename(tmp_path / "lp1m.gds")
    result = run_rule(path)
    assert result.returncode == 2
    assert "expected ['lp1m']" in result.stdout


def test_a_layer_the_kit_map_lacks_fails(tmp_path):
    case = Case()
    case.row("row_n")
    tech = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    tech.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "rules" / "metal1_only.lyp", tech / "sg13g2.lyp")
    result = run_rule(case.write(tmp_path), env=dict(os.environ, PDK_ROOT=str(tmp_path / "pdk")))
    assert result.returncode == 2
    assert "Activ.drawing is not in the layer map" in result.stdout


def test_a_layout_without_devices_fails(tmp_path):
    case = Case()
    case.box(case.top, "Metal1", 0, 0, 1000, 1000)
    result = run_rule(case.write(tmp_path))
    assert result.returncode == 2
    assert "no MOS device" in result.stdout


# ---------------------------------------------------------------- the built cells

@pytest.fixture(scope="session")
def built_gds():
    print("make gds: the layouts of lp1m_ota1, lp1m_ota2 and lp1m")
    step = subprocess.run(["make", "--no-print-directory", "gds"], cwd=ROOT, capture_output=True, text=True,
                          timeout=1800)
    assert step.returncode == 0, step.stdout + step.stderr
    return BUILT


def test_the_built_cells_pass(built_gds):
    result = run_rule(built_gds["lp1m"], built_gds["lp1m_ota1"], built_gds["lp1m_ota2"])
    print(result.stdout)
    assert result.returncode == 0, result.stdout
    for name in ("lp1m", "lp1m_ota1", "lp1m_ota2"):
        assert f"guard_ring: {name}.gds passes" in result.stdout
    assert "guard ring" not in result.stdout

    # lp1m holds every device of its two OTA cells, and each device is checked once
    counts = {name: [int(n) for n in numbers] for name, *numbers in COUNT.findall(result.stdout)}
    print(f"MOS devices (all, NMOS, PMOS): {counts}")
    assert set(counts) == {"lp1m.gds", "lp1m_ota1.gds", "lp1m_ota2.gds"}
    assert counts["lp1m.gds"][0] > counts["lp1m_ota1.gds"][0] + counts["lp1m_ota2.gds"][0]


def checked(stdout: str) -> tuple[list[int], dict[str, int]]:
    """The device counts a run prints for one GDS, and the devices checked in each holding cell."""
    ((_, *count),) = COUNT.findall(stdout)
    return [int(n) for n in count], {cell: int(n) for cell, n in OCCURRENCES.findall(stdout)}


def test_an_ota_cell_of_another_name_is_checked_all_the_same(built_gds, tmp_path):
    """The rule keys on the layers alone: OTA1's cell and everything in it renamed, it counts and checks the
    same devices and still passes."""
    before = run_rule(built_gds["lp1m"])
    assert before.returncode == 0, before.stdout
    layout = kdb.Layout()
    layout.read(str(built_gds["lp1m"]))
    ota = layout.cell("lp1m_ota1")
    renamed = [ota] + [layout.cell(index) for index in ota.called_cells()]
    for cell in renamed:
        cell.name = "amp_" + cell.name.replace("lp1m_ota1", "first")
    print(f"renamed {len(renamed)} cells: {sorted(c.name for c in renamed)[:4]} ...")
    path = tmp_path / "lp1m.gds"
    layout.write(str(path))
    after = run_rule(path)
    print(after.stdout)
    assert after.returncode == 0, after.stdout
    (count, cells), (count_before, cells_before) = checked(after.stdout), checked(before.stdout)
    assert count == count_before and sum(cells.values()) == count[0] == sum(cells_before.values())
    assert not [cell for cell in cells if "lp1m_ota1" in cell]
    moved = {cell: n for cell, n in cells_before.items() if cell.startswith("lp1m_ota1_")}
    assert moved and {cell.replace("lp1m_ota1", "amp_first"): n for cell, n in moved.items()} == \
        {cell: n for cell, n in cells.items() if cell.startswith("amp_first_")}


def strip_ota_rings(layout: kdb.Layout) -> int:
    """Clear Activ and pSD from each row of OTA1's cell that draws pSD; return the rows stripped."""
    activ, psd = layout.layer(*LAYER["Activ"]), layout.layer(*LAYER["pSD"])
    stripped = 0
    for child in [layout.cell(i.cell_index) for i in layout.cell("lp1m_ota1").each_inst()]:
        if not child.shapes(psd).is_empty():
            child.shapes(activ).clear()
            child.shapes(psd).clear()
            stripped += 1
    return stripped


def test_lp1m_with_one_ota_ring_deleted_fails(built_gds, tmp_path):
    layout = kdb.Layout()
    layout.read(str(built_gds["lp1m"]))
    top = layout.top_cell()
    stripped = strip_ota_rings(layout)
    print(f"stripped {stripped} NMOS rows of lp1m_ota1")
    assert stripped == 4     # the re-sized OTA1 (3 for the one ota_fd sizing)

    # the block's outer ptap ring still holds every device
    outer = [p for p in kdb.Region(top.shapes(layout.layer(*LAYER["Activ"]))).merged().each() if p.holes()]
    assert len(outer) == 1
    gates = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYER["GatPoly"])))
    assert (gates - kdb.Region(kdb.Polygon(list(outer[0].each_point_hole(0))))).is_empty()

    path = tmp_path / "lp1m.gds"
    layout.write(str(path))
    result = run_rule(path)
    print(result.stdout)
    assert result.returncode == 1
    assert result.stdout.count("has no closed ptap ring in its own cell") == stripped
    assert f"guard ring: lp1m.gds fails with {stripped} violations" in result.stdout
