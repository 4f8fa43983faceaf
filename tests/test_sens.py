"""boxbiq.sens: the slope fit, the composites, the errors of each topology against 1/A, ngspice, the plot."""

from __future__ import annotations

import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from boxbiq import sens
from boxbiq.sens import SensError
from boxbiq.theory import TOPOLOGIES, circuit

SLOPE_NEAR = 0.05      # slopes over 1e2 .. 1e5 against the laws 1 and 2
Q = 2.0
ROOT = Path(__file__).resolve().parents[1]
CASES_DIR = ROOT / "tests" / "cases" / "sens"
AMPLIFIERS = tomllib.loads((CASES_DIR / "amplifiers.toml").read_text())

# Each topology's bp, or lp where it has no bp; where w0 stays at any frequency-independent gain.
CASES = [
    ("mfb", "bp", False), ("mfb", "lp", False), ("sallen-key", "lp", False), ("sallen-key", "bp", False),
    ("tow-thomas", "bp", False), ("tow-thomas", "bp", True), ("tow-thomas", "lp", True),
]
W0_STAYS = {("mfb", "bp"), ("sallen-key", "lp"), ("sallen-key", "hp"), ("sallen-key", "bp")}


def values(topology, shape, diff, q=Q):
    return TOPOLOGIES[topology].ideal(shape, q, diff=diff)


# fit_slope ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("k", [1.0, 2.0])
def test_fit_slope_known(k):
    gains = np.logspace(2, 5, 13)
    x = 1 / gains
    y = 3.7 * x ** k
    up = sens.fit_slope(x, y)
    down = sens.fit_slope(x[::-1], y[::-1])
    order = np.random.default_rng(1).permutation(len(x))
    mixed = sens.fit_slope(x[order], y[order])
    assert up == pytest.approx(k, abs=1e-12)
    assert down == pytest.approx(up, abs=1e-13) and mixed == pytest.approx(up, abs=1e-13)


@pytest.mark.parametrize("x,y,why", [
    ([1e-2, 1e-3, math.nan], [1e-2, 1e-3, 1e-4], "not finite"),
    ([1e-2, 1e-3, 1e-4], [1e-2, math.inf, 1e-4], "not finite"),
    ([1e-2, 1e-3, 1e-4], [1e-2, 0.0, 1e-4], "not above 0"),
    ([1e-2, 0.0, 1e-4], [1e-2, 1e-3, 1e-4], "not above 0"),
    ([1e-2, 1e-3, 1e-4], [1e-2, -1e-3, 1e-4], "not above 0"),
    ([1e-2, 1e-3], [1e-2, 1e-3], "at least 3"),
    ([], [], "at least 3"),
    ([1e-2, 1e-3, 1e-4], [1e-2, 1e-3], "against"),
    ([1e-3, 1e-3, 1e-3], [1e-2, 1e-3, 1e-4], "the same"),
])
def test_fit_slope_refuses(x, y, why):
    with pytest.raises(SensError, match=why):
        sens.fit_slope(x, y)


# composites ---------------------------------------------------------------------------------------------

def test_composite_gains():
    a1, a2, a = sp.symbols("A1 A2 A")
    g = sens.composite_gains()
    assert sp.simplify(g["inverting"] - a2 * (1 + a1)) == 0
    assert sp.simplify(g["follower_error"] - (1 + a1 - a2) / (1 + a1 + a1 * a2)) == 0
    matched = sp.simplify(g["follower_error"].subs({a1: a, a2: a}))
    assert sp.simplify(matched - 1 / (a ** 2 + a + 1)) == 0


@pytest.mark.parametrize("netlist,want", [
    ("E1 out 0 opamp 0 in\n", lambda a: -a * (1 + a)),
    ("E1 out 0 opamp in out\n", lambda a: a * (1 + a) / (a * a + a + 1)),
])
def test_composite_through_circuit_solve(netlist, want):
    """The composite netlist, solved by the theory's own solver, gives the gains of composite_gains()."""
    text, described = sens.composite_netlist(netlist)
    assert len(described) == 1
    a = sp.Symbol("A", positive=True)
    h = sp.cancel(circuit.solve(text, "out", gbn=True).subs(sp.Symbol("GBn", positive=True), a * sp.Symbol("s")))
    assert sp.simplify(h - want(a)) == 0


def test_composite_refuses_other_use():
    """This amplifier was refused until the non-inverting composite came; it is now built with its copies."""
    text, described = sens.composite_netlist("R1 in a\nE1 out 0 opamp a b\nR2 b out\nR3 b 0\n")
    print(f"built: {described[0]}")
    assert len(described) == 1 and "non-inverting composite at K = 1 + R2/R3" in described[0]
    assert "R2_e1 out e1_k" in text and "R3_e1 e1_k e1_m" in text


def noninverting_gain(k, a1, a2):
    """Hand result: tap x = out/K, copy's tap k = (out + (K - 1) m)/K, m = A1 (x - in), out = A2 (in - k)."""
    return k * a2 * (a1 * (k - 1) + k) / (a1 * a2 * (k - 1) + k * a2 + k * k)


def test_composite_gains_noninverting():
    a1, a2, k, copy = sp.symbols("A1 A2 K K_copy")
    g = sens.composite_gains()
    built = g["non-inverting"].subs(copy, k)
    error = g["non-inverting_error"].subs(copy, k)
    assert sp.simplify(built - noninverting_gain(k, a1, a2)) == 0
    assert sp.simplify(error - k ** 2 / (a1 * a2 * (k - 1) + k * a2 + k ** 2)) == 0

    # ideal op-amps: exactly K, whatever the copy
    assert sp.limit(sp.limit(g["non-inverting"] / k, a1, sp.oo), a2, sp.oo) == 1

    # matched: K^2/((K - 1) A^2) first; unmatched copy: (K - K')/((K' - 1) A) first
    x = sp.Symbol("x", positive=True)
    matched = sp.series(error.subs({a1: 1 / x, a2: 1 / x}), x, 0, 3).removeO()
    assert sp.simplify(matched - k ** 2 / (k - 1) * x ** 2) == 0
    loose = sp.series(g["non-inverting_error"].subs({a1: 1 / x, a2: 1 / x}), x, 0, 2).removeO()
    assert sp.simplify(loose - (k - copy) / (copy - 1) * x) == 0

    # A = GB/s, GB = 1: K^2 s^2 + K s + (K - 1), a pair of Q sqrt(K - 1)
    s = sp.Symbol("s")
    den = sp.Poly(sp.fraction(sp.cancel(built.subs({a1: 1 / s, a2: 1 / s})))[1], s)
    c2, c1, c0 = den.all_coeffs()
    above_one = sp.Symbol("K", positive=True)
    q = sp.simplify((sp.sqrt(c0 * c2) / c1).subs(k, above_one + 1)).subs(above_one, k - 1)
    print(f"non-inverting composite, A = GB/s: Q = {q} = {float(q.subs(k, 3)):.4f} at K = 3")
    assert sp.simplify(q - sp.sqrt(k - 1)) == 0
    assert float(q.subs(k, 3)) == pytest.approx(math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("case", AMPLIFIERS["built"], ids=lambda c: c["name"])
def test_composite_noninverting_through_circuit_solve(case):
    """The built netlist, solved by the theory's own solver with each copy at its original's value, gives the
    closed form at the case's K; at A = 100 the error is K^2/((K - 1) 1e4 + 100 K + K^2) by hand."""
    text, described = sens.composite_netlist(case["netlist"])
    values = sens.composite_values(case["netlist"], case["values"])
    assert set(values) == {"Rf", "Rg", "Rf_e1", "Rg_e1"}
    assert values["Rf_e1"] == case["values"]["Rf"] and values["Rg_e1"] == case["values"]["Rg"]
    a = sp.Symbol("A", positive=True)
    h = sp.cancel(circuit.solve(text, "out", gbn=True).subs(sp.Symbol("GBn", positive=True), a * sp.Symbol("s")))
    h = h.subs({sp.Symbol(n, positive=True): sp.nsimplify(v) for n, v in values.items()})
    k = sp.nsimplify(case["k"])
    assert sp.simplify(h - noninverting_gain(k, a, a)) == 0
    got = float(h.subs(a, 100))
    hand = case["k"] * (1 - case["k"] ** 2 / ((case["k"] - 1) * 1e4 + 100 * case["k"] + case["k"] ** 2))
    print(f"{case['name']}: K = {case['k']:g}, gain at A = 100: {got:.9f}, hand {hand:.9f}")
    assert got == pytest.approx(hand, rel=1e-12)
    assert len(described) == 1 and "non-inverting" in described[0]
    with pytest.raises(SensError, match="no value for Rf, which the copies take"):
        sens.composite_values(case["netlist"], {"Rg": 1.0})


@pytest.mark.parametrize("case", AMPLIFIERS["refused"], ids=lambda c: c["name"])
def test_composite_refuses_case(case):
    with pytest.raises(SensError, match=case["says"]) as caught:
        sens.composite_netlist(case["netlist"])
    print(f"{case['name']}: {caught.value}")
    with pytest.raises(SensError, match=case["says"]):
        sens.composite_values(case["netlist"], {})


def test_composite_netlist_keeps_passives():
    text, _ = TOPOLOGIES["tow-thomas"].netlist("bp", False)
    comp, described = sens.composite_netlist(text)
    old, new = circuit.parse(text), circuit.parse(comp)
    assert [e for e in old if e.kind in "RC"] == [e for e in new if e.kind in "RC"]
    assert sum(e.kind == "opamp" for e in new) == 2 * sum(e.kind == "opamp" for e in old) == 6
    assert len(described) == 3


def test_composite_netlist_sallen_key_bp():
    text, _ = TOPOLOGIES["sallen-key"].netlist("bp", False)
    comp, described = sens.composite_netlist(text)
    old, new = circuit.parse(text), circuit.parse(comp)
    kept = [e for e in new if e.kind in "RC" and not e.name.endswith("_e1")]
    assert [e for e in old if e.kind in "RC"] == kept
    added = {e.name: e.nodes for e in new if e.name.endswith("_e1")}
    assert added == {"Rf_e1": ("out", "e1_k"), "Rg_e1": ("e1_k", "e1_m")}
    amps = {e.name: e.nodes for e in new if e.kind == "opamp"}
    assert amps == {"E1a": ("e1_m", "0", "x", "b"), "E1b": ("out", "0", "b", "e1_k")}
    print(f"sallen-key bp: {described[0]}")


# study --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("topology,shape,diff", CASES)
def test_study_slopes(topology, shape, diff):
    v = values(topology, shape, diff)
    for composite, law in ((False, 1.0), (True, 2.0)):
        got = sens.study(topology, shape, v, diff=diff, composite=composite)
        assert got.gains == sens.GAINS and min(got.gains) == 1e2 and max(got.gains) == pytest.approx(1e5)
        assert got.slope_q == pytest.approx(law, abs=SLOPE_NEAR), (composite, got.slope_q)
        if (topology, shape) in W0_STAYS:
            assert got.slope_w0 is None and any("w0 does not move" in n for n in got.notes)
            assert max(abs(e) for e in got.dw0) < 1e-30
        else:
            assert got.slope_w0 == pytest.approx(law, abs=SLOPE_NEAR), (composite, got.slope_w0)
        assert ("composite" in got.description) == composite
        back = sens.study(topology, shape, v, diff=diff, composite=composite, gains=got.gains[::-1])
        assert back.slope_q == pytest.approx(got.slope_q, abs=1e-12)
        if got.slope_w0 is not None:
            assert back.slope_w0 == pytest.approx(got.slope_w0, abs=1e-12)


def sallen_key_bp_dq(gain_k, q=Q):
    """Hand result from the Sallen-Key bandpass's design equations (C1 = C2 = 1, R2 = R3 = 1/G, Rp = Q):
    w0 does not hold K, and w0/Q = 1/Rp + (3 - K) G, so dQ/Q = 1/(1 + (3 - K) G Q) - 1."""
    g = (math.sqrt(1 / q ** 2 + 4) - 1 / q) / 2
    return 1 / (1 + (3 - gain_k) * g * q) - 1


def test_study_sallen_key_bp():
    """K = 3 from one op-amp is 3 A/(A + 3); from the composite 3 (1 - 9/(2 A^2 + 3 A + 9))."""
    v = values("sallen-key", "bp", False)
    one = sens.study("sallen-key", "bp", v)
    two = sens.study("sallen-key", "bp", v, composite=True)
    print(f"sallen-key bp: slope dQ/Q single {one.slope_q:.4f}, composite {two.slope_q:.4f}; "
          f"dQ/Q at A = 100: {one.dq[0]:.6e}, {two.dq[0]:.6e}")
    assert abs(one.slope_q - 1) < 0.1 and abs(two.slope_q - 2) < 0.1
    assert one.slope_w0 is None and two.slope_w0 is None
    assert max(abs(e) for e in one.dw0 + two.dw0) < 1e-30
    for a, e1, e2 in zip(one.gains, one.dq, two.dq):
        assert e1 == pytest.approx(sallen_key_bp_dq(3 * a / (a + 3)), rel=1e-9)
        assert e2 == pytest.approx(sallen_key_bp_dq(3 * (1 - 9 / (2 * a * a + 3 * a + 9))), rel=1e-9)
    assert one.dq[0] == pytest.approx(-0.120064, abs=1e-6)      # x = 9/103 x 2 x 0.780776 = 0.136446, -x/(1 + x)
    assert two.dq[0] == pytest.approx(-0.00207172, abs=1e-8)    # x = 27/20309 x 1.561553 = 0.00207602
    assert "non-inverting composite at K = 1 + Rf/Rg" in two.description


def test_study_composite_error_is_square():
    """At A = 1e4 the composite's Q error is the single one's times about 1/A (MFB lp)."""
    v = values("mfb", "lp", False)
    one = sens.study("mfb", "lp", v, gains=(1e3, 1e4, 1e5))
    two = sens.study("mfb", "lp", v, composite=True, gains=(1e3, 1e4, 1e5))
    for a, e1, e2 in zip(one.gains, one.dq, two.dq):
        assert e2 / e1 == pytest.approx(1 / a, rel=0.05)


@pytest.mark.parametrize("kwargs,why", [
    (dict(topology="nope", shape="bp", values={}), "unknown topology"),
    (dict(topology="mfb", shape="bp", values={"R1": 1.0}), "missing"),
    (dict(topology="mfb", shape="bp", values={"R1": 1.0, "C2": 1.0, "C3": 1.0, "R6": math.nan}), "R6"),
    (dict(topology="mfb", shape="bp", values={"R1": 1.0, "C2": 1.0, "C3": 1.0, "R6": 4.0, "R9": 1.0}), "unknown"),
    (dict(topology="mfb", shape="bp", values={"R1": 0.25, "C2": 1.0, "C3": 1.0, "R6": 4.0}, gains=(1e2, 1e3)),
     "at least 3"),
    (dict(topology="mfb", shape="bp", values={"R1": 0.25, "C2": 1.0, "C3": 1.0, "R6": 4.0},
          gains=(1e2, 1e3, math.inf)), "finite"),
])
def test_study_refuses(kwargs, why):
    with pytest.raises(SensError, match=why):
        sens.study(**kwargs)


def test_study_refuses_shape():
    with pytest.raises(ValueError, match="not 'notch'"):
        sens.study("sallen-key", "notch", {})


# ngspice ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("composite", [False, True], ids=["single", "composite"])
def test_ngspice_tow_thomas_bp(composite, tmp_path):
    v = values("tow-thomas", "bp", False)
    got = sens.confirm_spice("tow-thomas", "bp", v, composite=composite, folder=tmp_path)
    assert got.gains == (1e2, 1e3, 1e4)
    for err, pred in ((got.dw0, got.dw0_pred), (got.dq, got.dq_pred)):
        for e, p in zip(err, pred):
            assert e == pytest.approx(p, rel=sens.ERROR_TOL), (err, pred)
    assert abs(got.slope_w0 - got.slope_w0_pred) <= sens.SLOPE_TOL
    assert abs(got.slope_q - got.slope_q_pred) <= sens.SLOPE_TOL
    assert got.slope_q == pytest.approx(2.0 if composite else 1.0, abs=SLOPE_NEAR)
    assert max(got.fit_rms) < 1e-9
    runs = sorted(p for p in tmp_path.iterdir() if p.is_dir())
    assert len(runs) == 3
    for run, deck in zip(runs, got.decks):
        assert (run / ".spiceinit").read_text() == "set num_threads=1\nset rndseed=1\n"
        assert deck.splitlines()[0].startswith("vcvs_sens: tow-thomas bp")
        assert ".control" in deck and "print points a_gain" in deck


def test_ngspice_deck_is_the_theory_netlist():
    v = values("tow-thomas", "bp", False)
    text, _ = sens.composite_netlist(TOPOLOGIES["tow-thomas"].netlist("bp", False)[0])
    deck = sens.render_deck("tow-thomas", "bp", v, composite=True, a_gain=1e3)
    lines = {ln.split()[0]: ln.split() for ln in deck.splitlines() if ln and not ln.startswith(("*", "."))}
    for e in circuit.parse(text):
        assert lines[e.name][1:3] == list(e.nodes[:2])
        if e.kind == "opamp":
            assert lines[e.name][3:] == [e.nodes[2], e.nodes[3], "{a_gain}"]


@pytest.mark.parametrize("composite", [False, True], ids=["single", "composite"])
def test_ngspice_mfb_bp(composite):
    """The MFB bandpass keeps w0 at any gain; ngspice says the same, and its Q errors are the predicted ones."""
    got = sens.confirm_spice("mfb", "bp", values("mfb", "bp", False), composite=composite)
    assert max(abs(e) for e in got.dw0) < 1e-12 and got.slope_w0 is None
    for e, p in zip(got.dq, got.dq_pred):
        assert e == pytest.approx(p, rel=sens.ERROR_TOL)
    assert abs(got.slope_q - got.slope_q_pred) <= sens.SLOPE_TOL


@pytest.mark.parametrize("composite", [False, True], ids=["single", "composite"])
def test_ngspice_sallen_key_bp(composite, tmp_path):
    """The Sallen-Key bandpass keeps w0 at any K; ngspice says the same, and its Q errors are the predicted ones."""
    got = sens.confirm_spice("sallen-key", "bp", values("sallen-key", "bp", False), composite=composite,
                             folder=tmp_path)
    print(f"sallen-key bp {'composite' if composite else 'single'}: dQ/Q ngspice "
          f"{', '.join(f'{e:.6e}' for e in got.dq)}, slope {got.slope_q:.6f} against {got.slope_q_pred:.6f}")
    assert got.gains == (1e2, 1e3, 1e4)
    assert max(abs(e) for e in got.dw0) < 1e-12 and got.slope_w0 is None
    for e, p in zip(got.dq, got.dq_pred):
        assert e == pytest.approx(p, rel=sens.ERROR_TOL)
    assert abs(got.slope_q - got.slope_q_pred) <= sens.SLOPE_TOL
    assert abs(got.slope_q - (2.0 if composite else 1.0)) < 0.1
    assert max(got.fit_rms) < 1e-9
    if composite:
        deck = got.decks[0]
        assert "Rf_e1 out e1_k 20000.0" in deck and "Rg_e1 e1_k e1_m 10000.0" in deck
        assert "E1a e1_m 0 x b {a_gain}" in deck and "E1b out 0 b e1_k {a_gain}" in deck


# command ------------------------------------------------------------------------------------------------

def sens_cmd(*words, cwd):
    return subprocess.run([sys.executable, "-m", "boxbiq.cli", *words], capture_output=True, text=True, cwd=cwd,
                          timeout=300)


def test_cli_sallen_key_bp_composite(tmp_path):
    made = sens_cmd("synth", "--topo", "sallen-key", "--shape", "bp", "--f0", "1kHz", "--q", "2", "-o", "bp.json",
                    cwd=tmp_path)
    assert made.returncode == 0, made.stderr
    done = sens_cmd("sens", "bp.json", "--composite", cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    rows = {cells[0]: cells for cells in ([c.strip() for c in line.split("│")[1:-1]] for line in done.stdout.splitlines()
                                          if line.startswith(("│ single", "│ composite")))}
    print(f"sens --composite: single {rows['single'][4:]}, composite {rows['composite'][4:]}")
    assert rows["single"][4] == "-" and rows["composite"][4] == "-"
    assert abs(float(rows["single"][5]) - 1) < 0.1 and abs(float(rows["composite"][5]) - 2) < 0.1
    assert "w0 does not move" in done.stdout and "non-inverting composite" in done.stdout
    assert (tmp_path / "bp-sens.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_cli_refuses_design_without_rf(tmp_path):
    done = sens_cmd("sens", str(CASES_DIR / "sallen_key_bp_no_rf.json"), "--composite", cwd=tmp_path)
    print(f"sens of a design without Rf: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode == 1 and "missing Rf" in done.stderr
    assert list(tmp_path.iterdir()) == []


# plot ---------------------------------------------------------------------------------------------------

def test_plot_writes_png(tmp_path):
    import matplotlib.image as mpimg
    v = values("mfb", "lp", False)
    studies = [sens.study("mfb", "lp", v), sens.study("mfb", "lp", v, composite=True)]
    path = sens.plot(studies, tmp_path / "sub" / "sens.png", caption="test run")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    image = mpimg.imread(path)
    assert image.ndim == 3 and image.shape[0] > 100 and image.shape[1] > 100


def test_plot_refuses_nothing(tmp_path):
    with pytest.raises(SensError, match="no study"):
        sens.plot([], tmp_path / "x.png")
