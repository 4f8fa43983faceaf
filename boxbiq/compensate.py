"""GB compensation: element values that put the dominant pole pair back on w0 = 1 rad/s and the requested Q
with a one-pole op-amp A(s) = GBn/s.

Two equations (the pair at p = w0 (-1/(2Q) + j sqrt(1 - 1/(4Q^2))), w0 = 1, i.e. D(p) = 0 split into its real and
imaginary parts, as the complex formulation of "Gain-bandwidth compensation of the infinite-gain multiple-feedback
low-pass active RC filter", Chapter 4, section 4.2) in two unknowns. The unknowns are the logarithms of two
scale factors, each applied to a group of elements of the ideal design, so every value stays positive.
Continuation runs from GBn 1e4, starting at the ideal values, down to the requested GBn in geometric steps, each
solve starting from the previous answer extrapolated in log GBn. Residuals are scaled by sum |d_k| |p|^k.
After each step the placed pair must be the dominant pair (dominant_pair), else the step is refused.

Designs (free groups, every other element keeps its ideal value):
  mfb lp "B": Design B of the thesis (Chapter 5, section 5.1, Table 5.1.1): R1 = R2 = R3 = R together, C5n on its
      own, C6n = 1 F.
  mfb bp: R1 and R6 (C2 = C3 = 1).  mfb hp: R5 and R6 (C1 = C2 = C3 = 1).
  sallen-key lp: C1 and C2 (R1 = R2 = 1: resistor level and equal-R kept).  sallen-key hp: R1 and R2 (C1 = C2 = 1).
  sallen-key bp: the input divider R1, R4 together (its ratio, the centre gain, kept), and R2 = R3 together
      (C1 = C2 = 1 and K = 3 kept).
  tow-thomas: Rin, R12, R21 scale together (so |H(0)| = R12/Rin stays), Rq on its own; capacitors and the
      inverter resistors stay. tow-thomas bp "R12-R21-with-Rq-Rin": R12 = R21 together, Rq and Rin together (so
      the centre gain -Rq/Rin stays): for a bandpass whose centre gain boxbiq complement has set.
"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

from .theory import TOPOLOGIES

GBN_START = 1e4
SEPARATION = 5.0          # every other pole at least this many times |pair| out
TOL = 1e-9                # pair w0 and Q, relative, accepted after each step
MAX_STEP = math.log(1.25) # largest continuation step in ln GBn
MIN_STEP = 1e-4           # below this the branch is taken as ended: no pair at the requested GBn
U_LIMIT = math.log(1e6)   # a scale factor past 1e6 or 1e-6 is taken as the branch leaving the useful range

DESIGNS = {
    ("mfb", "lp"): {"B": (("R1", "R2", "R3"), ("C5",))},
    ("mfb", "bp"): {"R1-R6": (("R1",), ("R6",)),
                    # diff only (R5 is the input divider's leg to ground): the divider's ratio, and so the
                    # centre gain that complement set, stays
                    "R1R5-R6": (("R1", "R5"), ("R6",))},
    ("mfb", "hp"): {"R5-R6": (("R5",), ("R6",))},
    ("sallen-key", "lp"): {"C1-C2": (("C1",), ("C2",))},
    ("sallen-key", "bp"): {"Rp-R": (("R1", "R4"), ("R2", "R3"))},
    ("sallen-key", "hp"): {"R1-R2": (("R1",), ("R2",))},
    ("tow-thomas", "lp"): {"scale-Rq": (("Rin", "R12", "R21"), ("Rq",))},
    ("tow-thomas", "bp"): {"scale-Rq": (("Rin", "R12", "R21"), ("Rq",)),
                           "R12-R21-with-Rq-Rin": (("R12", "R21"), ("Rq", "Rin"))},
}


class CompensationError(ValueError):
    """No compensated design: the message names the GBn reached and why."""


@dataclass
class Pair:
    w0: float
    q: float
    others: np.ndarray       # every other pole


@dataclass
class Step:
    gbn: float
    scale: tuple             # the two scale factors on the ideal values
    w0: float                # dominant pair after the step
    q: float
    nfev: int


@dataclass
class Result:
    topology: str
    shape: str
    q: float
    gbn: float
    design: str
    ideal: dict
    compensated: dict
    steps: list = field(default_factory=list)


def dominant_pair(den):
    """The complex pair of smallest |s| of the polynomial den (highest power first).

    Every other pole must be at least SEPARATION times farther out and in the left half-plane, and the pair
    itself in the left half-plane, else CompensationError.
    """
    roots = np.roots(np.asarray(den, dtype=float))
    if len(roots) < 2:
        raise CompensationError("fewer than two poles: no pair")
    roots = roots[np.argsort(np.abs(roots), kind="stable")]
    p1, p2 = roots[0], roots[1]
    mag = abs(p1)
    if not (abs(p1.imag) > 1e-12 * mag and abs(p1 - np.conj(p2)) <= 1e-6 * mag):
        raise CompensationError(f"the poles of smallest |s| ({p1:.6g}, {p2:.6g}) are not a complex pair")
    if p1.real >= 0:
        raise CompensationError(f"the dominant pair ({p1:.6g}) is not in the left half-plane")
    others = roots[2:]
    for p in others:
        if p.real >= 0:
            raise CompensationError(f"pole {p:.6g} is in the right half-plane")
        if abs(p) < SEPARATION * mag:
            raise CompensationError(
                f"pole {p:.6g} is only {abs(p) / mag:.4g}x |pair| ({mag:.6g}) out, less than {SEPARATION:g}x"
            )
    w0 = float(mag)
    return Pair(w0=w0, q=w0 / (-2.0 * float(p1.real)), others=others)


def _values(ideal, groups, u):
    values = dict(ideal)
    for group, ui in zip(groups, u):
        for name in group:
            values[name] = ideal[name] * math.exp(ui)
    return values


def _residual(den_of, ideal, groups, gbn, target):
    def f(u):
        if np.max(np.abs(u)) > 2 * U_LIMIT:
            return [1.0, 1.0]     # far out of range: the largest scaled residual
        den = den_of(_values(ideal, groups, u), gbn)
        powers = target ** np.arange(len(den) - 1, -1, -1)
        d = np.dot(den, powers) / np.dot(np.abs(den), np.abs(powers))
        return [d.real, d.imag]
    return f


def compensate(topology, shape, q, gbn, diff=False, design=None, start=None, ratios=None, **choices):
    """Compensated normalised values (w0 = 1 rad/s) for the one-pole op-amp of gain-bandwidth gbn (= GB/w0).

    start: the ideal values to move from (every element of the topology), such as lp1m's whole-unit values;
    without it, the topology's ideal() with choices (Tow-Thomas: gain, c).
    ratios: each op-amp's GBn over gbn, where the op-amps differ (every op-amp named); gbn is then the
    GBn of the op-amps at ratio 1, and the continuation moves all of them together.
    """
    mod = TOPOLOGIES[topology]
    if shape not in mod.SHAPES:
        raise ValueError(f"{topology} gives {', '.join(mod.SHAPES)}, not {shape!r}")
    if not q > 0.5:
        raise ValueError(f"Q must be above 0.5 for a complex pair, got {q}")
    if not gbn > 0:
        raise ValueError(f"GBn must be positive, got {gbn}")
    designs = DESIGNS[(topology, shape)]
    if design is None:
        design = next(iter(designs))
    if design not in designs:
        raise ValueError(f"{topology} {shape}: design {design!r} unknown; known: {', '.join(designs)}")
    groups = designs[design]
    names = set(mod.elements(shape, diff))
    missing = sorted({n for group in groups for n in group} - names)
    if missing:
        raise ValueError(f"{topology} {shape}{' diff' if diff else ''}: design {design!r} moves {', '.join(missing)}, "
                         "which this circuit does not have")
    if start is None:
        ideal = mod.ideal(shape, q, diff=diff, **choices)
    else:
        names = list(mod.elements(shape, diff))
        if sorted(start) != sorted(names) or choices:
            raise ValueError(f"start must give exactly {', '.join(names)} and no choices")
        if not all(math.isfinite(v) and v > 0 for v in start.values()):
            raise ValueError("start values must be finite and above 0")
        ideal = {n: float(start[n]) for n in names}

    if ratios is not None:
        if not all(isinstance(r, (int, float)) and math.isfinite(r) and r > 0 for r in ratios.values()):
            raise ValueError(f"ratios must be finite and above 0, got {ratios}")

    def den_of(values, g):
        if ratios is None:
            return mod.coefficients(shape, values, g, diff)[1]
        return mod.coefficients(shape, values, {name: g * r for name, r in ratios.items()}, diff)[1]

    compensated, steps = place(den_of, ideal, groups, q, gbn, f"{topology} {shape} Q {q:g}", design)
    return Result(topology=topology, shape=shape, q=q, gbn=gbn, design=design, ideal=ideal,
                  compensated=compensated, steps=steps)


def place(den_of, ideal, groups, q, gbn, label, design):
    """(values, steps): the two groups of ideal scaled so that den_of(values, gbn) has its dominant pair on
    w0 = 1 and Q; label and design name the circuit in the errors."""
    target = complex(-1 / (2 * q), math.sqrt(1 - 1 / (4 * q * q)))

    def solve_at(g, u0):
        sol = optimize.root(_residual(den_of, ideal, groups, g, target), u0, method="hybr",
                            options={"xtol": 1e-13})
        u = sol.x
        # judged by the residual, not sol.success: hybr flags "no progress" once already at machine precision
        if not np.all(np.isfinite(sol.fun)) or np.max(np.abs(sol.fun)) > 1e-12 or np.max(np.abs(u)) > U_LIMIT:
            return None, sol.nfev, "the two equations have no solution near the last step (branch ends)"
        den = den_of(_values(ideal, groups, u), g)
        try:
            pair = dominant_pair(den)
        except CompensationError as e:
            return None, sol.nfev, f"the placed pair is not dominant: {e}"
        if abs(pair.w0 - 1) > TOL or abs(pair.q / q - 1) > TOL:
            return None, sol.nfev, (f"the dominant pair is at w0 = {pair.w0:.6g}, Q = {pair.q:.6g}, "
                                    "not the placed one")
        return (u, pair), sol.nfev, ""

    steps = []
    x_end = math.log(gbn)
    g_start = max(GBN_START, gbn)
    x = math.log(g_start)
    got, nfev, why = solve_at(g_start, np.zeros(2))
    if got is None:
        raise CompensationError(f"{label}: no start at GBn {g_start:.6g}: {why}")
    u, pair = got
    steps.append(Step(g_start, tuple(float(a) for a in np.exp(u)), pair.w0, pair.q, nfev))
    hist = [(x, u)]
    h = MAX_STEP
    while x > x_end:
        x_try = max(x - h, x_end)
        if len(hist) >= 2:      # secant predictor in ln GBn
            (xa, ua), (xb, ub) = hist[-2], hist[-1]
            u0 = ub + (ub - ua) * (x_try - xb) / (xb - xa)
        else:
            u0 = hist[-1][1]
        g_try = gbn if x_try == x_end else math.exp(x_try)
        got, nfev, why = solve_at(g_try, u0)
        if got is None:
            h /= 2
            if h < MIN_STEP:
                raise CompensationError(
                    f"{label}: reached GBn {math.exp(x):.6g} of the requested {gbn:g}, "
                    f"then {why}; GBn too low for this Q with design {design}"
                )
            continue
        u, pair = got
        x = x_try
        hist.append((x, u))
        steps.append(Step(g_try, tuple(float(a) for a in np.exp(u)), pair.w0, pair.q, nfev))
        h = min(MAX_STEP, h * 2)
    return _values(ideal, groups, hist[-1][1]), steps
