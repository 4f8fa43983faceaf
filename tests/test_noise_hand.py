"""scripts/noise_hand.py: kT/C, the issue's figure, the tolerance of check-noise, and the deck on the
controlled-source build in ngspice, with bad inputs."""

from __future__ import annotations

import importlib.util
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "noise_hand.py"
DESIGN = ROOT / "designs" / "lp1m.json"
VCVS = ROOT / "benches" / "lp1m_vcvs.spice"
DECK = ROOT / "benches" / "noise.sp"

spec = importlib.util.spec_from_file_location("noise_hand", SCRIPT)
noise_hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_hand)

BOLTZMANN = 1.380649e-23


def run(*words):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, words)], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    print(f"noise_hand: exit {done.returncode}")
    print(done.stdout + done.stderr)
    return done


# ---- the hand figure ----

@pytest.mark.parametrize("celsius", [27.0, 125.0, -40.0])
def test_one_resistor_into_a_capacitor(celsius):
    """4kTR/(1 + (wRC)^2) over the band is kT/C (2/pi) (atan(2 pi f2 RC) - atan(2 pi f1 RC)); kT/C over a wide one."""
    ohm, farad = 14.4e3, 10e-12
    tau = ohm * farad
    kelvin = celsius + 273.15

    def gain(f):
        return 1 / (1 + 2j * math.pi * f * tau)

    band = noise_hand.band_power(gain, ohm, 10e3, 2e6, celsius)
    angle = math.atan(2 * math.pi * 2e6 * tau) - math.atan(2 * math.pi * 10e3 * tau)
    exact = BOLTZMANN * kelvin / farad * 2 / math.pi * angle
    assert band == pytest.approx(exact, rel=1e-8)
    wide = noise_hand.band_power(gain, ohm, 1e-6 / tau, 1e6 / tau, celsius)
    assert wide == pytest.approx(BOLTZMANN * kelvin / farad, rel=1e-5)


@pytest.mark.parametrize("low, high", [(2e6, 10e3), (2e6, 2e6), (0, 2e6)])
def test_band_must_rise(low, high):
    with pytest.raises(ValueError):
        noise_hand.band_power(lambda f: 1.0, 1e3, low, high, 27.0)


def test_issue_figure_is_the_whole_network_at_the_ideal_values():
    """54.5 uVrms at 27 C: Rin, Rq, R12 and R21 of both halves at the values before compensation."""
    values = noise_hand.read_design(DESIGN, "ideal")
    total = noise_hand.uvrms(sum(noise_hand.network_noise(values).values()))
    print(f"ideal values: {total:.4f} uVrms")
    assert total == pytest.approx(54.5, abs=0.05)


def test_gains_at_dc():
    """At DC every resistor's gain is R12/R; R21's is R12/Rq, since OTA1 is then an amplifier of gain Rq/Rin."""
    values = noise_hand.read_design(DESIGN, "compensated")
    gains = noise_hand.half_gains(values, 1e-3)
    assert abs(gains["rin"]) == pytest.approx(values["r12"] / values["rin"], rel=1e-6)
    assert abs(gains["r12"]) == pytest.approx(1, rel=1e-6)
    assert abs(gains["rq"]) == pytest.approx(values["r12"] / values["rq"], rel=1e-6)
    assert abs(gains["r21"]) == pytest.approx(values["r12"] / values["rq"], rel=1e-6)


# ---- the tolerance of the comparison ----

@pytest.mark.parametrize("off, ok", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_tolerance(off, ok):
    hand = {"vn_rin_uvrms": 22.0, "vn_uvrms": 54.0}
    rows, worst, within = noise_hand.compare(hand, {"vn_rin_uvrms": 22.0 * (1 + off), "vn_uvrms": 54.0}, 0.01)
    assert worst[0] == "vn_rin_uvrms"
    assert within == ok


@pytest.mark.parametrize("first, second", [(0.004, -0.02), (-0.02, 0.004)])
def test_worst_of_two_in_both_orders(first, second):
    hand = {"vn_rin_uvrms": 22.0, "vn_rq_uvrms": 26.0}
    simulated = {"vn_rin_uvrms": 22.0 * (1 + first), "vn_rq_uvrms": 26.0 * (1 + second)}
    rows, worst, within = noise_hand.compare(hand, simulated, 0.01)
    assert not within
    assert worst[3] == pytest.approx(-0.02)
    assert worst[0] == ("vn_rq_uvrms" if second == -0.02 else "vn_rin_uvrms")


# ---- the deck on the controlled-source build (ngspice, about a second) ----

def test_check_noise(tmp_path):
    done = run(DESIGN, "--vcvs", VCVS, "--run", tmp_path / "run")
    assert done.returncode == 0, done.stderr
    assert "within 1%" in done.stdout
    hand = float(re.search(r"^vn_hand_uvrms = (\S+)$", done.stdout, re.M)[1])
    # the committed design's compensated values (each OTA sized in its own place, GBn 101.6 and 45.6)
    assert hand == pytest.approx(53.92, abs=0.01)


def test_r21_doubled_on_one_half_fails(tmp_path):
    """R21P at twice its value on one half: the deck's total falls by 11% against the hand figure."""
    netlist = tmp_path / "lp1m_vcvs.spice"
    text = VCVS.read_text()
    assert "R21P o1p a2n {r21_ohm}" in text
    netlist.write_text(text.replace("R21P o1p a2n {r21_ohm}", "R21P o1p a2n {2*r21_ohm}"))
    done = run(DESIGN, "--vcvs", netlist, "--run", tmp_path / "run")
    assert done.returncode == 1
    assert "outside 1%" in done.stdout


def test_deck_without_its_total_fails(tmp_path):
    deck = tmp_path / "noise.sp"
    text = DECK.read_text()
    assert "print vn_uvrms vn_10khz_nv_rthz vn_1mhz_nv_rthz" in text
    deck.write_text(text.replace("print vn_uvrms vn_10khz_nv_rthz vn_1mhz_nv_rthz", "print vn_10khz_nv_rthz"))
    done = run(DESIGN, "--vcvs", VCVS, "--deck", deck, "--run", tmp_path / "run")
    assert done.returncode == 2 and "0 lines of vn_uvrms" in done.stderr


def test_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "lp1m_vcvs.spice"
    netlist.write_text(VCVS.read_text().replace("{rq_ohm}", "{rq_ohms}"))
    done = run(DESIGN, "--vcvs", netlist, "--run", tmp_path / "run")
    assert done.returncode == 2 and "ngspice" in done.stderr


# ---- missing and garbled inputs ----

@pytest.mark.parametrize("tolerance, code", [("0.05", 0), ("0.0501", 2), ("0", 2), ("-0.01", 2)])
def test_tolerance_bounds(tolerance, code):
    assert run(DESIGN, "--tolerance", tolerance).returncode == code


def test_missing_design(tmp_path):
    done = run(tmp_path / "none.json")
    assert done.returncode == 2 and "no such file" in done.stderr


def test_missing_netlist(tmp_path):
    done = run(DESIGN, "--vcvs", tmp_path / "none.spice", "--run", tmp_path / "run")
    assert done.returncode == 2 and "no such file" in done.stderr


def test_missing_deck(tmp_path):
    done = run(DESIGN, "--vcvs", VCVS, "--deck", tmp_path / "none.sp", "--run", tmp_path / "run")
    assert done.returncode == 2 and "no such file" in done.stderr


@pytest.mark.parametrize("change, says", [
    (lambda design: "{not json", "unreadable"),
    (lambda design: design["scaled"].pop("compensated") and design, "no scaled.compensated"),
    (lambda design: design["scaled"]["compensated"].pop("Rq") and design, "no scaled.compensated.Rq"),
    (lambda design: design["scaled"]["compensated"].update(C2=-1e-12) or design, "C2"),
    (lambda design: design["scaled"]["compensated"].update(R21="15k") or design, "R21"),
    (lambda design: design["scaled"]["compensated"].update(Rin=float("nan")) or design, "Rin"),
])
def test_garbled_design(change, says, tmp_path):
    changed = change(json.loads(DESIGN.read_text()))
    path = tmp_path / "lp1m.json"
    path.write_text(changed if isinstance(changed, str) else json.dumps(changed))
    done = run(path)
    assert done.returncode == 2 and says in done.stderr


def test_keeps_a_folder_of_something_else(tmp_path):
    (tmp_path / "notes.txt").write_text("kept")
    done = run(DESIGN, "--vcvs", VCVS, "--run", tmp_path)
    assert done.returncode == 2 and "not a run folder" in done.stderr
    assert (tmp_path / "notes.txt").read_text() == "kept"
