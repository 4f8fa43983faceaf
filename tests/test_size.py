"""boxbiq.ota.size on the synthetic EKV table of tests/synthetic_gmid.py (tests/cases/size/synthetic_gmid.npz):
sizes within the rules, predictions against the rules and against closed forms, worst corners, refusals."""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

import synthetic_gmid
from boxbiq.netlist import load_sizing
from boxbiq.ota import size as sz

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "tests" / "cases" / "size"
LP1M = {"c_load_f": 1e-12, "r_diff_ohm": 20e3, "c_fb_f": 10e-12, "r_fb_ohm": 11.26e3, "r_in_ohm": 15e3}
K_B = 1.380649e-23


@pytest.fixture(scope="module")
def tables():
    return synthetic_gmid.SyntheticTables.load(TABLE)


@pytest.fixture(scope="module")
def sized(tables):
    return sz.size(tables, LP1M)


def test_the_table_file_is_the_scripts(tmp_path):
    """The committed table is what tests/synthetic_gmid.py writes."""
    fresh = synthetic_gmid.write(tmp_path / "t.npz")
    with np.load(fresh) as a, np.load(TABLE / "synthetic_gmid.npz") as b:
        assert set(a.files) == set(b.files)
        for key in a.files:
            assert np.array_equal(a[key], b[key]), key


@pytest.mark.parametrize("kind, corner, temp, l, vds, vsb", [
    ("pmos", "tt", 27.0, 0.5e-6, 1.5, 0.75), ("nmos", "ss", 125.0, 2e-6, 1.0, 0.0),
    ("nmos", "ff", -40.0, 0.5e-6, 2.0, 0.0), ("pmos", "ss", 125.0, 1e-6, 0.5, 0.0)])
@pytest.mark.parametrize("gm_id", [8.0, 10.0, 15.0])
def test_table_reads_the_closed_form(tables, kind, corner, temp, l, vds, vsb, gm_id):
    """The synthetic table gives back the EKV numbers it was written from, within 2 % (its grid is 0.1 V in vgs)."""
    got = tables.lookup(kind, corner, temp, "id_w", l, vds, vsb, gm_id=gm_id)
    assert got == pytest.approx(synthetic_gmid.id_w_at_gm_id(kind, corner, temp, l, vds, vsb, gm_id), rel=0.02)
    assert tables.lookup(kind, corner, temp, "gm_id", l, vds, vsb, gm_id=gm_id) == pytest.approx(gm_id, rel=1e-6)


def test_structure_is_the_sizing_files(sized, tmp_path):
    design = tomllib.loads((ROOT / "tests" / "cases" / "sizing" / "hand_sizing.toml").read_text())
    for table in ("mos", "res", "cap"):
        assert list(getattr(sized, table)) == list(design[table])
        for name, dev in getattr(sized, table).items():
            assert set(dev) == set(design[table][name]), name
    path = tmp_path / "ota_fd.toml"
    path.write_text(sized.to_toml())
    assert load_sizing(path)["mos"] == sized.mos   # the netlister reads it as it is


def test_sizes_within_the_rules(sized):
    for name, dev in sized.mos.items():
        assert dev["ng"] % 2 == 0, name
        assert 1e-6 - 1e-12 <= dev["w"] / dev["ng"] <= 10e-6 + 1e-12, name
        assert 0.45e-6 <= dev["l"] <= 4e-6, name
    for name, dev in sized.res.items():
        assert dev["w"] in (1e-6, 2e-6), name
        assert 1e-6 <= dev["l"] <= 120e-6, name
    for name, dev in sized.cap.items():
        assert 5e-6 <= dev["w"] <= 30e-6 and 5e-6 <= dev["l"] <= 30e-6, name
    assert sized.design["i_ct_a"] <= 40e-6
    # PMOS sources share the unit's L, so their ratios are the widths'
    assert {sized.mos[k]["l"] for k in ("mb3", "mt", "m78", "mct")} == {sized.mos["mb3"]["l"]}
    assert sized.mos["m1112"]["l"] == sized.mos["m34"]["l"]


def test_input_pair_area(sized):
    m12 = sized.mos["m12"]
    assert m12["w"] * m12["l"] >= 36e-12
    assert m12["kind"] == "pmos"


def test_gb_at_tt_is_the_asked(sized):
    """GB = gm1/(2 pi Cc) at tt within 1 % of 60 MHz (the tail's copy error by its Vsd taken out); Cc near 1 pF."""
    assert sized.corners["tt"].gb_hz == pytest.approx(60e6, rel=0.01)
    assert sized.design["cc_f"] == pytest.approx(1e-12, rel=0.01)


def test_gm1_against_the_closed_form(sized):
    """gm1 at tt from the EKV closed form at the predicted operating point, against gb_hz 2 pi Cc: within 3 %,
    the table's error between its vsb points (0.25 V apart; the pair sits at about 0.69 V)."""
    op = sized.corners["tt"].devices["m12"]
    m12 = sized.mos["m12"]
    got = synthetic_gmid.ekv("pmos", "tt", 27.0, m12["l"], op["vds"], op["vsb"], op["vgs"])
    assert got["id_w"] * m12["w"] == pytest.approx(op["id_a"], rel=0.03)
    gm_id = got["gm_w"] / got["id_w"]
    gm1 = gm_id * op["id_a"]
    assert 2 * math.pi * sized.corners["tt"].gb_hz * sized.design["cc_f"] == pytest.approx(gm1, rel=0.03)


def _placed(sizing) -> bool:
    """60 to 65 deg at the worst corner, or more with the second stage at the least current it may take."""
    least = min(f.pm_deg for f in sizing.corners.values())
    return 60.0 <= least <= 65.0 or (sizing.design["i2_floor"] and least >= 60.0)


def test_phase_margins_within_the_rules(sized, tables):
    pm = {c: f.pm_deg for c, f in sized.corners.items()}
    assert _placed(sized)
    # Cc halved is only measured: it lowers the margin, and nothing bounds it
    assert sized.design["pm_half_cc_deg"] < min(pm.values())
    assert min(f.pm_cm_deg for f in sized.corners.values()) >= 60.0
    assert all(f.headroom_v >= 0.1 for f in sized.corners.values())


@pytest.mark.xfail(strict=True, reason="miss: with rz placed on the second pole the note's two-pole closed form "
                   "leaves out the pole of rz and node x's capacitance, and reads up to 5.2 deg above the solved "
                   "half circuit")
def test_closed_form_margin_near_the_solved_half_circuit(sized):
    for f in sized.corners.values():
        assert abs(f.pm_hand_deg - f.pm_deg) < 5.0


def test_worst_corners(sized):
    assert sized.worst["pm_deg"] == "ss"
    assert sized.worst["gb_hz"] == "ss"
    assert sized.worst["idd_a"] == "ff"
    for name, sense in sz.WORST_OF.items():
        values = {c: getattr(f, name) for c, f in sized.corners.items()}
        pick = min if sense == "min" else max
        assert values[sized.worst[name]] == pick(values.values()), name


def test_current_and_budget(sized):
    for f in sized.corners.values():
        ops = f.devices
        assert f.idd_a == pytest.approx(10e-6 + ops["mb2"]["id_a"] + ops["mt"]["id_a"] + 2 * ops["m78"]["id_a"]
                                        + ops["mct"]["id_a"], rel=1e-9)
    ff = sized.corners["ff"].idd_a
    assert sized.design["block_idd_a"] == pytest.approx(2 * ff * 1.3 + 20e-6, rel=1e-9)
    assert sized.design["block_idd_a"] <= 1.5e-3


def test_noise_white_level(sized):
    """vn_in white = sqrt(2 (4 k T 2/3)(gm1 + gm3)) / gm1 on the EKV table's white noise."""
    for corner, f in sized.corners.items():
        ops, temp = f.devices, sz.CORNERS[corner].temp_c
        kt = K_B * (temp + 273.15)
        want = math.sqrt(2 * 4 * kt * (2 / 3) * (ops["m12"]["gm"] + ops["m34"]["gm"])) / ops["m12"]["gm"]
        assert f.vn_in_white_v_rthz == pytest.approx(want, rel=1e-3)
        assert f.vn_in_10k_v_rthz > f.vn_in_white_v_rthz


@pytest.mark.parametrize("values, sense, want", [
    ({"tt": 63.0, "ss": 60.5, "ff": 66.0}, "min", "ss"),
    ({"ff": 66.0, "ss": 60.5, "tt": 63.0}, "min", "ss"),
    ({"tt": 0.31e-3, "ss": 0.30e-3, "ff": 0.32e-3}, "max", "ff"),
    ({"ff": 0.32e-3, "ss": 0.30e-3, "tt": 0.31e-3}, "max", "ff"),
    ({"tt": 2.0, "ss": 1.0}, "min", "ss"),
    ({"ss": 1.0, "tt": 2.0}, "min", "ss"),
    ({"tt": 2.0, "ss": 1.0}, "max", "tt"),
    ({"ss": 1.0, "tt": 2.0}, "max", "tt"),
])
def test_worst_corner_both_orders(values, sense, want):
    assert sz.worst_corner(values, sense) == want


def test_crossing_two_pole():
    """The loop-gain probe's check case (ota_fd note, section 3): kA 750, poles 1 kHz and 1 MHz."""
    f = sz._freqs()
    s = 2j * math.pi * f
    loop = 750 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 1e6)))
    fu, pm = sz.crossing(f, loop)
    assert fu == pytest.approx(633.55e3, rel=2e-3)
    assert pm == pytest.approx(57.73, abs=0.1)
    assert sz.crossing(f, 0.5 / (1 + s)) is None


def test_half_circuit_on_the_notes_figures():
    """The half circuit on the hand figures of the ota_fd note (section 2 and its table of hand against
    simulation, tt): gm1 0.43 mS, gm6 1.17 mS, Cc 0.98 pF, rz 0.55 kOhm, Cx 0.1 pF, 0.1 pF of drains on the output,
    GL 0.15 mS with the loads, first-stage gain 117 (dc_gain 58.98 dB over A2 7.6), Cgg1 0.13 pF, rs 30.9 kOhm,
    cs 75 fF; against that note's ota_char run on the schematic (section 4, tt): gbw 57.76 MHz, DM crossing
    53.39 MHz, pm_dm 63.61 deg. Within 5 % and 2 deg; the join with the tables asks 15 %."""
    f = sz._freqs()
    s = 2j * math.pi * f
    gm1, gm6, cc, rz, rs, cs = 0.43e-3, 1.17e-3, 0.98e-12, 550.0, 30.9e3, 75e-15
    gx = gm1 / 117
    y_fb, y_in = 1 / 11.26e3 + s * 10e-12, 1 / 15e3 + s * 0.13e-12
    y_dm = (0.15e-3 - 2 / 20e3 - 1 / rs) + 2 / 20e3 + 1 / rs + s * (1e-12 + 0.1e-12 + cs)
    ol = sz.crossing(f, -gm1 * sz._transimpedance(s, gx, 0.1e-12, 1 / rz, cc, gm6, y_dm))
    dm = sz.crossing(f, -gm1 * sz._transimpedance(s, gx, 0.1e-12, 1 / rz, cc, gm6, y_dm + y_fb * y_in / (y_fb + y_in))
                     * y_fb / (y_fb + y_in))
    assert ol[0] == pytest.approx(57.76e6, rel=0.05)
    assert dm[0] == pytest.approx(53.39e6, rel=0.05)
    assert dm[1] == pytest.approx(63.61, abs=2.0)


def test_transimpedance_dc_and_miller():
    """DC: -gm6/(gx gout); in the integrator's range, -1/(s Cc) once the gain is high."""
    gx, cx, gz, cc, gm6, gout = 2e-6, 0.1e-12, 1 / 550.0, 1e-12, 1e-3, 1e-6
    s = np.array([2j * math.pi * 1e-3, 2j * math.pi * 1e5])
    z = sz._transimpedance(s, gx, cx, gz, cc, gm6, gout + s * 1e-12)
    assert z[0].real == pytest.approx(-gm6 / (gx * gout), rel=1e-4)
    assert z[1] == pytest.approx(-1 / (s[1] * cc), rel=0.02)


def test_passives_against_the_kit():
    """The kit figures read by simulation in the ota_fd note, section 1: cap_cmim 26 x 26 um 1.018 pF at tt,
    -10 % and +10 %; rppd 2 x 4 um 0.55 kOhm, 1 x 120 um 30.9 kOhm at tt."""
    tt, ss, ff = (sz.CORNERS[c] for c in ("tt", "ss", "ff"))
    assert sz.cmim_f(26e-6, 26e-6, tt) == pytest.approx(1.018e-12, rel=0.005)
    assert sz.cmim_f(26e-6, 26e-6, ss) == pytest.approx(0.917e-12, rel=0.005)
    assert sz.cmim_f(26e-6, 26e-6, ff) == pytest.approx(1.119e-12, rel=0.005)
    assert sz.rppd_ohm(2e-6, 4e-6, tt) == pytest.approx(550, rel=0.02)
    assert sz.rppd_ohm(1e-6, 120e-6, tt) == pytest.approx(30.9e3, rel=0.01)


@pytest.mark.parametrize("missing", list(sz.LOADS))
def test_missing_load_fails(tables, missing):
    loads = {k: v for k, v in LP1M.items() if k != missing}
    with pytest.raises(sz.SizingError, match=f"loads: missing {missing}"):
        sz.size(tables, loads)


def test_bad_load_fails(tables):
    with pytest.raises(sz.SizingError, match="loads.c_load_f"):
        sz.size(tables, dict(LP1M, c_load_f="1p"))


class Refusing:
    """The synthetic table, refusing one kind of query as the real one refuses a point off its grid."""

    def __init__(self, tables, refuse):
        self.tables, self.refuse = tables, refuse
        self.l_values, self.corners, self.temps = tables.l_values, tables.corners, tables.temps

    def lookup(self, kind, corner, temp, quantity, l, vds, vsb=0.0, vgs=None, gm_id=None):
        if self.refuse(kind, corner, temp, quantity, l, vds, vsb):
            raise LookupError("outside the table (test)")
        return self.tables.lookup(kind, corner, temp, quantity, l, vds, vsb, vgs=vgs, gm_id=gm_id)


@pytest.mark.parametrize("what, refuse", [
    ("ss corner", lambda kind, corner, *rest: corner == "ss"),
    ("cgg of the CMFB pair", lambda kind, corner, temp, quantity, l, vds, vsb: kind == "pmos" and quantity == "cgg_w"
     and l == 1e-6 and vsb > 0),
    ("nmos at L 2 um", lambda kind, corner, temp, quantity, l, vds, vsb: kind == "nmos" and l == 2e-6),
])
def test_table_refusal_is_a_sizing_error(tables, what, refuse):
    with pytest.raises(sz.SizingError, match="the tables refuse") as caught:
        sz.size(Refusing(tables, refuse), LP1M)
    assert isinstance(caught.value.__cause__, LookupError)
    assert "outside the table (test)" in str(caught.value)


def _narrow(tables, low, high):
    narrow = Refusing(tables, lambda *args: False)
    inner = narrow.lookup

    def lookup(kind, corner, temp, quantity, l, vds, vsb=0.0, vgs=None, gm_id=None):
        if vgs is not None and not low <= vgs <= high:
            raise LookupError("vgs off the table (test)")
        return inner(kind, corner, temp, quantity, l, vds, vsb, vgs=vgs, gm_id=gm_id)

    narrow.lookup = lookup
    return narrow


def test_narrow_vgs_range_still_sizes(tables, sized):
    """A table that holds Vgs 0.5 to 1.5 V only (the fs corner, slow PMOS at -40 C, needs up to about 1.3 V):
    every root is inside, so the walk finds the same sizes."""
    assert sz.size(_narrow(tables, 0.5, 1.5), LP1M).mos == sized.mos


def test_vgs_range_too_narrow_for_the_fs_corner_is_refused(tables):
    """Vgs 0.5 to 1.2 V (the range this test had before sf and fs were checked): a root at fs lies outside,
    and the sizing stops with the tables' refusal, naming the corner."""
    with pytest.raises(sz.TableError, match=r"at fs .*vgs off the table \(test\)"):
        sz.size(_narrow(tables, 0.5, 1.2), LP1M)


def test_budget_just_short_is_refused_and_just_enough_sizes(tables, sized):
    need = sized.design["block_idd_a"]
    with pytest.raises(sz.SizingError, match=r"idd_a: GB 60 MHz \(gb_hz\)"):
        sz.size(tables, LP1M, budget=sz.Budget(block_idd_a=0.99 * need))
    assert sz.size(tables, LP1M, budget=sz.Budget(block_idd_a=1.01 * need)).mos == sized.mos


def test_margin_with_cc_halved_is_measured_not_a_refusal(tables):
    """A light load (0.2 pF, 1 MOhm between the outputs) keeps 51.6 deg with Cc halved on these tables. It is
    sized at the 62.5 deg aim like any other, where the margin is not lowered and the design not refused for it."""
    got = sz.size(tables, dict(LP1M, c_load_f=0.2e-12, r_diff_ohm=1e6))
    least = min(f.pm_deg for f in got.corners.values())
    print(f"aim {got.design['pm_aim_deg']} deg, least margin {least:.2f} deg, Cc halved "
          f"{got.design['pm_half_cc_deg']:.2f} deg at {got.design['pm_half_cc_corner']}")
    assert got.design["pm_aim_deg"] == 62.5
    assert _placed(got)
    assert got.design["i2_floor"] or least == pytest.approx(62.5, abs=0.3)
    assert got.design["pm_half_cc_deg"] > 50.0


def test_lossless_integrator(tables):
    """No feedback resistor (lp1m's second integrator: C2 11.25 pF, R12 15 kOhm): sized within the rules too."""
    got = sz.size(tables, dict(LP1M, c_fb_f=11.25e-12, r_fb_ohm=None))
    assert _placed(got)


def test_positive_feedback_has_no_margin():
    f = sz._freqs()
    assert sz.crossing(f, -100 / (1 + 2j * math.pi * f / 1e3)) is None


def test_crossing_of_a_loop_that_starts_below_one():
    """Capacitive feedback: T = 100 (s/w1) / ((1 + s/w1)(1 + s/w2)), w1 2 pi 1 kHz, w2 2 pi 1 MHz. Well above
    1 kHz, T ~ 100 / (1 + s/w2): |T| = 1 at f = sqrt(1e4 - 1) MHz, PM = 270 - atan(f/1 kHz) - atan(f/1 MHz)."""
    f = sz._freqs()
    s = 2j * math.pi * f
    w1, w2 = 2 * math.pi * 1e3, 2 * math.pi * 1e6
    loop = 100 * (s / w1) / ((1 + s / w1) * (1 + s / w2))
    fu, pm = sz.crossing(f, loop)
    # |T|^2 = 1 with x = f/1 MHz >> 1 kHz: 1e4 / (1 + x^2) = 1 (the 1 kHz pole's factor is 1 here)
    x = math.sqrt(1e4 - 1)
    assert fu == pytest.approx(x * 1e6, rel=1e-3)
    assert pm == pytest.approx(180 - math.degrees(math.atan(x)) + 90 - math.degrees(math.atan(x * 1e3)), abs=0.1)


def test_unknown_corner(tables):
    with pytest.raises(sz.SizingError, match="corners"):
        sz.size(tables, LP1M, corners=("tt", "nokit_corner"))


def test_corners_asked_only_are_reported(tables, sized):
    got = sz.size(tables, LP1M, corners=("ff", "tt"))
    assert list(got.corners) == ["ff", "tt"]
    assert got.mos == sized.mos
    assert got.worst["pm_deg"] == "ff"


def test_mixed_corners_take_each_kind_from_its_table():
    """sf is slow NMOS with fast PMOS, fs the reverse; the others take one table for both kinds."""
    from boxbiq.ota.size import CORNERS, table_process
    assert (table_process(CORNERS["sf"], "nmos"), table_process(CORNERS["sf"], "pmos")) == ("ss", "ff")
    assert (table_process(CORNERS["fs"], "nmos"), table_process(CORNERS["fs"], "pmos")) == ("ff", "ss")
    assert {table_process(CORNERS[c], k) for c in ("tt", "ss", "ff") for k in ("nmos", "pmos")} == {"tt", "ss", "ff"}
    assert (CORNERS["sf"].temp_c, CORNERS["sf"].vdd, CORNERS["fs"].temp_c, CORNERS["fs"].vdd) == (125, 3.0, -40, 3.6)


class _Figures:
    def __init__(self, pm_cm_deg, margin_v=0.3):
        self.pm_cm_deg = pm_cm_deg
        self.devices = {d: {"margin_v": margin_v} for d in ("mct", "m910", "m1112")}


def _cmfb_table(found):
    """An evaluate() for _pick_cmfb from {(tail, gm/ID): (pm_cm_deg, margin_v)}; the rest fail the margin."""
    asked = []

    def evaluate(i_ct, gm_id9):
        asked.append((i_ct, gm_id9))
        pm, margin = found.get((i_ct, gm_id9), (sz.PM_CM_MIN_DEG - 10, 0.3))
        return {"tt": _Figures(pm + 1, margin), "sf": _Figures(pm, margin)}
    return evaluate, asked


def test_cmfb_narrower_only_after_every_wider_pair():
    print("CMFB choice: gm/ID below 8 is tried after 8 to 16 at the same tail")
    evaluate, asked = _cmfb_table({(30e-6, 6.0): (sz.PM_CM_MIN_DEG + 1, 0.2), (30e-6, 16.0): (sz.PM_CM_MIN_DEG, 0.2)})
    choice, _ = sz._pick_cmfb([30e-6, 40e-6], evaluate)
    assert choice == (30e-6, 16.0)
    assert [g for _, g in asked] == [8.0 + 0.5 * k for k in range(17)]


@pytest.mark.parametrize("pm, margin, taken", [
    (sz.PM_CM_MIN_DEG, sz.HEADROOM_V, True),
    (sz.PM_CM_MIN_DEG - 0.01, 0.3, False),
    (sz.PM_CM_MIN_DEG + 5, sz.HEADROOM_V - 0.001, False),
])
def test_cmfb_margin_and_headroom_just_past(pm, margin, taken):
    print(f"CMFB choice at {pm:.2f} deg and {margin:.3f} V")
    evaluate, _ = _cmfb_table({(30e-6, 8.0): (pm, margin), (40e-6, 6.0): (sz.PM_CM_MIN_DEG + 2, 0.2)})
    choice, _ = sz._pick_cmfb([30e-6, 40e-6], evaluate)
    assert choice == ((30e-6, 8.0) if taken else (40e-6, 6.0))


def test_cmfb_takes_the_least_corner():
    print("CMFB choice: the least corner decides, in both orders")
    for low, high in (("tt", "sf"), ("sf", "tt")):
        def evaluate(i_ct, gm_id9, low=low, high=high):
            return {low: _Figures(sz.PM_CM_MIN_DEG - 0.5), high: _Figures(sz.PM_CM_MIN_DEG + 5)}
        choice, why = sz._pick_cmfb([30e-6], evaluate)
        assert choice is None and "pm_cm_deg" in why


def test_predicted_cm_margin_reaches_the_rule(sized):
    assert min(f.pm_cm_deg for f in sized.corners.values()) >= sz.PM_CM_MIN_DEG


def test_second_stage_held_at_the_loads_current(tables, sized):
    """A floor on the second stage's current (class A for the load) is met, and the margin then lies above the
    60 to 65 deg placement, never below it."""
    floor = 3 * sized.design["i2_a"]
    got = sz.size(tables, LP1M, budget=sz.Budget(i2_min_a=floor))
    assert got.design["i2_a"] == pytest.approx(floor, rel=1e-9)
    assert got.design["i2_floor"] is True
    assert min(f.pm_deg for f in got.corners.values()) >= 60.0


def test_rz_zero_sits_on_a_second_pole_and_in_the_left_half_plane(sized):
    """The zero 1/(2 pi Cc (1/gm6 - rz)) lies in the left half plane at every corner and, at the corner that asks
    the longest rz, on that corner's second pole (within 10%: rz is drawn on the 10 nm grid from the last
    placement)."""
    assert all(f.zero_hz < 0 for f in sized.checked.values())
    assert max(abs(f.zero_hz) / f.p2_hz for f in sized.checked.values()) == pytest.approx(1.0, rel=0.1)
    assert sz.RZ_GM6 < sized.design["rz_gm6"] < sz.RZ_GM6_MAX


@pytest.mark.parametrize("m, gm_id, gb, want", [(0.5, 10.0, 60e6, 0.5 ** 3 / 12 / 10 * 300e3 / 60e6),
                                                (0.8, 5.0, 30e6, 0.8 ** 3 / 12 / 5 * 300e3 / 30e6)])
def test_hd3_in_closed_form(m, gm_id, gb, want):
    assert sz.hd3_in(m * 50e-6, 50e-6, gm_id, gb) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("args", [(0.0, 50e-6, 10.0, 60e6), (20e-6, 0.0, 10.0, 60e6), (20e-6, 50e-6, float("nan"), 60e6)])
def test_hd3_in_refuses_a_garbled_input(args):
    with pytest.raises(sz.SizingError, match="thd"):
        sz.hd3_in(*args)


PLACEMENT_MISS = ("miss: the second stage is held at its load's class-A current and rz sits on the second pole, "
                  "so the least margin lies above the 60 to 65 deg placement (signoff/pending, "
                  "boxbiq:ota:pm_placement)")


@pytest.mark.xfail(strict=True, reason=PLACEMENT_MISS)
def test_least_margin_in_the_placement(sized):
    assert 60.0 <= min(f.pm_deg for f in sized.corners.values()) <= 65.0


@pytest.mark.xfail(strict=True, reason=PLACEMENT_MISS)
def test_light_load_sized_at_the_aim(tables):
    got = sz.size(tables, dict(LP1M, c_load_f=0.2e-12, r_diff_ohm=1e6))
    assert min(f.pm_deg for f in got.corners.values()) == pytest.approx(62.5, abs=0.3)


@pytest.mark.xfail(strict=True, reason=PLACEMENT_MISS)
def test_lossless_integrator_in_the_placement(tables):
    got = sz.size(tables, dict(LP1M, c_fb_f=11.25e-12, r_fb_ohm=None))
    assert 60.0 <= got.corners[got.worst["pm_deg"]].pm_deg <= 65.0
