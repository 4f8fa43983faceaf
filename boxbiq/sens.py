"""w0 and Q errors of a biquad's dominant pair against 1/A, for a frequency-independent op-amp gain A.

    from boxbiq import sens
    one = sens.study("mfb", "bp", mfb.ideal("bp", 2.0))                  # one op-amp of gain A
    two = sens.study("mfb", "bp", mfb.ideal("bp", 2.0), composite=True)  # each op-amp a composite of two
    one.slope_w0, two.slope_q      # about 1, about 2
    sens.plot([one, two], "build/sens.png")

"Second-order Active Filter (Biquad)" (Advanced Analog IC Design for Communications, T.-H. Kuo), sections
"Multiamplifier Biquads" and "Multiamplifier Biquads vs. SABs": with a composite amplifier dw0/w0 and dQ/Q go
as |1/A(jw0)|^2, against |1/A(jw0)| for a single-amplifier biquad. Here A is a plain number (no GB/s), so the
laws are slopes 1 and 2 of log|error| against log(1/A).

The study solves the topology's own netlist (boxbiq/theory) with circuit.solve: its op-amp equation
s V(out) = GBn (V+ - V-) with GBn = A s is V(out) = A (V+ - V-). Errors are against the same values with ideal
op-amps, worked in mpmath at DPS digits, so that 1e-10 is resolved at A = 1e5.

Composite amplifiers (two op-amps of gain A each, nothing on the composite's inputs), chosen by how the
op-amp is used, as "Gain-bandwidth compensation of the infinite-gain multiple-feedback low-pass active RC
filter", Chapter 2, section 2.3 describes active compensation (an active network in place of a passive one,
the two op-amps matched):

  inverting (V+ at ground: MFB, Tow-Thomas):  Ea m 0 opamp 0 inn ; Eb out 0 opamp m inn
      A1 amplifies the input, A2 adds its output to the input once more: A_c = A2 (1 + A1), 1/A_c = 1/A^2
      at first order. With A = GB/s it is GB (GB + s)/s^2: the zero at GB keeps a loop round it stable.
  follower (V- at the output: unity-gain Sallen-Key):  Ea m 0 opamp out m ; Eb out 0 opamp inp m
      A2 drives, A1 buffers the output into A2's V- (an active feedback path in place of the wire):
      gain A2 (1 + A1)/(1 + A1 + A1 A2), error (1 + A1 - A2)/(1 + A1 + A1 A2): 1/A^2 only while A1 = A2.
      With A = GB/s it is GB (s + GB)/(s^2 + s GB + GB^2).

  non-inverting at gain K (V- on a divider of two resistors, Rf to the output and Rg to ground: the
  Sallen-Key bandpass, K = 3):  the divider stays, and a copy of it (Rf from the output to k, Rg from k to m)
  takes A2's V-:  Ea m 0 opamp x inp ; Eb out 0 opamp inp k
      A2 drives as before, but the foot of its divider is m, not ground. A1 compares the first divider's tap
      x (out/K) with the input and moves the foot until the two agree, so it nulls A2's own gain error.
      Gain K A2 (A1 (K - 1) + K)/(A1 A2 (K - 1) + K A2 + K^2), error K^2/(A1 A2 (K - 1) + K A2 + K^2):
      1/(A1 A2) whether or not A1 = A2, K^2/((K - 1) A^2) at first order when matched (4.5/A^2 at K = 3).
      It needs the two dividers matched instead: with the copy at gain K' the error gains
      (K - K')/((K' - 1) A1) at first order. With A = GB/s it is GB ((K - 1) GB + K s)/(K^2 s^2 + K GB s +
      (K - 1) GB^2), a pair of Q sqrt(K - 1) (1.41 at K = 3). At K = 1 the copy shorts A2's V- to the output
      and A1 drives nothing, which is why the follower has its own composite.

composite_gains() derives all three in sympy. Of the networks of two op-amps and at most one resistive
divider (scripts/composite_search.py tries them all), the only ones whose gain depends on V+ - V- alone and
whose 1/A_c starts at 1/A^2 are the open-loop cascade, A_c = A1 A2, with or without an attenuator; with
A = GB/s that is GB^2/s^2, which no loop round it survives. Hence a composite for each use, not a composite
op-amp. scripts/composite_gain_search.py lists 56 networks of two op-amps, the amplifier's own divider and
one more divider whose gain is exactly K with ideal op-amps and K (1 - c/A^2) with A1 = A2. The one above
(listed twice, the copy's ends swapped) is the only one that keeps its first-order error at zero with
A1 != A2 and stays stable with A = GB/s. The other stable ones need matched op-amps, for example A1 as a
gain-K amplifier of x through a copy from m to ground with A2's V- on that copy (c = K^2). The one chosen is
an active-compensated non-inverting amplifier in the sense of "Gain-bandwidth compensation of the
infinite-gain multiple-feedback low-pass active RC filter", Chapter 2, section 2.3. Its Figure 2.3.2(a) is
not drawn in the copy at hand, so this is not claimed to be that circuit. An op-amp used in none of the
three ways is refused.

The unity-gain Sallen-Key lowpass keeps w0 at any gain of its follower (w0^2 = 1/(R1 R2 C1 C2)), and the
Sallen-Key bandpass at any K (w0^2 = (1/R)(1/Rp + 1/R)), so their slope_w0 is None and the study says why.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from .theory import TOPOLOGIES, circuit

GAINS = tuple(float(a) for a in np.logspace(2, 5, 13))   # 1e2 .. 1e5, four a decade
DPS = 50                  # mpmath digits: the composite's 1e-10 at A = 1e5 by 40 digits
STILL = 1e-30             # |error| below this at every gain: the figure does not move with A
SEPARATION = 5.0          # any other pole this many times |pair| out, as compensate.dominant_pair

COMPOSITE_INVERTING = "inverting"
COMPOSITE_FOLLOWER = "follower"
COMPOSITE_NONINVERTING = "non-inverting"
COMPOSITE_TEXT = {
    COMPOSITE_INVERTING: "inverting composite: A1 amplifies V-, A2 takes A1's output at V+ and V- again: "
                         "A_c = A2 (1 + A1)",
    COMPOSITE_FOLLOWER: "follower composite: A2 drives, A1 buffers the output into A2's V-: "
                        "gain A2 (1 + A1)/(1 + A1 + A1 A2)",
    COMPOSITE_NONINVERTING: "non-inverting composite at K = 1 + {rf}/{rg}: A2 drives with V- on a copy of the "
                            "divider ({rf_copy}, {rg_copy}), whose foot A1 moves until {tap} equals V+: "
                            "gain K A2 (A1 (K - 1) + K)/(A1 A2 (K - 1) + K A2 + K^2)",
}


class SensError(ValueError):
    """The study can't be made: bad input, a netlist it can't take, or errors that can't be fitted."""


@dataclass(frozen=True)
class Study:
    topology: str
    shape: str
    diff: bool
    composite: bool
    gains: tuple              # A, as given
    dw0: tuple                # w0(A)/w0(ideal) - 1, signed
    dq: tuple                 # Q(A)/Q(ideal) - 1, signed
    slope_w0: float | None    # of log|dw0/w0| against log(1/A); None where w0 does not move
    slope_q: float | None
    w0_ideal: float           # normalised rad/s
    q_ideal: float
    netlist: str              # the netlist text solved (with the composites in it)
    description: str          # the amplifier: the composite's circuit and gain, or the single op-amp
    notes: tuple = field(default_factory=tuple)

    @property
    def label(self) -> str:
        return "composite" if self.composite else "single"


def _mp():
    import mpmath
    mpmath.mp.dps = DPS
    return mpmath


def fit_slope(x, y) -> float:
    """Slope of the least-squares line of log y against log x. Refuses fewer than 3 points, unequal lengths,
    non-finite or non-positive values, and x with fewer than 2 distinct values."""
    xa = np.asarray(x, dtype=float).ravel()
    ya = np.asarray(y, dtype=float).ravel()
    if xa.size != ya.size:
        raise SensError(f"fit_slope: {xa.size} x values against {ya.size} y values")
    if xa.size < 3:
        raise SensError(f"fit_slope: {xa.size} points, at least 3 needed")
    for name, a in (("x", xa), ("y", ya)):
        if not np.all(np.isfinite(a)):
            raise SensError(f"fit_slope: {name} holds a value that is not finite")
        if not np.all(a > 0):
            raise SensError(f"fit_slope: {name} holds a value that is not above 0 (no logarithm)")
    lx, ly = np.log(xa), np.log(ya)
    if np.ptp(lx) == 0:
        raise SensError("fit_slope: every x is the same: no slope")
    lx0 = lx - lx.mean()     # centred: the same sums in any order of the points
    return float(np.dot(lx0, ly - ly.mean()) / np.dot(lx0, lx0))


def composite_gains():
    """The three composites in sympy, op-amps A1 and A2 of frequency-independent gain:
    {"inverting": A_c = V(out)/(V+ - V-) with V+ at ground, "follower": V(out)/V(in), "follower_error": 1 - that,
    "non-inverting": V(out)/V(in) at gain K = 1 + Rf/Rg with the copy at gain K' (symbols K, K_copy),
    "non-inverting_error": 1 - that/K}. Put K_copy = K for the built composite.
    """
    import sympy as sp
    a1, a2, vin, vm, vo = sp.symbols("A1 A2 v_in v_m v_out")
    # inverting: V+ = 0, V- = vin
    sol = sp.solve([vm - a1 * (0 - vin), vo - a2 * (vm - vin)], [vm, vo], dict=True)[0]
    inverting = sp.factor(sol[vo] / (0 - vin))
    # follower: V+ = vin, A1 follows the output
    sol = sp.solve([vm - a1 * (vo - vm), vo - a2 * (vin - vm)], [vm, vo], dict=True)[0]
    follower = sp.factor(sol[vo] / vin)

    # non-inverting: tap x = out/K, copy's tap k = (out + (K' - 1) m)/K'
    gain, copy, vx, vk = sp.symbols("K K_copy v_x v_k")
    sol = sp.solve([vx - vo / gain, vk - (vo + (copy - 1) * vm) / copy, vm - a1 * (vx - vin), vo - a2 * (vin - vk)],
                   [vm, vo, vx, vk], dict=True)[0]
    noninverting = sp.factor(sol[vo] / vin)
    return {COMPOSITE_INVERTING: inverting, COMPOSITE_FOLLOWER: follower,
            "follower_error": sp.factor(sp.simplify(1 - follower)),
            COMPOSITE_NONINVERTING: noninverting,
            "non-inverting_error": sp.factor(sp.simplify(1 - noninverting / gain))}


def _divider(elements, op, tap):
    """(R to the output, R to ground) where the op-amp's V- tap holds exactly those two resistors, else None."""
    out, _, inp, _ = op.nodes
    at_tap = [e for e in elements.values() if e is not op and tap in e.nodes]
    if tap in ("0", "in", inp) or len(at_tap) != 2 or any(e.kind != "R" or e.nodes[0] == e.nodes[1] for e in at_tap):
        return None
    far = {(e.nodes[1] if e.nodes[0] == tap else e.nodes[0]): e for e in at_tap}
    if set(far) != {out, "0"}:
        return None
    return far[out], far["0"]


def _composites(netlist: str):
    """(text, descriptions, copies): the netlist with each op-amp replaced by its composite of two, one
    description a composite, and each added resistor with the resistor whose value it takes."""
    try:
        elements = {e.name: e for e in circuit.parse(netlist)}
    except ValueError as error:
        raise SensError(f"composite: {error}") from None
    nodes = {n for e in elements.values() for n in e.nodes}
    out, described, copies = [], [], {}
    for raw in netlist.splitlines():
        line = raw.split(";")[0].strip()
        f = line.split()
        if not f or line.startswith("*") or f[0] not in elements or elements[f[0]].kind != "opamp":
            out.append(raw)
            continue
        e = elements[f[0]]
        o, _, inp, inn = e.nodes
        m, k = f"{e.name.lower()}_m", f"{e.name.lower()}_k"
        if m in nodes or f"{e.name}a" in elements or f"{e.name}b" in elements:
            raise SensError(f"{e.name}: node {m} or element {e.name}a/{e.name}b already in the netlist")
        divider = None if inp in ("0", o) or inn == o else _divider(elements, e, inn)
        if inp == "0":
            kind = COMPOSITE_INVERTING
            text = COMPOSITE_TEXT[kind]
            out += [f"* {e.name}: {text}",
                    f"{e.name}a {m} 0 opamp 0 {inn}",
                    f"{e.name}b {o} 0 opamp {m} {inn}"]
        elif inn == o:
            kind = COMPOSITE_FOLLOWER
            text = COMPOSITE_TEXT[kind]
            out += [f"* {e.name}: {text}",
                    f"{e.name}a {m} 0 opamp {o} {m}",
                    f"{e.name}b {o} 0 opamp {inp} {m}"]
        elif divider is not None:
            kind = COMPOSITE_NONINVERTING
            rf, rg = divider
            rf_copy, rg_copy = f"{rf.name}_{e.name.lower()}", f"{rg.name}_{e.name.lower()}"
            if k in nodes or rf_copy in elements or rg_copy in elements:
                raise SensError(f"{e.name}: node {k} or element {rf_copy}/{rg_copy} already in the netlist")
            text = COMPOSITE_TEXT[kind].format(rf=rf.name, rg=rg.name, rf_copy=rf_copy, rg_copy=rg_copy, tap=inn)
            out += [f"* {e.name}: {text}",
                    f"{e.name}a {m} 0 opamp {inn} {inp}",
                    f"{e.name}b {o} 0 opamp {inp} {k}",
                    f"{rf_copy} {o} {k}",
                    f"{rg_copy} {k} {m}"]
            copies.update({rf_copy: rf.name, rg_copy: rg.name})
        else:
            raise SensError(f"{e.name}: V+ at {inp}, V- at {inn}: neither at ground nor a follower, nor a "
                            "non-inverting gain (V- on two resistors alone, one to the output and one to "
                            "ground); no composite is built for that use")
        described.append(f"{e.name}: {text}")
    return "\n".join(out) + "\n", tuple(described), copies


def composite_netlist(netlist: str) -> tuple[str, tuple[str, ...]]:
    """The netlist with each op-amp replaced by its composite of two; (text, one description a composite).
    The non-inverting composite adds resistors: composite_values() gives their values."""
    text, described, _ = _composites(netlist)
    return text, described


def composite_values(netlist: str, values: dict) -> dict:
    """values with those of the resistors that composite_netlist(netlist) adds, each a copy of its original."""
    _, _, copies = _composites(netlist)
    missing = sorted({old for old in copies.values() if old not in values})
    if missing:
        raise SensError(f"composite: no value for {', '.join(missing)}, which the copies take")
    return {**values, **{new: values[old] for new, old in copies.items()}}


@lru_cache(maxsize=None)
def _functions(netlist: str, names: tuple, out_node: str):
    """(num_fn, den_fn, ideal_den_fn): mpmath coefficient lists, highest power of s first; args names..., A."""
    import sympy as sp
    s, gbn, a = sp.Symbol("s"), sp.Symbol("GBn", positive=True), sp.Symbol("A", positive=True)
    h = sp.cancel(circuit.solve(netlist, out_node, gbn=True).subs(gbn, a * s))
    num, den = sp.fraction(h)
    h_ideal = circuit.solve(netlist, out_node, gbn=False)
    args = circuit.symbols(names) + [a]
    coeffs = [sp.Poly(sp.expand(p), s).all_coeffs() for p in (num, den, sp.fraction(h_ideal)[1])]
    return tuple(sp.lambdify(args, c, "mpmath") for c in coeffs)


def _pair(den, where):
    """(w0, Q) of the complex pair of smallest |s| of den (mpmath, highest power first)."""
    mp = _mp()
    den = list(den)
    while den and den[0] == 0:
        den.pop(0)
    if len(den) < 3:
        raise SensError(f"{where}: the denominator is of order {len(den) - 1}: no pole pair")
    if len(den) == 3:
        d2, d1, d0 = den
        if not (d0 / d2 > 0 and d1 / d2 > 0 and (d1 / d2) ** 2 < 4 * d0 / d2):
            raise SensError(f"{where}: the poles are not a complex pair in the left half-plane")
        w0 = mp.sqrt(d0 / d2)
        return w0, w0 * d2 / d1
    roots = sorted(mp.polyroots(den, maxsteps=200, extraprec=2 * DPS), key=abs)
    p1, p2 = roots[0], roots[1]
    if abs(mp.im(p1)) <= mp.mpf(10) ** (-DPS // 2) * abs(p1) or abs(p1 - mp.conj(p2)) > 1e-20 * abs(p1):
        raise SensError(f"{where}: the poles of smallest |s| are not a complex pair")
    if any(abs(p) < SEPARATION * abs(p1) for p in roots[2:]):
        raise SensError(f"{where}: another pole is within {SEPARATION:g}x of the pair")
    w0 = abs(p1)
    return w0, w0 / (-2 * mp.re(p1))


def _check_values(topology, shape, values, diff):
    if topology not in TOPOLOGIES:
        raise SensError(f"unknown topology {topology!r}; known: {', '.join(TOPOLOGIES)}")
    mod = TOPOLOGIES[topology]
    names = tuple(mod.elements(shape, diff))      # refuses a shape or diff the topology does not give
    missing = sorted(set(names) - set(values))
    extra = sorted(set(values) - set(names))
    if missing or extra:
        raise SensError(f"{topology} {shape} values: " + "; ".join(
            p for p in (missing and f"missing {', '.join(missing)}", extra and f"unknown {', '.join(extra)}") if p))
    for name in names:
        v = values[name]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise SensError(f"{topology} {shape} values: {name} = {v!r} is not a positive finite number")
    return mod, names


def _check_gains(gains):
    try:
        g = [float(a) for a in gains]
    except (TypeError, ValueError):
        raise SensError(f"gains {gains!r}: not a list of numbers") from None
    if len(g) < 3:
        raise SensError(f"gains: {len(g)} given, at least 3 needed for a slope")
    if not all(math.isfinite(a) and a > 1 for a in g):
        raise SensError("gains: each A must be finite and above 1")
    if len(set(g)) != len(g):
        raise SensError("gains: a value is given twice")
    return tuple(g)


def errors(topology, shape, values, diff=False, composite=False, gains=None):
    """(netlist, description, gains, w0_ideal, q_ideal, dw0, dq): the errors at each gain, mpmath numbers."""
    mod, names = _check_values(topology, shape, values, diff)
    gains = GAINS if gains is None else _check_gains(gains)
    text, out_node = mod.netlist(shape, diff)
    where = f"{topology} {shape}{' diff' if diff else ''}"
    if composite:
        values = composite_values(text, values)
        text, described = composite_netlist(text)
        description = "; ".join(described)
        names = names + tuple(sorted(set(values) - set(names)))
    else:
        description = "single op-amp of gain A each: " + ", ".join(
            e.name for e in circuit.parse(text) if e.kind == "opamp")
    num_fn, den_fn, ideal_fn = _functions(text, names, out_node)
    mp = _mp()
    args = [mp.mpf(values[n]) for n in names]
    w0_i, q_i = _pair(ideal_fn(*args, mp.mpf(1)), f"{where} ideal")
    dw0, dq = [], []
    for a in gains:
        w0, q = _pair(den_fn(*args, mp.mpf(a)), f"{where} at A = {a:g}")
        dw0.append(w0 / w0_i - 1)
        dq.append(q / q_i - 1)
    return text, description, gains, w0_i, q_i, dw0, dq


def _slope(gains, err, what):
    """(slope or None, note)."""
    mp = _mp()
    mags = [abs(e) for e in err]
    if all(m < STILL for m in mags):
        return None, f"{what} does not move with A (|error| below {STILL:g} at every gain): no slope"
    signs = {mp.sign(e) for e in err}
    if 0 in signs or len(signs) > 1:
        raise SensError(f"{what} changes sign or is zero within the sweep: no log-log slope")
    return fit_slope([1 / a for a in gains], [float(m) for m in mags]), ""


def study(topology, shape, values, diff=False, composite=False, gains=None) -> Study:
    """dw0/w0 and dQ/Q of the dominant pair at each gain A (default GAINS, 1e2 .. 1e5) and their slopes
    against 1/A. values: normalised element values (w0 = 1 rad/s), every element of the topology's shape."""
    text, description, gains, w0_i, q_i, dw0, dq = errors(topology, shape, values, diff, composite, gains)
    slope_w0, note_w0 = _slope(gains, dw0, "w0")
    slope_q, note_q = _slope(gains, dq, "Q")
    return Study(topology=topology, shape=shape, diff=bool(diff), composite=bool(composite), gains=gains,
                 dw0=tuple(float(e) for e in dw0), dq=tuple(float(e) for e in dq),
                 slope_w0=slope_w0, slope_q=slope_q, w0_ideal=float(w0_i), q_ideal=float(q_i),
                 netlist=text, description=description, notes=tuple(n for n in (note_w0, note_q) if n))


def plot(studies, path, caption=None) -> Path:
    """|dw0/w0| and |dQ/Q| against 1/A of each study on one log-log figure, written as PNG to path.
    caption: a line under the plot (the command and date that made it)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    studies = list(studies)
    if not studies:
        raise SensError("plot: no study given")
    path = Path(path)
    fig, ax = plt.subplots(figsize=(7.0, 5.0), dpi=120)
    colours = {False: "tab:blue", True: "tab:red"}
    drawn = 0
    for one in studies:
        x = 1 / np.asarray(one.gains)
        for err, slope, name, style in ((one.dw0, one.slope_w0, "|dw0/w0|", "o-"),
                                        (one.dq, one.slope_q, "|dQ/Q|", "s--")):
            if slope is None:
                continue
            ax.loglog(x, np.abs(err), style, color=colours[one.composite], ms=4,
                      label=f"{one.label}: {name}, slope {slope:.3f}")
            drawn += 1
    if not drawn:
        raise SensError("plot: no study has an error that moves with A")
    first = studies[0]
    ax.set_xlabel("1/A (op-amp gain, frequency independent)")
    ax.set_ylabel("relative error of the dominant pair")
    ax.set_title(f"{first.topology} {first.shape}{' diff' if first.diff else ''}, Q {first.q_ideal:.4g}: "
                 "w0 and Q errors against 1/A")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    if caption:
        fig.text(0.01, 0.005, caption, fontsize=7, ha="left", va="bottom")
        fig.subplots_adjust(bottom=0.15)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, format="png")
    plt.close(fig)
    return path


# ngspice confirmation ----------------------------------------------------------------------------------

R_BASE_OHM = 10e3
F0_HZ = 1e3
PER_DECADE = 20
SPAN = 10.0              # the sweep runs F0_HZ/SPAN .. SPAN F0_HZ
RELTOL = 1e-9
ERROR_TOL = 0.05         # each ngspice error within 5 % of the predicted one
SLOPE_TOL = 0.1
GAINS_SPICE = {False: (1e2, 1e3, 1e4), True: (1e2, 1e3, 1e4)}


@dataclass(frozen=True)
class SpiceCheck:
    """ngspice's errors at a few gains against the study's prediction at the same gains."""
    topology: str
    shape: str
    diff: bool
    composite: bool
    gains: tuple
    dw0: tuple               # from ngspice
    dq: tuple
    dw0_pred: tuple          # from the study
    dq_pred: tuple
    slope_w0: float | None   # of the ngspice errors; None where w0 does not move
    slope_q: float | None
    slope_w0_pred: float | None
    slope_q_pred: float | None
    fit_rms: tuple           # the rational fit's relative rms residual at each gain
    decks: tuple             # the deck texts run


def _spice_num(value: float) -> str:
    return repr(float(value))     # the shortest text that reads back as the same double


def spice_lines(netlist: str, values: dict) -> list[str]:
    """The theory's netlist as SPICE element lines: R and C scaled to R_BASE_OHM and F0_HZ, an op-amp an E
    source of gain {a_gain}, an ideal VCVS as it is."""
    c_base = 1 / (2 * math.pi * F0_HZ * R_BASE_OHM)
    lines = []
    parsed = iter(circuit.parse(netlist))
    for raw in netlist.splitlines():
        line = raw.split(";")[0].strip()
        if not line:
            continue
        if line.startswith("*"):
            lines.append(line)
            continue
        e = next(parsed)
        if e.kind == "R":
            lines.append(f"{e.name} {e.nodes[0]} {e.nodes[1]} {_spice_num(values[e.name] * R_BASE_OHM)}")
        elif e.kind == "C":
            lines.append(f"{e.name} {e.nodes[0]} {e.nodes[1]} {_spice_num(values[e.name] * c_base)}")
        elif e.kind == "opamp":
            o, ref, inp, inn = e.nodes
            lines.append(f"{e.name} {o} {ref} {inp} {inn} {{a_gain}}")
        else:
            o, ref, cp, cn = e.nodes
            lines.append(f"{e.name} {o} {ref} {cp} {cn} {_spice_num(e.gain)}")
    return lines


def render_deck(topology, shape, values, diff=False, composite=False, a_gain=1e3, wrdata="ac.txt") -> str:
    """The ngspice deck of the study's netlist at one gain A."""
    import jinja2
    from .confirm import TEMPLATES

    mod, _ = _check_values(topology, shape, values, diff)
    if not (math.isfinite(a_gain) and a_gain > 1):
        raise SensError(f"a_gain = {a_gain!r}: must be finite and above 1")
    text, out_node = mod.netlist(shape, diff)
    if composite:
        values = composite_values(text, values)
        text, _ = composite_netlist(text)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.filters["num"] = _spice_num
    title = (f"{topology} {shape}{' (differential-mode half circuit)' if diff else ''}, "
             f"{'composite amplifiers' if composite else 'single op-amps'}")
    return env.get_template("vcvs_sens.sp.j2").render(
        title=title, a_gain=a_gain, r_base=R_BASE_OHM, c_base=1 / (2 * math.pi * F0_HZ * R_BASE_OHM),
        f0_hz=F0_HZ, lines=spice_lines(text, values), out_node=out_node, reltol=RELTOL,
        per_decade=PER_DECADE, f_start_hz=F0_HZ / SPAN, f_stop_hz=F0_HZ * SPAN, wrdata=wrdata)


def fit_biquad(u, h) -> tuple[float, float, float]:
    """(w0, Q, rms) of h(ju) = (n2 s^2 + n1 s + n0)/(s^2 + b1 s + b0) by linear least squares (Levy's form
    N - h (b1 s + b0) = h s^2, each row over |h| (1 + u^2)); rms is the relative residual of the fitted h.
    Exact for a second-order response, as every build here is with a frequency-independent gain."""
    u = np.asarray(u, dtype=float)
    h = np.asarray(h, dtype=complex)
    s = 1j * u
    cols = np.stack([np.ones_like(s), s, s * s, -h, -h * s], axis=1)
    rhs = h * s * s
    w = 1 / (np.abs(h) * (1 + u * u))
    a = cols * w[:, None]
    b = rhs * w
    sol, *_ = np.linalg.lstsq(np.concatenate([a.real, a.imag]), np.concatenate([b.real, b.imag]), rcond=None)
    n0, n1, n2, b0, b1 = sol
    if not (b0 > 0 and b1 > 0):
        raise SensError(f"the fitted denominator s^2 + {b1:.6g} s + {b0:.6g} has no left-half-plane pair")
    fitted = (n2 * s * s + n1 * s + n0) / (s * s + b1 * s + b0)
    rms = float(np.sqrt(np.mean(np.abs(fitted / h - 1) ** 2)))
    w0 = math.sqrt(b0)
    return w0, w0 / b1, rms


def confirm_spice(topology, shape, values, diff=False, composite=False, gains=None, folder=None) -> SpiceCheck:
    """ngspice runs of the study's netlist at each gain (default GAINS_SPICE), one run a folder (under folder,
    or a temporary one), one thread, fixed seed; the pair fitted by fit_biquad. Raises SensError (or
    confirm.ConfirmError for ngspice itself) when a run, its response or the fit fails; compare the returned
    figures with the predictions yourself (ERROR_TOL, SLOPE_TOL)."""
    import tempfile
    from .confirm import _fit_pair, run_ngspice

    gains = GAINS_SPICE[bool(composite)] if gains is None else _check_gains(gains)
    _, _, _, w0_i, q_i, dw0_p, dq_p = errors(topology, shape, values, diff, composite, gains)
    reader = _fit_pair()
    expect = int(round(PER_DECADE * math.log10(SPAN * SPAN))) + 1
    dw0, dq, rms, decks = [], [], [], []
    with tempfile.TemporaryDirectory(prefix="boxbiq-sens-") as tmp:
        base = Path(tmp) if folder is None else Path(folder)
        for i, a in enumerate(gains):
            where = base / f"run{i}_a{a:g}"
            where.mkdir(parents=True)
            deck = render_deck(topology, shape, values, diff, composite, a)
            figures, log = run_ngspice(deck, where)
            if figures.get("points") != expect or figures.get("a_gain") != float(_spice_num(a)):
                raise SensError(f"{where}: ngspice printed points = {figures.get('points')}, a_gain = "
                                f"{figures.get('a_gain')}; expected {expect} and {a:g}")
            try:
                freq, h = reader.read_wrdata(where / "ac.txt")
            except reader.FileError as error:
                raise SensError(str(error)) from None
            w0, q, r = fit_biquad(freq / F0_HZ, h)
            dw0.append(w0 / float(w0_i) - 1)
            dq.append(q / float(q_i) - 1)
            rms.append(r)
            decks.append(deck)

    def slope(err, pred):
        if all(abs(e) < STILL for e in pred):
            return None, None
        return fit_slope([1 / a for a in gains], np.abs(err)), fit_slope([1 / a for a in gains],
                                                                        [float(abs(e)) for e in pred])

    s_w0, s_w0_p = slope(dw0, dw0_p)
    s_q, s_q_p = slope(dq, dq_p)
    return SpiceCheck(topology=topology, shape=shape, diff=bool(diff), composite=bool(composite), gains=gains,
                      dw0=tuple(dw0), dq=tuple(dq), dw0_pred=tuple(float(e) for e in dw0_p),
                      dq_pred=tuple(float(e) for e in dq_p), slope_w0=s_w0, slope_q=s_q, slope_w0_pred=s_w0_p,
                      slope_q_pred=s_q_p, fit_rms=tuple(rms), decks=tuple(decks))
