"""GB compensation: the dominant pair, the continuation, and its refusals."""

import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from boxbiq.compensate import CompensationError, compensate, dominant_pair
from boxbiq.theory import TOPOLOGIES, tow_thomas

ROOT = Path(__file__).resolve().parents[1]


def pair_poly(w0, q):
    return np.array([1.0, w0 / q, w0 * w0])


def test_tow_thomas_diff_gbn60_both_pairs_and_compensated():
    r = compensate("tow-thomas", "lp", 0.707, 60.0, diff=True)
    for values in (r.ideal, r.compensated):
        roots = np.roots(tow_thomas.coefficients("lp", values, 60.0, diff=True)[1])
        assert len(roots) == 4 and np.all(np.abs(roots.imag) > 1e-3), roots   # two complex pairs
        fast = roots[np.argmax(np.abs(roots))]
        assert 50 < abs(fast) < 70                                              # near GBn
        assert abs(fast) / (-2 * fast.real) == pytest.approx(0.5, abs=0.01)    # Q about 0.5
    pair = dominant_pair(tow_thomas.coefficients("lp", r.compensated, 60.0, diff=True)[1])
    assert pair.w0 == pytest.approx(1.0, abs=1e-6)
    assert pair.q == pytest.approx(0.707, abs=1e-6)
    # Rin, R12, R21 moved together: |H(0)| = R12/Rin stays 1; capacitors stay
    c = r.compensated
    assert c["Rin"] == pytest.approx(c["R12"], rel=1e-12) and c["R21"] == pytest.approx(c["R12"], rel=1e-12)
    assert c["C1"] == 1.0 and c["C2"] == 1.0
    assert r.steps[0].gbn == 1e4 and r.steps[-1].gbn == 60.0
    assert all(a.gbn > b.gbn for a, b in zip(r.steps, r.steps[1:]))


def test_tow_thomas_diff_uncompensated_drift_gbn60():
    """The plan quotes about -150 %/GBn in f0 and +190 %/GBn in Q (-2.5 % in f0 at GBn 60)."""
    pair = dominant_pair(tow_thomas.coefficients("lp", tow_thomas.ideal("lp", 0.707, diff=True), 60.0, True)[1])
    df0, dq = pair.w0 - 1, pair.q / 0.707 - 1
    print(f"\ntow-thomas diff lp Q 0.707 GBn 60 uncompensated: f0 {df0 * 100:+.3f} %, Q {dq * 100:+.3f} %"
          f" ({df0 * 6000:+.0f} %/GBn, {dq * 6000:+.0f} %/GBn)")
    assert -0.026 < df0 < -0.024
    assert 0.030 < dq < 0.034


@pytest.mark.parametrize("topology,shape,diff", [
    ("mfb", "lp", False), ("mfb", "bp", False), ("mfb", "hp", False), ("mfb", "lp", True), ("mfb", "bp", True),
    ("sallen-key", "lp", False), ("sallen-key", "bp", False), ("sallen-key", "hp", False),
    ("tow-thomas", "lp", False), ("tow-thomas", "bp", False), ("tow-thomas", "bp", True),
])
@pytest.mark.parametrize("q", [0.707, 2.0])
def test_pair_back_at_w0_and_q(topology, shape, diff, q):
    r = compensate(topology, shape, q, 60.0, diff=diff)
    _, den = TOPOLOGIES[topology].coefficients(shape, r.compensated, 60.0, diff)
    pair = dominant_pair(den)
    assert pair.w0 == pytest.approx(1.0, abs=1e-6)
    assert pair.q == pytest.approx(q, abs=1e-6)


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_dominant_pair_picks_smallest_abs_s(order):
    slow = np.roots(pair_poly(1.0, 0.6))      # |s| 1, Re -0.83
    fast = np.roots(pair_poly(10.0, 20.0))    # |s| 10, Re -0.25: nearer the jw axis, farther from 0
    roots = np.concatenate([slow, fast] if order == "slow first" else [fast, slow])
    pair = dominant_pair(np.real(np.poly(roots)))
    assert pair.w0 == pytest.approx(1.0, rel=1e-9)
    assert pair.q == pytest.approx(0.6, rel=1e-9)
    assert sorted(np.abs(pair.others)) == pytest.approx([10.0, 10.0], rel=1e-9)


def test_dominant_pair_separation_lost():
    den = np.polymul(pair_poly(1.0, 0.707), [1.0, 4.0])    # real pole only 4x out
    with pytest.raises(CompensationError, match="less than 5x"):
        dominant_pair(den)


def test_dominant_pair_rhp_pole():
    den = np.polymul(pair_poly(1.0, 0.707), [1.0, -20.0])  # pole at +20
    with pytest.raises(CompensationError, match="right half-plane"):
        dominant_pair(den)


def test_dominant_pair_smallest_real():
    den = np.polymul(pair_poly(3.0, 0.707), [1.0, 0.5])
    with pytest.raises(CompensationError, match="not a complex pair"):
        dominant_pair(den)


def test_gbn_too_low_for_q():
    """Design B has a pair at Q 1 down to GBn 2 (Table 5.1.3 of the thesis stops at Q 0.75 for GBn 2)."""
    with pytest.raises(CompensationError) as e:
        compensate("mfb", "lp", 1.0, 1.9)
    msg = str(e.value)
    assert "reached GBn 2.0" in msg and "GBn too low for this Q" in msg and "of the requested 1.9" in msg


def test_gbn_too_low_tow_thomas():
    with pytest.raises(CompensationError, match=r"reached GBn [\d.]+ of the requested 0.5"):
        compensate("tow-thomas", "lp", 0.707, 0.5, diff=True)


def test_request_refusals():
    with pytest.raises(ValueError, match="not 'hp'"):      # Sallen-Key has a bandpass now (boxbiq complement)
        compensate("tow-thomas", "hp", 0.707, 60.0)
    with pytest.raises(ValueError, match="above 0.5"):
        compensate("mfb", "lp", 0.5, 60.0)
    with pytest.raises(ValueError, match="design 'A' unknown"):
        compensate("mfb", "lp", 0.707, 60.0, design="A")


BENCH = """
import time
t = time.perf_counter()
from boxbiq.theory import TOPOLOGIES
from boxbiq.compensate import compensate
TOPOLOGIES[{topology!r}].ideal({shape!r}, 0.707, diff={diff})
compensate({topology!r}, {shape!r}, 0.707, 60.0, diff={diff})
t1 = time.perf_counter()
compensate({topology!r}, {shape!r}, 0.9, 45.0, diff={diff})
print(f"{{t1 - t:.3f}} {{time.perf_counter() - t1:.3f}}")
"""


@pytest.mark.parametrize("topology,shape,diff", [
    ("mfb", "lp", False), ("sallen-key", "lp", False), ("tow-thomas", "lp", False), ("tow-thomas", "lp", True),
])
def test_benchmark_synth_sized_call(topology, shape, diff):
    """Printed, not asserted: a cold process (imports, sympy derivation, ideal + compensate), then a warm call."""
    out = subprocess.run([sys.executable, "-c", BENCH.format(topology=topology, shape=shape, diff=diff)],
                         cwd=ROOT, capture_output=True, text=True, check=True,
                         env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    cold, warm = out.stdout.split()
    print(f"\nbenchmark {topology} {shape} diff={diff} Q 0.707 GBn 60: cold {cold} s, warm {warm} s")


def test_synth_path_does_not_import_lcapy():
    code = ("import sys, boxbiq.compensate, boxbiq.theory; "
            "boxbiq.compensate.compensate('mfb', 'lp', 0.707, 60.0); print('lcapy' in sys.modules)")
    out = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True,
                         env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert out.stdout.strip() == "False"


def test_tow_thomas_gain_kept():
    """Rin moves with R12 (review finding R8): |H(0)| = R12/Rin = 2 before and after."""
    r = compensate("tow-thomas", "lp", 0.707, 60.0, diff=True, gain=2.0)
    num, den = tow_thomas.coefficients("lp", r.compensated, 60.0, diff=True)
    assert num[-1] / den[-1] == pytest.approx(2.0, rel=1e-12)
    assert r.compensated["R12"] / r.compensated["Rin"] == pytest.approx(2.0, rel=1e-12)


# ---- each op-amp with its own GB ----

def test_own_gbs_equal_give_the_one_gb_coefficients():
    from boxbiq.theory import tow_thomas
    values = tow_thomas.ideal("lp", 0.707, diff=True)
    one = tow_thomas.coefficients("lp", values, 60.0, diff=True)
    each = tow_thomas.coefficients("lp", values, {"E1": 60.0, "E2": 60.0}, diff=True)
    for a, b in zip(one, each):
        assert np.allclose(a, b, rtol=1e-12, atol=0)


def test_an_ideal_op_amp_is_the_limit_of_a_fast_one():
    from boxbiq.theory import tow_thomas
    values = tow_thomas.ideal("lp", 0.707, diff=True)
    ideal = dominant_pair(tow_thomas.coefficients("lp", values, {"E1": 40.0, "E2": None}, diff=True)[1])
    fast = dominant_pair(tow_thomas.coefficients("lp", values, {"E1": 40.0, "E2": 1e7}, diff=True)[1])
    slow = dominant_pair(tow_thomas.coefficients("lp", values, {"E1": 40.0, "E2": 40.0}, diff=True)[1])
    assert ideal.w0 == pytest.approx(fast.w0, rel=1e-5) and ideal.q == pytest.approx(fast.q, rel=1e-5)
    assert abs(slow.w0 - ideal.w0) > 1e-3


@pytest.mark.parametrize("gbn", [{"E1": 60.0}, {"E1": 60.0, "E2": 60.0, "E3": 60.0}])
def test_own_gbs_must_name_every_op_amp(gbn):
    from boxbiq.theory import tow_thomas
    with pytest.raises(KeyError, match="op-amps are E1, E2"):
        tow_thomas.coefficients("lp", tow_thomas.ideal("lp", 0.707, diff=True), gbn, diff=True)


def test_ratios_of_one_compensate_as_one_gb():
    one = compensate("tow-thomas", "lp", 0.707, 60.0, diff=True)
    each = compensate("tow-thomas", "lp", 0.707, 60.0, diff=True, ratios={"E1": 1.0, "E2": 1.0})
    for name, value in one.compensated.items():
        assert each.compensated[name] == pytest.approx(value, rel=1e-9)


def test_unequal_gbs_place_the_pair_and_differ_from_one_gb():
    from boxbiq.theory import tow_thomas
    got = compensate("tow-thomas", "lp", 0.707, 40.0, diff=True, ratios={"E1": 1.0, "E2": 1.5})
    pair = dominant_pair(tow_thomas.coefficients("lp", got.compensated, {"E1": 40.0, "E2": 60.0}, diff=True)[1])
    assert pair.w0 == pytest.approx(1.0, abs=1e-9) and pair.q == pytest.approx(0.707, abs=1e-9)
    one = compensate("tow-thomas", "lp", 0.707, 40.0, diff=True)
    assert abs(got.compensated["R12"] / one.compensated["R12"] - 1) > 1e-3


@pytest.mark.parametrize("ratios", [{"E1": 1.0, "E2": 0.0}, {"E1": 1.0, "E2": float("nan")}])
def test_ratios_must_be_positive_and_finite(ratios):
    with pytest.raises(ValueError, match="ratios"):
        compensate("tow-thomas", "lp", 0.707, 40.0, diff=True, ratios=ratios)
