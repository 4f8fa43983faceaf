"""f0 and Q of the dominant pole pair of a lowpass, fitted to an ngspice AC response.

    python3 benches/post/fit_pair.py FILE [--f0-pred HZ]

FILE is what ngspice's `wrdata FILE h` writes for one complex vector h of an AC plot (the differential
response, e.g. `let h = (v(outp) - v(outn))/(v(inp) - v(inn))`): one row per frequency point, exactly
three numbers:

    frequency_hz  real(h)  imag(h)

with frequency strictly increasing and above zero. Blank lines and lines starting with '#' are skipped.
Anything else is refused: two or more vectors (six or more columns), `set wr_singlescale`,
`set wr_vecnames` headers, text, NaN or Inf. A relative FILE is read from $SIGNOFF_DIR when that is set
(signoff starts a post-script in the project's root, but the deck writes in its run folder).

The fit is least squares on the complex response, each point weighted by 1/|h| (relative residual), of

    H(s) = (n0 + n1 s + n2 s^2 + n3 s^3) / (s^2/w0^2 + s/(w0 Q) + 1)

over 0.2 .. 2 x f0_pred. The cubic numerator stands for all that lies far above the pair: the op-amps'
second poles, the GB poles of the integrators and zeros such as the pair that the extracted lp1m has at
12 to 19 MHz, one in each half-plane. A delay in its place would follow only their phase, and their lift
of |h| near f0 would be read as a higher f0 and a lower Q (about +1 % at lp1m's ss_hot). For a given pair
the numerator is linear least squares, so the solver (Levenberg-Marquardt on numpy alone, so that the
system python3 without scipy can run it as signoff's post-script) moves only w0 and Q. Without --f0-pred
the window is centred on the -90 degree point first, then on the fitted f0 until the window no longer
changes. A zero of the fitted numerator inside the window is refused, because there the numerator and
the pair can trade a pole for a zero.

Printed, one "name = number" line each, SI:
    f0_hz          the fitted pair's f0
    q              the fitted pair's Q
    gain_fit_db    20 log10 |n0|: |H(0)| of the fitted model, extrapolated from the window, so it is not
                   the response's own gain at a low frequency (ac_figures.py prints that as gain_db)
    fit_rms        relative rms residual over the window, a fraction (0.01 is 1 %)
    tau_s          the numerator's delay at low frequency, -n1/n0
    window_points  points in the fit's window
    f0_90_hz       for comparison only: where the phase (against 0 or 180 deg at the lowest point)
                   crosses -90 deg, interpolated in log f
    q_peak         for comparison only: |h| at f0_90_hz over |h| at the lowest frequency point
    f0_err_pct     100 (f0_hz / f0_pred - 1), only with --f0-pred

Exit 0 with the figures; otherwise no figure at all, a message on stderr, and exit 2 for a file that
is missing, empty or garbled, or exit 1 for a response that can't be fitted: fewer than MIN_POINTS
points in the window, fit_rms above FIT_RMS_MAX, no convergence, a fitted f0 outside the window, a zero of
the numerator inside the window, or a value that is not finite.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

FIT_RMS_MAX = 0.01
MIN_POINTS = 10          # 20 real equations for 6 unknowns
NUMERATOR_ORDER = 3
ITERATIONS = 200
STEP_LOG = 1e-7         # finite-difference step of log w0 and log Q
WINDOW = (0.2, 2.0)      # x f0_pred
COLUMNS = 3


class FileError(ValueError):
    """The response file is missing, empty or not a one-vector AC wrdata file."""


class FitError(ValueError):
    """The response is read, but its dominant pair can't be given."""


def read_wrdata(path: str | os.PathLike) -> tuple[np.ndarray, np.ndarray]:
    """(frequency_hz, h) of a one-vector AC wrdata file; refuses any other layout."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FileError(f"{path}: no such file (did the deck run its wrdata?)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FileError(f"{path}: can't be read as text: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != COLUMNS:
            raise FileError(f"{path}:{number}: {len(words)} columns, expected {COLUMNS} "
                            "(frequency, real, imaginary of one vector, no header)")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FileError(f"{path}:{number}: not a number: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FileError(f"{path}:{number}: a value is not finite: {line.strip()[:60]!r}")
        rows.append(values)
    if not rows:
        raise FileError(f"{path}: holds no data rows")
    data = np.array(rows)
    freq = data[:, 0]
    if freq[0] <= 0:
        raise FileError(f"{path}: first frequency {freq[0]:g} Hz is not above zero (not an AC sweep)")
    step = np.diff(freq)
    if np.any(step <= 0):
        row = int(np.argmax(step <= 0)) + 2
        raise FileError(f"{path}: frequency does not increase at data row {row} "
                        "(two plots or vectors in one file?)")
    h = data[:, 1] + 1j * data[:, 2]
    if np.any(h == 0):
        raise FileError(f"{path}: the response is exactly zero at some point")
    return freq, h


def phase_90(freq: np.ndarray, h: np.ndarray) -> tuple[float, float]:
    """(f0_90_hz, q_peak): the -90 degree point and |h| there over |h| at the lowest point."""
    ref = 1.0 if h[0].real >= 0 else -1.0
    phase = np.unwrap(np.angle(ref * h))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    below = np.nonzero(phase <= -np.pi / 2)[0]
    if below.size == 0 or below[0] == 0:
        return math.nan, math.nan
    i = below[0]
    lf = np.log(freq[i - 1:i + 1])
    t = (-np.pi / 2 - phase[i - 1]) / (phase[i] - phase[i - 1])
    f90 = math.exp(lf[0] + t * (lf[1] - lf[0]))
    lmag = np.log(np.abs(h[i - 1:i + 1]))
    mag90 = math.exp(lmag[0] + t * (lmag[1] - lmag[0]))
    return f90, mag90 / abs(h[0])


def _project(p: np.ndarray, u: np.ndarray, h: np.ndarray, weight: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """(weighted residual, numerator n0..n3) of the best numerator for the pair p = (log w0, log Q)."""
    a, b = p
    s = 1j * u
    d = 1 + s ** 2 * math.exp(-2 * a) + s * math.exp(-a - b)
    basis = np.stack([s ** n / d for n in range(NUMERATOR_ORDER + 1)], axis=1) * weight[:, None]
    target = h * weight
    matrix = np.concatenate([basis.real, basis.imag])
    rhs = np.concatenate([target.real, target.imag])
    numerator, *_ = np.linalg.lstsq(matrix, rhs, rcond=None)
    return matrix @ numerator - rhs, numerator


def _start(u: np.ndarray, h: np.ndarray, weight: np.ndarray) -> np.ndarray:
    """A first pair from the linear fit h (1 + d1 s + d2 s^2 + d3 s^3) = K, else w0 at the window's centre."""
    s = 1j * u
    for order in (3, 2):
        cols = [np.ones_like(h)] + [-h * s ** n for n in range(1, order + 1)]
        a = np.stack(cols, axis=1) * weight[:, None]
        rhs = h * weight
        sol, *_ = np.linalg.lstsq(np.concatenate([a.real, a.imag]), np.concatenate([rhs.real, rhs.imag]),
                                  rcond=None)
        roots = np.roots(np.concatenate([sol[1:][::-1], [1.0]]))
        pair = [r for r in roots if r.imag > 0 and r.real < 0]
        if pair:
            r = min(pair, key=abs)
            return np.array([math.log(abs(r)), math.log(abs(r) / (-2 * r.real))])
    return np.array([0.0, math.log(1 / math.sqrt(2))])


def _levenberg_marquardt(p, u, h, weight):
    """(pair, numerator, cost, converged) over the two log parameters, the numerator projected out."""
    r, numerator = _project(p, u, h, weight)
    cost = r @ r
    lam = 1e-3
    for _ in range(ITERATIONS):
        jacobian = np.empty((r.size, p.size))
        for i in range(p.size):
            shifted = p.copy()
            shifted[i] += STEP_LOG
            jacobian[:, i] = (_project(shifted, u, h, weight)[0] - r) / STEP_LOG
        jtj = jacobian.T @ jacobian
        g = jacobian.T @ r
        while True:
            step = np.linalg.solve(jtj + lam * np.diag(np.diag(jtj) + 1e-300), -g)
            trial = p + step
            if np.any(np.abs(trial) > 50):
                lam *= 10
                if lam > 1e12:
                    return p, numerator, cost, False
                continue
            r_trial, n_trial = _project(trial, u, h, weight)
            cost_trial = r_trial @ r_trial
            if cost_trial <= cost:
                break
            lam *= 10
            if lam > 1e12:
                return p, numerator, cost, True   # no step lowers the cost: a minimum
        drop = cost - cost_trial
        p, r, numerator, cost = trial, r_trial, n_trial, cost_trial
        lam = max(lam / 10, 1e-12)
        if np.all(np.abs(step) <= 1e-12 * (1 + np.abs(p))) or drop <= 1e-16 * cost:
            return p, numerator, cost, True
    return p, numerator, cost, False


def fit(freq: np.ndarray, h: np.ndarray, f0_pred: float | None = None) -> dict[str, float]:
    """The figures of the module's docstring; raises FitError."""
    f90, q_peak = phase_90(freq, h)
    if f0_pred is not None:
        if not (math.isfinite(f0_pred) and f0_pred > 0):
            raise FitError(f"f0_pred {f0_pred!r} is not a positive frequency")
        ref = f0_pred
    elif math.isfinite(f90):
        ref = f90
    else:
        raise FitError("the phase never crosses -90 degrees and no --f0-pred is given: no window to fit in")
    picked = None
    for _ in range(10):
        inside = (freq >= WINDOW[0] * ref) & (freq <= WINDOW[1] * ref)
        count = int(inside.sum())
        if count < MIN_POINTS:
            raise FitError(f"{count} points in the window {WINDOW[0] * ref:.6g} .. {WINDOW[1] * ref:.6g} Hz, "
                           f"at least {MIN_POINTS} needed (a finer or wider sweep)")
        if picked is not None and np.array_equal(inside, picked):
            break
        picked = inside
        u = freq[inside] / ref
        hw = h[inside]
        weight = 1 / np.abs(hw)
        p, numerator, cost, converged = _levenberg_marquardt(_start(u, hw, weight), u, hw, weight)
        if not converged:
            raise FitError("the least-squares fit did not converge")
        fit_ref, fit_count = ref, count
        if f0_pred is not None:
            break
        ref = math.exp(p[0]) * ref
    a, b = p
    ref, count = fit_ref, fit_count
    f0 = math.exp(a) * ref
    figures = {name: float(value) for name, value in {
        "f0_hz": f0,
        "q": math.exp(b),
        "gain_fit_db": 20 * math.log10(abs(numerator[0])) if numerator[0] != 0 else -math.inf,
        "fit_rms": math.sqrt(cost / count),
        "tau_s": -numerator[1] / numerator[0] / (2 * math.pi * ref) if numerator[0] != 0 else math.nan,
        "window_points": float(count),
        "f0_90_hz": f90,
        "q_peak": q_peak,
    }.items()}
    if f0_pred is not None:
        figures["f0_err_pct"] = 100 * (f0 / f0_pred - 1)
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise FitError(f"not finite: {', '.join(bad)} (no -90 degree point in the sweep?)")
    if not WINDOW[0] * ref <= f0 <= WINDOW[1] * ref:
        raise FitError(f"the fitted f0 {f0:.6g} Hz is outside the window {WINDOW[0] * ref:.6g} .. "
                       f"{WINDOW[1] * ref:.6g} Hz")
    if figures["fit_rms"] > FIT_RMS_MAX:
        raise FitError(f"fit rms residual {100 * figures['fit_rms']:.3f} % over the window, above "
                       f"{100 * FIT_RMS_MAX:g} %: the response is not one pole pair with far poles and zeros")
    zeros = np.roots(np.trim_zeros(numerator[::-1], "f")) if np.any(numerator[1:]) else np.array([])
    near = min(zeros, key=abs) if zeros.size else None
    if near is not None and abs(near) <= WINDOW[1]:
        raise FitError(f"a zero of the fitted numerator at {abs(near) * ref:.6g} Hz, inside the window "
                       f"{WINDOW[0] * ref:.6g} .. {WINDOW[1] * ref:.6g} Hz: the numerator takes part of the pair")
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="fit_pair.py", description=__doc__.splitlines()[0])
    parser.add_argument("file", help="ngspice wrdata file: frequency, real, imaginary of one vector")
    parser.add_argument("--f0-pred", type=float, metavar="HZ", help="predicted f0; the window is 0.2 .. 2 x this")
    args = parser.parse_args(argv)
    path = Path(args.file)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    try:
        freq, h = read_wrdata(path)
    except FileError as error:
        print(f"fit_pair: error: {error}", file=sys.stderr)
        return 2
    try:
        figures = fit(freq, h, args.f0_pred)
    except FitError as error:
        print(f"fit_pair: error: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
