"""Space beside a wide metal line"""

import re

import pytest

from rule_cases import run_rule, write_garbled, write_gds, write_map_without

import wide_space  # noqa: E402


def two_lines(path, layer, width, space, run, other_width=None, cover=None):
    """Two parallel lines along x, the lower one `width` wide, the upper one `other_width` wide."""
    other_width = width if other_width is None else other_width
    shapes = {layer: [(0.0, 0.0, run, width), (0.0, width + space, run, width + space + other_width)]}
    if cover:
        shapes[cover] = [(-1.0, -1.0, run + 1.0, width + space + other_width + 1.0)]
    return write_gds(path, shapes)


def finding_of(findings, layer, width_um):
    return next(f for f in findings if f.space_class.layer == layer and f.space_class.width_um == width_um)


def printed_space(text, layer, width_um):
    line = next(line for line in text.splitlines() if f"{layer} wider than {width_um:g} um" in line)
    return float(re.search(r"smallest space ([\d.]+) um", line).group(1)), line


@pytest.mark.parametrize("space, code", [(0.219, 1), (0.221, 0)])
def test_metal1_just_under_and_over_0_22_um(tmp_path, space, code):
    path = two_lines(tmp_path / "m1.gds", "Metal1", 0.31, space, 1.01)
    result = run_rule("wide_space.py", path)
    assert result.returncode == code
    found, line = printed_space(result.stdout, "Metal1", 0.3)
    assert found == pytest.approx(space, abs=0.0005)
    assert line.endswith("holds") == (code == 0)


@pytest.mark.parametrize("space", [0.219, 0.221])
def test_metal1_over_a_0_99_um_run_is_not_in_the_class(tmp_path, space):
    path = two_lines(tmp_path / "short.gds", "Metal1", 0.31, space, 0.99)
    result = run_rule("wide_space.py", path)
    assert result.returncode == 0
    assert "Metal1 wider than 0.3 um, run above 1 um, limit 0.22 um: 2 wide parts, no space under" in result.stdout


def test_metal1_lines_of_0_3_um_are_not_wide(tmp_path):
    finding = finding_of(wide_space.measure(two_lines(tmp_path / "narrow.gds", "Metal1", 0.30, 0.19, 5.0)),
                         "Metal1", 0.3)
    assert finding.wide_count == 0 and finding.holds


def test_one_wide_line_is_enough(tmp_path):
    path = two_lines(tmp_path / "one.gds", "Metal1", 0.31, 0.219, 2.0, other_width=0.2)
    finding = finding_of(wide_space.measure(path), "Metal1", 0.3)
    assert finding.space_um == pytest.approx(0.219) and not finding.holds


def test_a_notch_between_wide_arms_counts(tmp_path):
    arms = [(0.0, 0.0, 0.4, 3.0), (0.6, 0.0, 1.0, 3.0), (0.0, 0.0, 1.0, 0.4)]
    finding = finding_of(wide_space.measure(write_gds(tmp_path / "notch.gds", {"Metal1": arms})), "Metal1", 0.3)
    assert finding.space_um == pytest.approx(0.2) and not finding.holds


@pytest.mark.parametrize("space, holds", [(0.239, False), (0.241, True)])
def test_metal2_just_under_and_over_0_24_um(tmp_path, space, holds):
    finding = finding_of(wide_space.measure(two_lines(tmp_path / "m2.gds", "Metal2", 0.40, space, 1.01)),
                         "Metal2", 0.39)
    assert finding.space_um == pytest.approx(space)
    assert finding.holds == holds


@pytest.mark.parametrize("layer", ["Metal1", "Metal4"])
@pytest.mark.parametrize("space, code", [(0.59, 1), (0.61, 0)])
def test_10_um_class_just_under_and_over_0_6_um(tmp_path, layer, space, code):
    path = two_lines(tmp_path / "big.gds", layer, 10.01, space, 10.01)
    result = run_rule("wide_space.py", path)
    assert result.returncode == code
    found, line = printed_space(result.stdout, layer, 10)
    assert found == pytest.approx(space, abs=0.0005)
    assert line.endswith("holds") == (code == 0)
    assert printed_space(result.stdout, layer, 0.3 if layer == "Metal1" else 0.39)[1].endswith("holds")


@pytest.mark.parametrize("space, code", [(4.99, 1), (5.01, 0)])
def test_topmetal2_just_under_and_over_5_um(tmp_path, space, code):
    result = run_rule("wide_space.py", two_lines(tmp_path / "tm2.gds", "TopMetal2", 5.01, space, 50.01))
    assert result.returncode == code
    found, line = printed_space(result.stdout, "TopMetal2", 5)
    assert found == pytest.approx(space, abs=0.0005)


def test_topmetal2_inside_ind_is_not_in_the_class(tmp_path):
    path = two_lines(tmp_path / "ind.gds", "TopMetal2", 5.01, 4.99, 50.01, cover="IND")
    finding = finding_of(wide_space.measure(path), "TopMetal2", 5.0)
    assert finding.wide_count == 0 and finding.holds


@pytest.mark.parametrize("first, second", [(0.200, 0.210), (0.210, 0.200)])
def test_the_worst_of_two_is_reported_in_either_order(tmp_path, first, second):
    lines = [(0.0, 0.0, 2.0, 0.31), (0.0, 0.31 + first, 2.0, 0.62 + first),
             (10.0, 0.0, 12.0, 0.31), (10.0, 0.31 + second, 12.0, 0.62 + second)]
    finding = finding_of(wide_space.measure(write_gds(tmp_path / "two.gds", {"Metal1": lines})), "Metal1", 0.3)
    assert finding.space_um == pytest.approx(0.200)
    assert finding.x_um == pytest.approx(1.0 if first < second else 11.0)
    assert finding.under_limit == 4


def test_an_empty_class_is_printed_and_holds(tmp_path):
    result = run_rule("wide_space.py", two_lines(tmp_path / "m1.gds", "Metal1", 0.31, 0.221, 1.01))
    assert result.returncode == 0
    assert "TopMetal2 wider than 5 um, run above 50 um, limit 5 um: no TopMetal2 line that wide outside IND" \
        in result.stdout
    assert "Metal3 wider than 0.39 um, run above 1 um, limit 0.24 um: no Metal3 line that wide" in result.stdout


@pytest.mark.parametrize("name, shapes", [
    ("empty", {}),
    ("activ", {"Activ": [(0.0, 0.0, 10.01, 10.01)]}),
    ("ind", {"IND": [(0.0, 0.0, 50.01, 50.01)]}),
])
def test_a_layout_without_checked_metal_fails(tmp_path, name, shapes):
    # Activ and IND stand for shapes that a wrong layer map put on a layer the rule does not measure.
    path = write_gds(tmp_path / f"{name}.gds", shapes)
    result = run_rule("wide_space.py", path)
    assert result.returncode == 2
    assert "holds" not in result.stdout
    assert f"{path}: no shape on any checked metal in {name} (Metal1 (8/0), " in result.stderr
    assert "TopMetal2 (134/0))" in result.stderr


def test_one_checked_metal_is_enough(tmp_path):
    result = run_rule("wide_space.py", two_lines(tmp_path / "tm2.gds", "TopMetal2", 5.01, 5.01, 50.01))
    assert result.returncode == 0
    assert printed_space(result.stdout, "TopMetal2", 5)[1].endswith("holds")
    assert "Metal1 wider than 0.3 um, run above 1 um, limit 0.22 um: no Metal1 line that wide" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run_rule("wide_space.py", tmp_path / "lp1m.gds")
    assert result.returncode == 2
    assert "no such GDS" in result.stderr


def test_garbled_gds_fails(tmp_path):
    result = run_rule("wide_space.py", write_garbled(tmp_path / "garbled.gds"))
    assert result.returncode == 2
    assert "not a readable GDS" in result.stderr


def test_unresolved_layer_map_fails(tmp_path):
    path = two_lines(tmp_path / "m1.gds", "Metal1", 0.31, 0.221, 1.01)
    result = run_rule("wide_space.py", path, pdk_root=write_map_without(tmp_path, "Metal3.drawing"))
    assert result.returncode == 2
    assert "Metal3.drawing is not in the layer map" in result.stderr
