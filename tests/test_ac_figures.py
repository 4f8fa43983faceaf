"""benches/post/ac_figures.py and benches/ac.sp: the post-script's refusals, the fit against a known pole pair
through the deck, f0_pred against the kit's sheet values, gain_db against the lowest point and the block's
resistor ratio."""

from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import hand_poles
from boxbiq import netlist
from boxbiq.ota import gmid
from test_passives import kit_param, kit_text

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "ac_figures.py"
DECK = ROOT / "benches" / "ac.sp"
DESIGN = ROOT / "designs" / "lp1m.json"
CASES = ROOT / "tests" / "cases" / "ac"
FIT_CASES = ROOT / "tests" / "cases" / "fit"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)$")
PRINTED = ("f0_err_pct", "q", "gain_db", "gain_fit_db", "f0_hz", "f0_pred_hz", "fit_rms", "f0_90_hz", "q_peak", "tau_ns",
           "r_replica_ohm", "c_replica_pf")
RAW_NAMES = ("vdd_v", "r_replica_ohm", "r0c0_s", "f0_design_hz", "c_replica_f", "c_replica_top_f")
FIT_TABLE = {case["file"]: case for case in tomllib.loads((FIT_CASES / "cases.toml").read_text())["case"]}
# ac_figures.py's bounds, written out: the sweep's start against f0_pred, the replica's C over the sweep
LOWEST_MAX = 0.02
C_SPREAD_MAX = 1e-6


def run_post(response, raw, python=sys.executable, env=None):
    """(exit code, figures, stdout, stderr); every stdout line must be a figure."""
    words = [python, str(SCRIPT)] + ([str(response), str(raw)] if response is not None else [])
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, timeout=60, env=env)
    figures = {}
    for line in done.stdout.splitlines():
        m = FIGURE.match(line)
        assert m, f"not a 'name = number' line: {line!r}"
        figures[m.group(1)] = float(m.group(2))
    print(done.stdout + done.stderr)
    return done.returncode, figures, done.stdout, done.stderr


def raw_without(tmp_path, name=None, replace=None):
    """The 1 MHz replica file with one line left out, or one value replaced."""
    lines = []
    for line in (CASES / "raw_1mhz.txt").read_text().splitlines():
        key = line.partition("=")[0].strip()
        if key == name:
            if replace is None:
                continue
            line = f"{key} = {replace}"
        lines.append(line)
    path = tmp_path / "ac_raw.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def raw_with(tmp_path, **values):
    """The 1 MHz replica file with some values replaced."""
    lines = []
    for line in (CASES / "raw_1mhz.txt").read_text().splitlines():
        key = line.partition("=")[0].strip()
        lines.append(f"{key} = {values[key]}" if key in values else line)
    path = tmp_path / "ac_raw.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def data_rows(path):
    """(frequency, real, imaginary) of each data row, read as plain text."""
    return [tuple(float(word) for word in line.split()) for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]


def response_from(tmp_path, source, lowest_hz):
    """A response file with the rows of source from lowest_hz up."""
    head = [line for line in source.read_text().splitlines() if line.startswith("#")]
    kept = [line for line in source.read_text().splitlines()
            if line.strip() and not line.startswith("#") and float(line.split()[0]) >= lowest_hz]
    path = tmp_path / "ac_h.txt"
    path.write_text("\n".join(head + kept) + "\n")
    return path


# ---- the post-script on files ----

def test_extracted_tt_run():
    code, figures, out, err = run_post(CASES / "lp1m_tt_h.txt", CASES / "lp1m_tt_raw.txt")
    assert code == 0 and err == ""
    assert tuple(figures) == PRINTED
    assert figures["f0_err_pct"] == pytest.approx(100 * (figures["f0_hz"] / figures["f0_pred_hz"] - 1), abs=1e-6)
    assert figures["f0_pred_hz"] == pytest.approx(1e6 * 2.343262068e-9 / (1875.168700039 * 1.24963375e-12), rel=1e-8)


def test_fit_is_fit_pairs():
    """The figures are fit_pair's own for the same file and f0_pred."""
    code, figures, out, err = run_post(CASES / "lp1m_tt_h.txt", CASES / "lp1m_tt_raw.txt")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "fit_pair.py"), str(CASES / "lp1m_tt_h.txt"),
                           "--f0-pred", repr(figures["f0_pred_hz"])], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    direct = {m.group(1): float(m.group(2)) for m in map(FIGURE.match, done.stdout.splitlines())}
    for name in ("f0_hz", "q", "gain_fit_db", "fit_rms", "f0_90_hz", "q_peak"):
        assert figures[name] == pytest.approx(direct[name], rel=1e-8), name


def test_system_python3():
    """signoff's post line calls python3: the system one has numpy but no scipy."""
    python3 = shutil.which("python3", path="/usr/local/bin:/usr/bin:/bin:" + os.environ.get("PATH", ""))
    assert python3, "no python3 on PATH: the post-script can't run"
    code, figures, out, err = run_post(CASES / "lp1m_tt_h.txt", CASES / "lp1m_tt_raw.txt", python=python3)
    assert code == 0, err
    _, venv_figures, _, _ = run_post(CASES / "lp1m_tt_h.txt", CASES / "lp1m_tt_raw.txt")
    assert figures == pytest.approx(venv_figures, rel=1e-7)


def test_signoff_dir(tmp_path):
    """Without arguments both files are read from $SIGNOFF_DIR, where the deck wrote them."""
    case = FIT_TABLE["tt_gbn60.txt"]
    shutil.copy(FIT_CASES / "tt_gbn60.txt", tmp_path / "ac_h.txt")
    shutil.copy(CASES / "raw_1mhz.txt", tmp_path / "ac_raw.txt")
    code, figures, out, err = run_post(None, None, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert code == 0, err
    assert figures["f0_hz"] == pytest.approx(case["f0_true_hz"], rel=case["tol_pct"] / 100)
    assert figures["q"] == pytest.approx(case["q_true"], rel=case["tol_pct"] / 100)


def test_gain_is_the_lowest_point():
    """gain_db is 20 log10 |h| at the file's own lowest point; the fit's K goes to gain_fit_db."""
    freq, real, imag = data_rows(CASES / "lp1m_tt_h.txt")[0]
    lowest_db = 20 * math.log10(math.hypot(real, imag))
    code, figures, out, err = run_post(CASES / "lp1m_tt_h.txt", CASES / "lp1m_tt_raw.txt")
    assert code == 0, err
    print(f"gain_db {figures['gain_db']:.5f} dB, |h| at {freq:g} Hz {lowest_db:.5f} dB, "
          f"gain_fit_db {figures['gain_fit_db']:.5f} dB")
    assert figures["gain_db"] == pytest.approx(lowest_db, abs=1e-8)


@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_sweep_start_against_its_bound(factor, tmp_path):
    """The GBn 60 case from the first sweep point at or above factor x 0.02 f0_pred (20 kHz): inside, gain_db is
    its own lowest point and |H(0)| = 1 of the hand quartic within 0.001 dB; past, no figure at all."""
    response = response_from(tmp_path, FIT_CASES / "tt_gbn60.txt", factor * LOWEST_MAX * 1e6)
    freq, real, imag = data_rows(response)[0]
    print(f"sweep from {freq:.6g} Hz, {freq / (LOWEST_MAX * 1e6):.3f} times the bound")
    code, figures, out, err = run_post(response, CASES / "raw_1mhz.txt")
    if factor < 1:
        assert code == 0, err
        assert figures["gain_db"] == pytest.approx(20 * math.log10(math.hypot(real, imag)), abs=1e-8)
        assert figures["gain_db"] == pytest.approx(0.0, abs=1e-3)
    else:
        assert code == 2 and out == ""
        assert err.startswith("ac_figures: error: ") and "above 0.02 x f0_pred = 20000 Hz" in err


@pytest.mark.parametrize("low, top, passes", [
    ("1e-12", "1.0000009e-12", True),
    ("1.0000009e-12", "1e-12", True),
    ("1e-12", "1.0000011e-12", False),
    ("1.0000011e-12", "1e-12", False),
])
def test_replica_spread_against_its_bound(low, top, passes, tmp_path):
    """c_replica_f and c_replica_top_f apart by 0.9 and 1.1 times C_SPREAD_MAX, either one the larger."""
    print(f"c_replica_f {low}, c_replica_top_f {top}: spread {float(top) / float(low) - 1:+.3g}")
    code, figures, out, err = run_post(FIT_CASES / "tt_gbn60.txt", raw_with(tmp_path, c_replica_f=low,
                                                                            c_replica_top_f=top))
    if passes:
        assert code == 0, err
        assert figures["f0_pred_hz"] == pytest.approx(1e6 * 2e-9 / (2000 * float(low)), rel=1e-9)
    else:
        assert code == 2 and out == ""
        assert "not one capacitance" in err


def test_fit_rms_just_inside():
    code, figures, out, err = run_post(FIT_CASES / "ripple_inside.txt", CASES / "raw_1mhz.txt")
    assert code == 0, err
    assert figures["fit_rms"] == pytest.approx(0.0098, rel=0.01)
    assert figures["f0_pred_hz"] == pytest.approx(1e6, rel=1e-12)


def test_fit_rms_just_past():
    code, figures, out, err = run_post(FIT_CASES / "ripple_past.txt", CASES / "raw_1mhz.txt")
    assert code == 1 and out == ""
    assert err.startswith("ac_figures: error: ") and "fit rms residual 1.020 %" in err


@pytest.mark.parametrize("file, says", [
    (None, "no such file"),
    ("empty.txt", "no data rows"),
    ("garbled.txt", "garbled.txt:202"),
    ("six_columns.txt", "6 columns"),
    ("nan.txt", "not finite"),
    ("two_plots.txt", "does not increase"),
])
def test_bad_response_file(file, says, tmp_path):
    response = FIT_CASES / file if file else tmp_path / "ac_h.txt"
    code, figures, out, err = run_post(response, CASES / "raw_1mhz.txt")
    assert code == 2 and out == ""
    assert err.startswith("ac_figures: error: ") and says in err


@pytest.mark.parametrize("name", RAW_NAMES)
def test_a_missing_replica_value(name, tmp_path):
    code, figures, out, err = run_post(FIT_CASES / "tt_gbn60.txt", raw_without(tmp_path, name))
    assert code == 2 and out == ""
    assert f"missing {name}" in err


@pytest.mark.parametrize("name, value, says", [
    ("r_replica_ohm", "nan", "r_replica_ohm is nan"),
    ("c_replica_f", "1.0e-12,0.0e+00", "is not a number"),
    ("r0c0_s", "0", "not above zero: r0c0_s"),
    ("r_replica_ohm", "-2000", "not above zero: r_replica_ohm"),
    ("c_replica_top_f", "1.00001e-12", "not one capacitance"),
])
def test_a_bad_replica_value(name, value, says, tmp_path):
    code, figures, out, err = run_post(FIT_CASES / "tt_gbn60.txt", raw_without(tmp_path, name, value))
    assert code == 2 and out == ""
    assert says in err


@pytest.mark.parametrize("text, says", [
    ("", "empty"),
    ("Error: no such vector r_replica_ohm\n", "not 'name = number'"),
    ((CASES / "raw_1mhz.txt").read_text() + "r0c0_s = 2e-09\n", "r0c0_s appears twice"),
    ((CASES / "raw_1mhz.txt").read_text() + "tau_s = 1e-09\n", "unknown tau_s"),
])
def test_garbled_replica_file(text, says, tmp_path):
    (tmp_path / "ac_raw.txt").write_text(text)
    code, figures, out, err = run_post(FIT_CASES / "tt_gbn60.txt", tmp_path / "ac_raw.txt")
    assert code == 2 and out == ""
    assert says in err


def test_a_missing_replica_file(tmp_path):
    code, figures, out, err = run_post(FIT_CASES / "tt_gbn60.txt", tmp_path / "ac_raw.txt")
    assert code == 2 and out == "" and "no such file" in err


# ---- the deck in ngspice, with a controlled-source lp1m ----

REF_OHM = 15e3
F_REF_HZ = 1e6
GB_HZ = 60e6
A0 = 1e6
GM_S = 1e-3


def stand_in(values: dict) -> str:
    """lp1m with ideal R and C and two one-pole OTAs: vod = A(s) vid, A = A0 / (1 + s A0 / (2 pi GB))."""
    lines = [".subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS", "Rib IBIAS VSS 10k",
             "Rvh VDD vcm 100k", "Rvl vcm VSS 100k"]
    for side, (a, b) in {"p": ("INP", "a1n"), "n": ("INN", "a1p")}.items():
        other = "n" if side == "p" else "p"
        out1, out2 = f"o1{side}", ("OUTP" if side == "p" else "OUTN")
        lines += [f"Rin{side} {a} {b} {values['Rin']!r}", f"Rq{side} {out1} {b} {values['Rq']!r}",
                  f"C1{side} {b} {out1} {values['C1']!r}",
                  f"R12{side} {'OUTN' if side == 'p' else 'OUTP'} {b} {values['R12']!r}",
                  f"R21{side} {out1} a2{other} {values['R21']!r}", f"C2{side} a2{other} {out2} {values['C2']!r}"]
    for k, (inp, inn, outp, outn) in enumerate((("a1p", "a1n", "o1p", "o1n"), ("a2p", "a2n", "OUTP", "OUTN")), 1):
        lines += [f"G{k} VSS x{k} {inp} {inn} {GM_S!r}", f"Rx{k} x{k} VSS {A0 / GM_S!r}",
                  f"Cx{k} x{k} VSS {GM_S / (2 * math.pi * GB_HZ)!r}",
                  f"E{k}p {outp} vcm x{k} VSS 0.5", f"E{k}n {outn} vcm x{k} VSS -0.5"]
    return "\n".join(lines + [".ends lp1m", ""])


def run_deck(folder: Path, values: dict, res="typ", cap="typ", temp=27.0, vdd=3.3, include=True):
    """benches/ac.sp at one corner of the passives, as signoff assembles it, then the post-script."""
    folder.mkdir(parents=True)
    head = [DECK.read_text().splitlines()[0],
            f".lib {KIT / 'models' / 'cornerRES.lib'} res_{res}", f".lib {KIT / 'models' / 'cornerCAP.lib'} cap_{cap}",
            f".temp {temp:g}", f".param vdd={vdd:g}"]
    if include:
        (folder / "lp1m_bench.spice").write_text(netlist.render_bench_include(DESIGN))
        head.append(".include lp1m_bench.spice")
    body = "\n".join(DECK.read_text().splitlines()[1:])
    gmid.run_ngspice(folder, "\n".join(head) + "\n" + stand_in(values) + body + "\n", KIT)
    return run_post(folder / "ac_h.txt", folder / "ac_raw.txt")


def ideal_values() -> dict:
    return json.loads(DESIGN.read_text())["scaled"]["ideal"]


def test_fit_against_the_exact_pair_through_the_deck(tmp_path):
    """Second method: the dominant pair of the quartic of two one-pole OTAs (tests/hand_poles.py)."""
    values = ideal_values()
    normal = {name: value / REF_OHM if name.startswith("R") else value * REF_OHM * 2 * math.pi * F_REF_HZ
              for name, value in values.items()}
    num, den = hand_poles.tow_thomas(normal, GB_HZ / F_REF_HZ, a0=A0)
    w0, q = hand_poles.dominant_pair(den)
    code, figures, out, err = run_deck(tmp_path / "run", values)
    assert code == 0, err
    print(f"fitted f0 {figures['f0_hz']:.7g} Hz Q {figures['q']:.6g}, pair {w0 * F_REF_HZ:.7g} Hz Q {q:.6g}")
    assert figures["f0_hz"] == pytest.approx(w0 * F_REF_HZ, rel=1e-3)
    assert figures["q"] == pytest.approx(q, rel=1e-3)
    dc_db = 20 * math.log10(abs(num(0) / den(0)))
    print(f"gain_db {figures['gain_db']:.5f} dB, gain_fit_db {figures['gain_fit_db']:.5f} dB, |H(0)| {dc_db:.5f} dB")
    assert figures["gain_db"] == pytest.approx(dc_db, abs=1e-3)
    # the fitted n0 is the model's, extrapolated from 0.2 to 2 f0, so it is held to a looser bar than gain_db
    assert figures["gain_fit_db"] == pytest.approx(dc_db, abs=5e-3)
    assert figures["f0_err_pct"] == pytest.approx(100 * (figures["f0_hz"] / figures["f0_pred_hz"] - 1), abs=1e-6)


def test_deck_without_its_include_fails(tmp_path):
    with pytest.raises(gmid.SweepError):
        run_deck(tmp_path / "run", ideal_values(), include=False)
    assert not (tmp_path / "run" / "ac_h.txt").exists()


def rppd_by_sheet(w: float, l: float, res: str, temp: float) -> float:
    """The kit's sheet and head resistance with the model's temperature coefficients, from 27 C."""
    body = kit_text("resistors_mod.lib", subckt="rppd")
    sheet = kit_param("cornerRES.lib", "rsh_rppd", f"res_{res}")
    head = kit_param("resistors_mod.lib", "rzspec", subckt="rppd")
    widen = float(re.search(r"weff=w\+([0-9.e-]+)", body).group(1))
    # R3_CMC widens weff again by its own xw (0.006, in um), which makes 0.3 % at w = 2 um
    widen += float(re.search(r"\+xw=([0-9.eE-]+)", body).group(1)) * 1e-6
    tc1, tc2, tc1rc = (float(re.search(rf"\+{name}=([-+0-9.eE]+)", body).group(1)) for name in ("tc1", "tc2", "tc1rc"))
    dt = temp - 27
    return sheet * l / (w + widen) * (1 + tc1 * dt + tc2 * dt ** 2) + 2 * head / w * (1 + tc1rc * dt)


def kit_product(file: str, name: str, section: str) -> float:
    """A parameter that the kit writes as a number or a product of numbers ('0.9*1.5E-15')."""
    words = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE*]+)\s*$", kit_text(file, section)).group(1)
    return math.prod(float(word) for word in words.split("*"))


def cmim_by_area(side: float, cap: str, temp: float) -> float:
    area = kit_product("cornerCAP.lib", "cap_carea", f"cap_{cap}")
    core = re.search(r"(?m)^\.model cmim_core C \((.*)\)", kit_text("capacitors_mod.lib")).group(1)
    edge, tc1, tc2 = (float(re.search(rf"\b{name}=([-+0-9.eE]+)", core).group(1)) for name in ("CJSW", "TC1", "TC2"))
    dt = temp - 27
    return (area * (side * 1e6) ** 2 + edge * 4 * side * 1e6) * (1 + tc1 * dt + tc2 * dt ** 2)


@pytest.mark.parametrize("corner, res, cap, temp, vdd", [
    ("tt", "typ", "typ", 27.0, 3.3),
    ("sf_hot", "wcs", "bcs", 125.0, 3.0),
    ("fs_cold", "bcs", "wcs", -40.0, 3.6),
])
def test_f0_pred_against_the_kits_sheet_values(corner, res, cap, temp, vdd, tmp_path):
    """Second method: 1 MHz R0 C0 / (R C) with R and C from the kit's sheet, head, area and edge values."""
    block = json.loads(DESIGN.read_text())["block"]
    r = rppd_by_sheet(block["replica"]["w"], block["replica"]["l"], res, temp)
    c = cmim_by_area(block["cap_unit"]["w"], cap, temp)
    by_sheet = 1e6 * block["r0c0_s"] / (r * c)
    code, figures, out, err = run_deck(tmp_path / corner, ideal_values(), res, cap, temp, vdd)
    assert code == 0, err
    print(f"{corner}: f0_pred {figures['f0_pred_hz']:.7g} Hz, by the kit's sheet values {by_sheet:.7g} Hz "
          f"(R {figures['r_replica_ohm']:.6g} against {r:.6g} ohm, C {figures['c_replica_pf']:.6g} against "
          f"{c * 1e12:.6g} pF)")
    # the replica sits at VDD/2, which moves rppd by about 5 ppm against the sheet's value
    assert figures["f0_pred_hz"] == pytest.approx(by_sheet, rel=1e-4)


def test_gain_against_the_resistor_ratio():
    """Second method: gain_db of the extracted tt run against 20 log10(R12 / Rin) of the block section."""
    res = json.loads(DESIGN.read_text())["block"]["res"]
    ratio_db = 20 * math.log10(res["r12"]["segments"] * res["r12"]["ohm"] / (res["rin"]["segments"] * res["rin"]["ohm"]))
    code, figures, out, err = run_post(CASES / "lp1m_tt_h.txt", CASES / "lp1m_tt_raw.txt")
    assert code == 0, err
    print(f"gain_db {figures['gain_db']:.5f} dB, 20 log10(R12/Rin) {ratio_db:.5f} dB")
    assert figures["gain_db"] == pytest.approx(ratio_db, abs=0.05)


GRID_M = 10e-9


@pytest.mark.parametrize("name, key", [("Rin", "rin"), ("R12", "r12"), ("R21", "r21"), ("Rq", "rq")])
def test_replica_against_each_drawn_segment(name, key):
    """R14: the replica is one segment at the ideal unit value, so each drawn segment differs from it by its
    resistor's compensation ratio, in ohm and in length (with the kit's sheet resistance at tt, 27 C)."""
    design = json.loads(DESIGN.read_text())
    block, scaled = design["block"], design["scaled"]
    ratio = scaled["compensated"][name] / scaled["ideal"][name]
    segment, replica = block["res"][key], block["replica"]
    assert segment["w"] == replica["w"]
    assert scaled["ideal"][name] == pytest.approx(design["units"]["counts"][name] * design["units"]["r_unit_ohm"],
                                                  rel=1e-12)
    ohm_per_m = rppd_by_sheet(replica["w"], 1.0, "typ", 27.0) - rppd_by_sheet(replica["w"], 0.0, "typ", 27.0)
    step_ohm = ohm_per_m * GRID_M
    wanted_dl = (ratio - 1) * design["units"]["r_unit_ohm"] / ohm_per_m
    print(f"{name}: ratio {ratio:.6f}, segment {segment['l'] * 1e6:.2f} um against replica {replica['l'] * 1e6:.2f} um, "
          f"difference {(segment['l'] - replica['l']) * 1e6:+.4f} um, by the ratio {wanted_dl * 1e6:+.4f} um")
    # each length is snapped to the grid on its own, so the two together are within one step
    assert segment["l"] - replica["l"] == pytest.approx(wanted_dl, abs=GRID_M * (1 + 1e-6))
    assert segment["ohm"] / replica["ohm"] == pytest.approx(ratio, abs=step_ohm / replica["ohm"] * (1 + 1e-6))
    assert abs(ratio - 1) > 2 * GRID_M / replica["l"], f"{name}: no compensation to tell from the grid"
