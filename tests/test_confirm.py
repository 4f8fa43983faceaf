"""boxbiq.confirm: the VCVS decks of the three lowpasses in ngspice, against closed-form values and poles (tests/hand_poles.py).

Ideal op-amp (GBn 1e6): element values in closed form at w0 = 1, so the pair must sit at w0 = 1 and Q.
GBn 60, uncompensated: the response against the hand transfer functions of tests/hand_poles.py point by
point, and the fitted pair against the roots of their denominators.
"""

from __future__ import annotations

import math

import numpy as np
import pytest

import hand_poles
from boxbiq import confirm as cf
from boxbiq.confirm import ConfirmError, confirm

GBN_IDEAL = 1e6
TOL_IDEAL = 0.002


def tt_values(q, gain=1.0):
    """Tow-Thomas at w0 = 1: R12 = R21 = 1, C1 = C2 = 1, Rq = Q, DC gain R21/Rin."""
    return {"Rin": 1 / gain, "R12": 1.0, "R21": 1.0, "Rq": q, "C1": 1.0, "C2": 1.0}


def mfb_values(q):
    """MFB equal R = 1/3: C5 C6 = 9, C5 = 9 Q (denominator s^2 C5 C6 + 9 s C6 + 9)."""
    return {"R1": 1 / 3, "R2": 1 / 3, "R3": 1 / 3, "C5": 9 * q, "C6": 1 / q}


def sk_values(q):
    """Unity-gain Sallen-Key equal R = 1: C1 C2 = 1, w0/Q = 2 C2."""
    return {"R1": 1.0, "R2": 1.0, "C1": 2 * q, "C2": 1 / (2 * q)}


IDEAL = [
    ("tow-thomas", True, tt_values), ("tow-thomas", False, tt_values),
    ("mfb", False, mfb_values), ("sallen-key", False, sk_values),
]


def hand(topology, values, gbn, diff):
    a0 = cf.A0
    if topology == "tow-thomas":
        return hand_poles.tow_thomas(values, gbn, diff, a0)
    if topology == "mfb":
        return hand_poles.mfb(values, gbn, a0)
    return hand_poles.sallen_key(values, gbn, a0)


@pytest.mark.parametrize("q", [1 / math.sqrt(2), 2.0, 0.5])
@pytest.mark.parametrize("topology,diff,values", IDEAL, ids=["tt_diff", "tt_se", "mfb", "sallen_key"])
def test_ideal_op_amp(topology, diff, values, q):
    got = confirm(topology, "lowpass", values(q), GBN_IDEAL, diff=diff)
    assert got["f0"] == pytest.approx(1.0, rel=TOL_IDEAL), got
    assert got["q"] == pytest.approx(q, rel=TOL_IDEAL), got
    assert got["fit_rms"] < 1e-4
    assert abs(got["gain_fit_db"]) < 1e-3     # |H(0)| = 1 for each of these


def test_tow_thomas_gain():
    got = confirm("tow-thomas", "lowpass", tt_values(1 / math.sqrt(2), gain=2.0), GBN_IDEAL, diff=True)
    assert got["gain_fit_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)


@pytest.mark.parametrize("topology,diff,values", IDEAL, ids=["tt_diff", "tt_se", "mfb", "sallen_key"])
def test_response_against_hand(topology, diff, values, tmp_path):
    """ngspice's response at GBn 60 is the hand transfer function, point by point."""
    v = values(1 / math.sqrt(2))
    confirm(topology, "lowpass", v, 60, diff=diff, folder=tmp_path / "run")
    data = np.loadtxt(tmp_path / "run" / "ac.txt")
    num, den = hand(topology, v, 60, diff)
    want = hand_poles.response(num, den, data[:, 0] / cf.F0_HZ)
    got = data[:, 1] + 1j * data[:, 2]
    err = np.max(np.abs(got / want - 1))
    assert err < 1e-7, f"ngspice and the hand H(s) part by {err:.2e} (relative)"
    spiceinit = (tmp_path / "run" / ".spiceinit").read_text()
    assert "set num_threads=1" in spiceinit and "set rndseed=1" in spiceinit


def test_tow_thomas_diff_uncompensated_drift():
    """GBn 60 without compensation: the pair drifts; the fit finds the quartic's dominant roots."""
    v = tt_values(1 / math.sqrt(2))
    got = confirm("tow-thomas", "lowpass", v, 60, diff=True)
    w0, q = hand_poles.dominant_pair(hand_poles.tow_thomas(v, 60, diff=True)[1])
    assert got["f0"] == pytest.approx(w0, rel=0.001)
    assert got["q"] == pytest.approx(q, rel=0.001)
    # the plan: about -2.5 % in f0
    assert -3.0 < 100 * (got["f0"] - 1) < -2.0
    assert got["f0_90"] < got["f0"]


@pytest.mark.parametrize("topology,diff,values", IDEAL[1:], ids=["tt_se", "mfb", "sallen_key"])
def test_uncompensated_against_roots(topology, diff, values):
    v = values(1 / math.sqrt(2))
    got = confirm(topology, "lowpass", v, 60, diff=diff)
    w0, q = hand_poles.dominant_pair(hand(topology, v, 60, diff)[1])
    assert got["f0"] == pytest.approx(w0, rel=0.001)
    assert got["q"] == pytest.approx(q, rel=0.001)


@pytest.mark.parametrize("topology,shape,values,diff,message", [
    ("tow-thomas", "lowpass", {"Rin": 1, "R12": 1, "R21": 1, "Rq": 0.7, "C1": 1}, True, "missing C2"),
    ("tow-thomas", "lowpass", {**tt_values(0.7), "Rx": 1}, True, "unknown Rx"),
    ("tow-thomas", "lowpass", {**tt_values(0.7), "Rinv": 1}, True, "unknown Rinv"),
    ("tow-thomas", "lowpass", {**tt_values(0.7), "Rq": -0.7}, True, "not a positive finite"),
    ("tow-thomas", "lowpass", {**tt_values(0.7), "C1": math.nan}, True, "not a positive finite"),
    ("mfb", "lowpass", mfb_values(0.7), True, "only the Tow-Thomas"),
    ("akerberg-mossberg", "lowpass", tt_values(0.7), False, "unknown topology"),
    ("tow-thomas", "bandpass", tt_values(0.7), True, "only the lowpass"),
])
def test_refuses(topology, shape, values, diff, message):
    with pytest.raises(ConfirmError, match=message):
        confirm(topology, shape, values, 60, diff=diff)


@pytest.mark.parametrize("gbn", [0, -60, math.inf, math.nan])
def test_refuses_gbn(gbn):
    with pytest.raises(ConfirmError, match="gbn"):
        confirm("tow-thomas", "lowpass", tt_values(0.7), gbn, diff=True)


def test_no_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(ConfirmError, match="ngspice is not on PATH"):
        confirm("tow-thomas", "lowpass", tt_values(0.7), 60, diff=True)


def test_ngspice_error(monkeypatch):
    """A deck that ngspice can't read raises, with ngspice's words."""
    monkeypatch.setattr(cf, "render", lambda *a, **k: "broken\nR1 a 0 {undefined_param}\n.end\n")
    with pytest.raises(ConfirmError, match="ngspice exited"):
        confirm("tow-thomas", "lowpass", tt_values(0.7), 60, diff=True)


def test_no_figure(monkeypatch):
    """A deck that runs but prints and writes nothing raises."""
    monkeypatch.setattr(cf, "render", lambda *a, **k: "quiet\nV1 a 0 ac 1\nR1 a 0 1k\n.control\nac dec 10 1 1k\n.endc\n.end\n")
    with pytest.raises(ConfirmError, match="points = None"):
        confirm("tow-thomas", "lowpass", tt_values(0.7), 60, diff=True)


def test_bad_fit(monkeypatch):
    """A response that is not one pair (a third-order lowpass) raises from the fit."""
    deck = ("third\nVin in 0 ac 1\nR1 in a 10k\nC1 a 0 15.9155n\nE1 b 0 a 0 1\nR2 b c 10k\nC2 c 0 15.9155n\n"
            "E2 d 0 c 0 1\nR3 d out 10k\nC3 out 0 15.9155n\n.control\nac dec 100 10 100k\nlet h = v(out)\n"
            "wrdata ac.txt h\nlet points = length(h)\nprint points\n.endc\n.end\n")
    monkeypatch.setattr(cf, "render", lambda *a, **k: deck)
    with pytest.raises(ConfirmError, match="fit rms residual"):
        confirm("tow-thomas", "lowpass", tt_values(0.7), 60, diff=True)
