"""benches/post/fit_pair.py against responses whose pair is known (tests/cases/fit/, cases.toml).

fit_pair runs as signoff runs a post-script: its own process, its figures read back from stdout.
"""

from __future__ import annotations

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import hand_poles
import rational_fit

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "fit_pair.py"
CASES = ROOT / "tests" / "cases" / "fit"
TABLE = tomllib.loads((CASES / "cases.toml").read_text())["case"]
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)$")


def run_fit(path, *extra, python=sys.executable, env=None):
    """(exit code, figures, stdout, stderr); every stdout line must be a figure."""
    done = subprocess.run([python, str(SCRIPT), str(path), *extra], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, env=env)
    figures = {}
    for line in done.stdout.splitlines():
        m = FIGURE.match(line)
        assert m, f"not a 'name = number' line: {line!r}"
        figures[m.group(1)] = float(m.group(2))
    return done.returncode, figures, done.stdout, done.stderr


def by_file(name):
    return next(case for case in TABLE if case["file"] == name)


def load_module():
    spec = importlib.util.spec_from_file_location("fit_pair", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("case", TABLE, ids=[c["file"] for c in TABLE])
def test_case(case):
    extra = ["--f0-pred", repr(case["f0_pred_hz"])] if "f0_pred_hz" in case else []
    code, figures, out, err = run_fit(CASES / case["file"], *extra)
    print(f"{case['file']}: exit {code}, {out.strip() or err.strip()}".replace("\n", ", "))
    assert code == case["exit"], f"exit {code}, expected {case['exit']} ({case['about']}):\n{out}{err}"
    if case["exit"]:
        assert out == "", f"a failed fit printed figures:\n{out}"
        assert case["message"] in err, f"stderr does not say {case['message']!r}:\n{err}"
        assert err.startswith("fit_pair: error: ")
        return
    assert err == ""
    tol = case["tol_pct"] / 100
    f0_err = figures["f0_hz"] / case["f0_true_hz"] - 1
    q_err = figures["q"] / case["q_true"] - 1
    assert abs(f0_err) <= tol, f"f0 {figures['f0_hz']:.7g} Hz, pair {case['f0_true_hz']:.7g} Hz ({100 * f0_err:+.4f} %)"
    assert abs(q_err) <= tol, f"q {figures['q']:.7g}, pair {case['q_true']:.7g} ({100 * q_err:+.4f} %)"
    assert figures["fit_rms"] <= 0.01
    if "fit_rms" in case:
        assert figures["fit_rms"] == pytest.approx(case["fit_rms"], rel=0.01)
    if "window_points" in case:
        assert figures["window_points"] == case["window_points"]
    if "f0_pred_hz" in case:
        assert figures["f0_err_pct"] == pytest.approx(100 * (figures["f0_hz"] / case["f0_pred_hz"] - 1), abs=1e-6)
    else:
        assert "f0_err_pct" not in figures
    assert {"gain_fit_db", "f0_90_hz", "q_peak", "tau_s", "window_points"} <= set(figures)


def test_missing_file(tmp_path):
    code, figures, out, err = run_fit(tmp_path / "ac.txt", "--f0-pred", "1e6")
    assert code == 2 and out == ""
    assert "no such file" in err


def test_zero_byte_file(tmp_path):
    (tmp_path / "ac.txt").write_text("")
    code, figures, out, err = run_fit(tmp_path / "ac.txt", "--f0-pred", "1e6")
    assert code == 2 and out == ""
    assert "no data rows" in err


def test_window_off_the_sweep():
    """An f0_pred far from the sweep leaves the window empty."""
    code, figures, out, err = run_fit(CASES / "tt_gbn60.txt", "--f0-pred", "1e9")
    assert code == 1 and out == ""
    assert "0 points in the window" in err


@pytest.mark.parametrize("bad", ["0", "-1e6", "nan"])
def test_bad_f0_pred(bad):
    code, figures, out, err = run_fit(CASES / "tt_gbn60.txt", f"--f0-pred={bad}")
    assert code == 1 and out == ""
    assert "not a positive frequency" in err


def test_system_python3():
    """signoff's post line calls python3: the system one has numpy but no scipy."""
    python3 = shutil.which("python3", path="/usr/local/bin:/usr/bin:/bin:" + os.environ.get("PATH", ""))
    assert python3, "no python3 on PATH: the post-script can't run"
    code, figures, out, err = run_fit(CASES / "tt_gbn60.txt", "--f0-pred", "1e6", python=python3)
    assert code == 0, err
    _, venv_figures, _, _ = run_fit(CASES / "tt_gbn60.txt", "--f0-pred", "1e6")
    assert figures == pytest.approx(venv_figures, rel=1e-7)


def test_signoff_dir(tmp_path):
    """A relative FILE is read from $SIGNOFF_DIR, where the deck wrote it."""
    shutil.copy(CASES / "tt_gbn60.txt", tmp_path / "ac.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    code, figures, out, err = run_fit("ac.txt", "--f0-pred", "1e6", env=env)
    assert code == 0, err
    case = by_file("tt_gbn60.txt")
    print(f"f0 {figures['f0_hz']:.7g} Hz from $SIGNOFF_DIR, pair {case['f0_true_hz']:.7g} Hz")
    assert figures["f0_hz"] == pytest.approx(case["f0_true_hz"], rel=case["tol_pct"] / 100)
    assert figures["q"] == pytest.approx(case["q_true"], rel=case["tol_pct"] / 100)


def test_against_scipy():
    """Second method: scipy's least_squares on the same model and window, with the numerator among its
    unknowns, finds the same minimum."""
    from scipy.optimize import least_squares

    fit_pair = load_module()
    freq, h = fit_pair.read_wrdata(CASES / "tt_gbn60.txt")
    got = fit_pair.fit(freq, h, 1e6)
    inside = (freq >= 0.2e6) & (freq <= 2e6)
    f, hw = freq[inside], h[inside]

    # in MHz: in Hz the finite-difference Jacobian stops short of the minimum
    def residual(x):
        f0_mhz, q, *numerator = x
        s = 2j * math.pi * f / 1e6
        w0 = 2 * math.pi * f0_mhz
        n = sum(c * (s / (2 * math.pi)) ** k for k, c in enumerate(numerator))
        r = (n / (s ** 2 / w0 ** 2 + s / (w0 * q) + 1) - hw) / np.abs(hw)
        return np.concatenate([r.real, r.imag])

    ref = least_squares(residual, [1.0, 0.7, 1.0, 0.0, 0.0, 0.0], xtol=1e-15, ftol=1e-15, gtol=1e-15)
    assert ref.success
    print(f"fit_pair f0 {got['f0_hz']:.9g} Hz q {got['q']:.9g}; scipy f0 {ref.x[0] * 1e6:.9g} Hz q {ref.x[1]:.9g}")
    assert got["f0_hz"] == pytest.approx(ref.x[0] * 1e6, rel=1e-7)
    assert got["q"] == pytest.approx(ref.x[1], rel=1e-7)
    assert got["gain_fit_db"] == pytest.approx(20 * math.log10(abs(ref.x[2])), abs=1e-6)
    assert got["tau_s"] == pytest.approx(-ref.x[3] / ref.x[2] / (2 * math.pi * 1e6), rel=1e-5)
    assert got["fit_rms"] == pytest.approx(math.sqrt(np.sum(ref.fun ** 2) / inside.sum()), rel=1e-6)


def test_phase_90_against_hand():
    """f0_90_hz against the -90 degree point of the exact quartic, found by bisection."""
    from scipy.optimize import brentq

    case = TABLE[0]
    assert case["file"] == "tt_gbn60.txt"
    num, den = hand_poles.tow_thomas({"Rin": 1, "R12": 1, "R21": 1, "Rq": 1 / math.sqrt(2), "C1": 1, "C2": 1}, 60)
    phase = lambda w: np.unwrap(np.angle(hand_poles.response(num, den, np.linspace(1e-3, w, 2000))))[-1] + math.pi / 2
    w90 = brentq(phase, 0.5, 1.5, xtol=1e-12)
    code, figures, out, err = run_fit(CASES / case["file"], "--f0-pred", "1e6")
    assert code == 0, err
    assert figures["f0_90_hz"] == pytest.approx(w90 * 1e6, rel=2e-4)


BLOCK_RESPONSES = ["lp1m_tt", "lp1m_ss_hot"]


@pytest.mark.parametrize("name", BLOCK_RESPONSES)
def test_block_against_vector_fitting(name):
    """Second method on the extracted block's own response: the pair of a vector fit with 8 poles over
    10 kHz .. 30 MHz, where that fit follows the response within 1e-6. f0_pred is the bench's own, from
    the replica file of the same run."""
    fit_pair = load_module()
    sys.path.insert(0, str(SCRIPT.parent))
    import ac_figures

    folder = ROOT / "tests" / "cases" / "ac"
    freq, h = fit_pair.read_wrdata(folder / f"{name}_h.txt")
    f0_pred = ac_figures.f0_pred(ac_figures.read_raw(folder / f"{name}_raw.txt"))
    got = fit_pair.fit(freq, h, f0_pred)
    band = freq <= 30e6
    poles, rms = rational_fit.vector_fit(freq[band], h[band], 8)
    f0, q = rational_fit.dominant_pair(poles)
    print(f"{name}: fit_pair f0 {got['f0_hz']:.8g} Hz q {got['q']:.6f}; vector fit f0 {f0:.8g} Hz q {q:.6f} "
          f"(rms {rms:.1e})")
    assert rms < 1e-6
    assert got["f0_hz"] == pytest.approx(f0, rel=1e-4)
    assert got["q"] == pytest.approx(q, rel=1e-4)


def test_no_convergence_is_refused():
    """A fit that runs out of iterations gives no figure."""
    fit_pair = load_module()
    fit_pair.ITERATIONS = 1
    freq, h = fit_pair.read_wrdata(CASES / "zero_pair_ss_hot.txt")
    with pytest.raises(fit_pair.FitError, match="did not converge"):
        fit_pair.fit(freq, h, by_file("zero_pair_ss_hot.txt")["f0_pred_hz"])


def test_tau_against_hand():
    """tau_s is -n1/n0: for a pair times (1 + s/z1)(1 - s/z2) exactly -(1/z1 - 1/z2)."""
    code, figures, out, err = run_fit(CASES / "zeros_2200khz_10mhz.txt", "--f0-pred", "1e6")
    assert code == 0, err
    hand = -(1 / (2 * math.pi * 2.2e6) - 1 / (2 * math.pi * 10e6))
    print(f"tau_s {figures['tau_s']:.6e} s, hand {hand:.6e} s")
    assert figures["tau_s"] == pytest.approx(hand, rel=1e-6)
