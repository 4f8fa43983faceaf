"""LU.b substrate tie distance"""

import re

import pytest

from rule_cases import run_rule, write_garbled, write_gds, write_map_without

import latchup  # noqa: E402

TIE = (-5.0, 0.0, 0.0, 10.0)


def tie_and_nplus(path, *nplus, tie=TIE):
    return write_gds(path, {"Activ": [tie, *nplus], "pSD": [tie]})


def printed_distance(text):
    return float(re.search(r"largest distance ([\d.]+) um at \(([-\d.]+), ([-\d.]+)\)", text).group(1))


def test_tie_at_19_9_um_holds(tmp_path):
    path = tie_and_nplus(tmp_path / "near.gds", (18.9, 2.0, 19.9, 8.0))
    result = run_rule("latchup.py", path)
    assert result.returncode == 0
    assert abs(printed_distance(result.stdout) - 19.9) <= 0.010
    assert "holds" in result.stdout


def test_tie_at_20_1_um_fails(tmp_path):
    path = tie_and_nplus(tmp_path / "far.gds", (19.1, 2.0, 20.1, 8.0))
    result = run_rule("latchup.py", path)
    assert result.returncode == 1
    assert abs(printed_distance(result.stdout) - 20.1) <= 0.010
    assert "fails" in result.stdout


def test_farthest_corner_is_euclidean(tmp_path):
    # The N+ corner at (11, 21) is 11 um right of and 11 um above the tie's corner at (0, 10).
    path = tie_and_nplus(tmp_path / "corner.gds", (10.0, 20.0, 11.0, 21.0))
    finding = latchup.measure(path)
    assert finding.holds
    assert finding.distance_um == pytest.approx(11 * 2 ** 0.5, abs=0.010)
    assert (finding.x_um, finding.y_um) == pytest.approx((11.0, 21.0), abs=0.010)


@pytest.mark.parametrize("left, right", [(23.0, 21.0), (21.0, 23.0)])
def test_the_worst_of_two_is_reported_in_either_order(tmp_path, left, right):
    tie = (-1.0, 0.0, 1.0, 10.0)
    path = tie_and_nplus(tmp_path / "two.gds", (-left, 4.0, -left + 1.0, 6.0), (right - 1.0, 4.0, right, 6.0), tie=tie)
    finding = latchup.measure(path)
    assert not finding.holds
    assert finding.distance_um == pytest.approx(22.0, abs=0.010)
    assert finding.x_um == pytest.approx(-23.0 if left > right else 23.0, abs=0.010)


def test_nplus_inside_nwell_and_ties_inside_nwell_do_not_count(tmp_path):
    well = (30.0, 0.0, 60.0, 10.0)
    path = write_gds(tmp_path / "well.gds", {"Activ": [TIE, (40.0, 2.0, 41.0, 8.0), (50.0, 2.0, 52.0, 8.0)],
                                             "pSD": [TIE, (50.0, 2.0, 52.0, 8.0)], "NWell": [well]})
    finding = latchup.measure(path)
    assert finding.nplus_count == 0 and finding.holds

    path = write_gds(tmp_path / "well_tie.gds", {"Activ": [(20.0, 2.0, 21.0, 8.0), (22.0, 2.0, 24.0, 8.0)],
                                                 "pSD": [(22.0, 2.0, 24.0, 8.0)], "NWell": [(21.5, 0.0, 30.0, 10.0)]})
    finding = latchup.measure(path)
    assert finding.tie_count == 0 and not finding.holds


def test_nplus_without_any_tie_fails(tmp_path):
    path = write_gds(tmp_path / "untied.gds", {"Activ": [(0.0, 0.0, 1.0, 1.0)]})
    result = run_rule("latchup.py", path)
    assert result.returncode == 1
    assert "no substrate tie: fails" in result.stdout


def test_an_empty_layout_fails(tmp_path):
    path = write_gds(tmp_path / "empty.gds", {})
    result = run_rule("latchup.py", path)
    assert result.returncode == 2
    assert "holds" not in result.stdout
    assert f"{path}: no Activ (1/0) in empty" in result.stderr


def test_a_layout_with_metal1_alone_fails(tmp_path):
    # Metal1 stands for shapes that a wrong layer map put on a layer the rule does not read.
    path = write_gds(tmp_path / "metal.gds", {"Metal1": [TIE, (18.9, 2.0, 19.9, 8.0)]})
    result = run_rule("latchup.py", path)
    assert result.returncode == 2
    assert "holds" not in result.stdout
    assert f"{path}: no Activ (1/0) in metal" in result.stderr


def test_missing_gds_fails(tmp_path):
    result = run_rule("latchup.py", tmp_path / "lp1m.gds")
    assert result.returncode == 2
    assert "no such GDS" in result.stderr


def test_garbled_gds_fails(tmp_path):
    result = run_rule("latchup.py", write_garbled(tmp_path / "garbled.gds"))
    assert result.returncode == 2
    assert "not a readable GDS" in result.stderr


def test_unresolved_layer_map_fails(tmp_path):
    path = tie_and_nplus(tmp_path / "near.gds", (18.9, 2.0, 19.9, 8.0))
    result = run_rule("latchup.py", path, pdk_root=write_map_without(tmp_path, "pSD.drawing"))
    assert result.returncode == 2
    assert "pSD.drawing is not in the layer map" in result.stderr


def test_a_bad_input_fails_the_run_after_a_good_one(tmp_path):
    path = tie_and_nplus(tmp_path / "near.gds", (18.9, 2.0, 19.9, 8.0))
    result = run_rule("latchup.py", path, tmp_path / "none.gds")
    assert result.returncode == 2
    assert "holds" in result.stdout and "no such GDS" in result.stderr


def test_a_distant_nplus_area_is_measured_past_the_limit(tmp_path):
    path = tie_and_nplus(tmp_path / "distant.gds", (299.0, 2.0, 300.0, 8.0))
    finding = latchup.measure(path)
    assert not finding.holds
    assert finding.distance_um == pytest.approx(300.0, abs=0.010)


def test_an_off_axis_figure_stays_within_its_stated_bound(tmp_path):
    # The far corner (201, 151) is 250 um from the tie's corner (1, 1), at 36.87 degrees.
    path = write_gds(tmp_path / "skew.gds", {"Activ": [(0.0, 0.0, 1.0, 1.0), (200.0, 150.0, 201.0, 151.0)],
                                             "pSD": [(0.0, 0.0, 1.0, 1.0)]})
    finding = latchup.measure(path)
    assert 250.0 - 0.001 <= finding.distance_um <= 250.0 + latchup.RESOLUTION_UM + 0.00008 * 250.0
