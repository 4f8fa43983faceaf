"""boxbiq.ota.choose on the synthetic EKV table: the floors raise GB or gm1, the least current is picked,
a budget too small is refused."""

import math
from pathlib import Path

import pytest

import synthetic_gmid
from boxbiq.ota import choose as ch
from boxbiq.ota import size as sz

ROOT = Path(__file__).resolve().parents[1]
LOADS = {"c_load_f": 1e-12, "c_wire_f": 0.5e-12, "r_diff_ohm": 11e3, "c_fb_f": 11.4e-12, "r_fb_ohm": None,
         "r_in_ohm": 14.4e3}
F0 = 1e6
ONE_CC = (0.75e-12,)


@pytest.fixture(scope="module")
def tables():
    return synthetic_gmid.SyntheticTables.load(ROOT / "tests" / "cases" / "size")


def floors(f0_allow=1.0, noise_allow=1.0, thd_max=-70.0):
    """Drift of 30/GBn % at every corner but tt (GB in MHz over the 1 MHz f0), noise power (V^2) of the
    white input density times 1 MHz, THD far below the row."""
    def drift(gb):
        return {c: (0.0, 0.0) if c == "tt" else (-30 / (g / F0), 0.0) for c, g in gb.items()}

    def noise(figures):
        return {c: f.vn_in_white_v_rthz ** 2 * 1e6 for c, f in figures.items()}

    def thd(figures):
        return {c: -100.0 for c in figures}
    return ch.Floors(drift=drift, f0_allow_pct=f0_allow, q_allow_pct=10.0, noise=noise,
                     noise_allow_v2={c: noise_allow for c in sz.CORNERS}, thd=thd, thd_max_dbc=thd_max)


@pytest.fixture(scope="module")
def drift_bound(tables):
    """GBn 30/1 = 30 at 1% allowance: the drift decides."""
    print("choose with the drift floor at 1 %")
    return ch.choose(tables, LOADS, floors(f0_allow=1.0), F0, cc_candidates=ONE_CC)


def test_the_drift_floor_decides_and_holds(drift_bound):
    got = drift_bound
    assert got.decided_by == "drift"
    assert got.gb_hz >= 30e6 * 0.999   # a corner's GB is below tt's, so more than 30 MHz at tt
    last = [t for t in got.trials if not t.refused][-1]
    assert all(v <= 1 for v in ch.needs(got.sizing, floors(f0_allow=1.0)).values())
    assert last.cc_f == ONE_CC[0]


def test_a_drift_just_past_half_the_row_picks_a_larger_gb(tables, drift_bound):
    tighter = ch.choose(tables, LOADS, floors(f0_allow=1.0 / 1.05), F0, cc_candidates=ONE_CC)
    print(f"GB {drift_bound.gb_hz / 1e6:.2f} MHz at 1 %, {tighter.gb_hz / 1e6:.2f} MHz at 0.952 %")
    assert tighter.gb_hz > drift_bound.gb_hz * 1.02
    assert tighter.idd_a > drift_bound.idd_a


def test_a_noise_budget_just_past_raises_gm1(tables, drift_bound):
    sized = drift_bound.sizing
    power = max(f.vn_in_white_v_rthz ** 2 * 1e6 for f in sized.checked.values())
    got = ch.choose(tables, LOADS, floors(f0_allow=1.0, noise_allow=power / 1.05), F0, cc_candidates=ONE_CC)
    print(f"gm1 {sized.design['gm1_s'] * 1e6:.1f} uS, with noise {got.sizing.design['gm1_s'] * 1e6:.1f} uS "
          f"({got.decided_by})")
    assert got.decided_by == "noise"
    assert got.sizing.design["gm1_s"] > sized.design["gm1_s"] * 1.02


def test_a_budget_just_short_is_refused_in_one_line(tables, drift_bound):
    block = drift_bound.sizing.design["block_idd_a"]
    with pytest.raises(sz.SizingError) as refused:
        ch.choose(tables, LOADS, floors(f0_allow=1.0), F0, cc_candidates=ONE_CC,
                  budget=sz.Budget(block_idd_a=0.99 * block))
    assert "\n" not in str(refused.value) and "idd_a" in str(refused.value)


def test_the_class_a_floor_holds_at_every_corner(drift_bound):
    assert max(f.i_load_pk_a / f.i2_a for f in drift_bound.sizing.checked.values()) <= sz.M_MAX


def trial(cc, idd, needs=None, refused=""):
    return ch.Trial(cc_f=cc, gb_hz=40e6, i2_min_a=0.0, needs=needs or {"drift": 0.9}, idd_a=idd, refused=refused)


@pytest.mark.parametrize("order", [0, 1])
def test_least_current_of_two_in_both_orders(order):
    pair = [trial(0.5e-12, 0.20e-3), trial(1.0e-12, 0.19e-3)]
    got = ch.least_current(pair if order == 0 else pair[::-1])
    assert got.cc_f == 1.0e-12


@pytest.mark.parametrize("order", [0, 1])
def test_a_trial_that_misses_a_floor_or_was_refused_is_never_picked(order):
    pair = [trial(0.5e-12, 0.10e-3, needs={"drift": 1.01}), trial(0.75e-12, 0.05e-3, refused="pm_deg"),
            trial(1.0e-12, 0.30e-3)]
    got = ch.least_current(pair if order == 0 else pair[::-1])
    assert got.cc_f == 1.0e-12


def test_no_trial_held_gives_none():
    assert ch.least_current([trial(0.5e-12, 0.1e-3, needs={"noise": 1.2})]) is None
    assert ch.least_current([]) is None


def test_needs_reads_each_floor(drift_bound):
    got = ch.needs(drift_bound.sizing, floors(f0_allow=0.5, noise_allow=math.inf, thd_max=-110.0))
    worst_gb = min(f.gb_hz for c, f in drift_bound.sizing.checked.items() if c != "tt")
    assert got["drift"] == pytest.approx(30 / (worst_gb / F0) / 0.5, rel=1e-12)
    assert got["noise"] == 0.0
    assert got["thd"] == pytest.approx(10 ** (10 / 20), rel=1e-12)


def test_a_thd_floor_just_past_raises_gb(tables, drift_bound):
    """THD taken as 20 log(hd3_in / 1 mV) of the sizing itself: a maximum just under the drift-bound sizing's
    worst asks for more GB (hd3_in falls as 1/GB)."""
    def thd(figures):
        return {c: 20 * math.log10(f.hd3_in_v / 1e-3) for c, f in figures.items()}
    worst = max(thd(drift_bound.sizing.checked).values())
    tight = floors(f0_allow=1.0)
    tight.thd, tight.thd_max_dbc = thd, worst - 0.5
    got = ch.choose(tables, LOADS, tight, F0, cc_candidates=ONE_CC)
    print(f"GB {drift_bound.gb_hz / 1e6:.2f} MHz with the drift floor, {got.gb_hz / 1e6:.2f} MHz with THD "
          f"{worst - 0.5:.1f} dB at most ({got.decided_by})")
    assert got.decided_by == "thd"
    assert got.gb_hz > drift_bound.gb_hz
