"""boxbiq.ota.positions: each position's loads, the rows read from a limits file, the filter's predictions
against closed forms, and the loads reaching the sizing."""

import json
import math
from pathlib import Path

import pytest

import synthetic_gmid
from boxbiq import noise
from boxbiq.block import with_bank_wiring
from boxbiq.ota import positions as pos
from boxbiq.ota import size as sz

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "positions"
VALUES = {"Rin": 15e3, "R12": 15e3, "R21": 15e3, "Rq": 11.25e3, "C1": 10e-12, "C2": 11.25e-12}


def test_each_position_has_its_own_loads():
    got = pos.loads(VALUES, 1e-12, 20e3)
    assert got["ota1"]["r_diff_ohm"] == pytest.approx(30e3)
    assert got["ota1"]["r_in_ohm"] == pytest.approx(7.5e3)
    assert (got["ota1"]["c_fb_f"], got["ota1"]["r_fb_ohm"], got["ota1"]["c_load_f"]) == (10e-12, 11.25e3, 0.0)
    assert got["ota2"]["r_diff_ohm"] == pytest.approx(1 / (1 / 20e3 + 1 / 30e3))
    assert (got["ota2"]["c_fb_f"], got["ota2"]["r_fb_ohm"], got["ota2"]["r_in_ohm"]) == (11.25e-12, None, 15e3)
    assert got["ota2"]["c_load_f"] == 1e-12
    assert got["ota1"]["c_wire_f"] != got["ota2"]["c_wire_f"]


def test_ota_noise_gains_at_dc_and_far_above():
    """At DC OTA1's gain is 1 + R12/Rin + R12/Rq and OTA2's R12/Rq (its virtual ground moves OTA1's input
    through Rq); far above f0 OTA1's falls and OTA2's tends to 1 (C2 ties its output to its input)."""
    v = {k.lower(): x for k, x in VALUES.items()}
    low = noise.ota_gains(v, 1.0)
    assert abs(low["ota1"]) == pytest.approx(1 + 15e3 / 15e3 + 15e3 / 11.25e3, rel=1e-6)
    assert abs(low["ota2"]) == pytest.approx(15e3 / 11.25e3, rel=1e-6)
    high = noise.ota_gains(v, 1e10)
    assert abs(high["ota1"]) < 1e-3
    assert abs(high["ota2"]) == pytest.approx(1.0, rel=1e-3)


def test_ota_noise_of_a_flat_gain_is_density_times_band():
    """A density of 1 V^2/Hz through OTA2's gain at DC (4/3) over 10 Hz to 20 Hz: 16/9 x 10, within 1e-6."""
    v = {k.lower(): x for k, x in VALUES.items()}
    assert noise.ota_noise(v, "ota2", 1.0, 0.0, 10.0, 20.0) == pytest.approx(16 / 9 * 10, rel=1e-6)
    assert noise.ota_noise(v, "ota2", 0.0, 1.0, 10.0, 20.0) == pytest.approx(16 / 9 * math.log(2), rel=1e-6)


@pytest.mark.parametrize("white, flicker, position", [(-1.0, 0.0, "ota1"), (float("nan"), 0.0, "ota1"),
                                                      (1.0, 0.0, "ota3")])
def test_ota_noise_refuses_a_garbled_input(white, flicker, position):
    v = {k.lower(): x for k, x in VALUES.items()}
    with pytest.raises(ValueError):
        noise.ota_noise(v, position, white, flicker)


def test_rows_read_from_the_projects_limits_file():
    rows = pos.read_rows(ROOT / "signoff" / "lp1m.limits.toml")
    assert (rows.f0_pct, rows.q_low, rows.q_high) == (3.0, 0.67165, 0.74235)
    assert rows.noise_v == pytest.approx(150e-6) and rows.thd_dbc == -60 and rows.idd_a == pytest.approx(1.5e-3)


@pytest.mark.parametrize("case, says", [("missing.toml", "no such limits file"), ("garbled.toml", "unreadable"),
                                        ("no_noise_row.toml", "0 rows of noise.vn_uvrms"),
                                        ("two_q_rows.toml", "2 rows of ac.q"),
                                        ("text_bound.toml", "no numeric max")])
def test_a_missing_or_garbled_limits_file_is_refused(case, says):
    with pytest.raises(pos.LimitsError, match=says):
        pos.read_rows(CASES / case)


def _filter():
    design = json.loads((ROOT / "designs" / "lp1m.json").read_text())

    class Units:
        counts = design["units"]["counts"]
    start = with_bank_wiring(dict(design["normalized"]["ideal"]), design["units"]["c_unit_f"], Units)
    return pos.Filter(design["q"], design["f0_hz"], start, design["scaled"]["ideal"],
                      pos.read_rows(ROOT / "signoff" / "lp1m.limits.toml"))


def test_drift_of_equal_gbs_is_the_one_pole_sensitivity():
    """Both OTAs from GBn 60 at tt to 54 at a corner: the pair moves by about -1/GBn in relative terms times a
    factor of order 1 (the Tow-Thomas's sensitivity), and back to zero at tt."""
    filt = _filter()
    got = filt.drift({"ota1": 60e6, "ota2": 60e6}, {"ota1": {"tt": 60e6, "c": 54e6}, "ota2": {"tt": 60e6, "c": 54e6}})
    assert got["tt"] == pytest.approx((0.0, 0.0), abs=1e-9)
    assert -1.0 < got["c"][0] < -0.1
    # each position alone moves it less than both together, and the two add to first order
    one = filt.drift({"ota1": 60e6, "ota2": 60e6}, {"ota1": {"tt": 60e6, "c": 54e6}})["c"][0]
    two = filt.drift({"ota1": 60e6, "ota2": 60e6}, {"ota2": {"tt": 60e6, "c": 54e6}})["c"][0]
    assert one + two == pytest.approx(got["c"][0], rel=0.05)


def test_flipped_sign_moves_f0_down_by_several_times_the_drift():
    filt = _filter()
    f0, q = filt.flip_shift({"ota1": 60e6, "ota2": 60e6}, {"ota1": 60e6, "ota2": 60e6})
    assert -10 < f0 < -4 and q > 3


@pytest.fixture(scope="module")
def tables():
    return synthetic_gmid.SyntheticTables.load(ROOT / "tests" / "cases" / "size")


def test_loads_reach_the_sizing(tables):
    """OTA1's loads made equal to OTA2's give OTA2's sizing; OTA1's own loads give it less current."""
    loads = pos.loads(VALUES, 1e-12, 20e3)
    budget = sz.Budget(gb_hz=50e6, cc_f=0.5e-12)
    second = sz.size(tables, loads["ota2"], budget=budget)
    same = sz.size(tables, dict(loads["ota2"]), budget=budget)
    first = sz.size(tables, loads["ota1"], budget=budget)
    print(f"ota1 {first.design['block_idd_a'] * 1e3:.4f} mA, ota2 {second.design['block_idd_a'] * 1e3:.4f} mA")
    assert same.mos == second.mos and same.res == second.res and same.cap == second.cap
    assert first.mos != second.mos
    assert max(f.idd_a for f in first.checked.values()) < max(f.idd_a for f in second.checked.values())
