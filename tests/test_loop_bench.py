"""benches/loop.py: the split of lp1m's outputs, its refusals, and known loops through the whole command."""

from __future__ import annotations

import cmath
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "loop.py"
CASE = ROOT / "tests" / "cases" / "loop" / "lp1m_two_pole.spice"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)$")

spec = importlib.util.spec_from_file_location("loop_bench", SCRIPT)
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

# a small flat lp1m: OTA1's output devices, its sense network, the filter, and wiring of each kind
SMALL = """* lp1m, extracted by Magic
.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS
X0 o1p xota1_xp VSS VSS sg13_hv_nmos w=6u l=0.5u
X1 VDD xota1_pb o1p VDD sg13_hv_pmos w=9u
+ l=1u
X2 o1p xota1_zp cap_cmim l=25u w=25u
X3 o1p xota1_cms VSS rppd l=120u w=1u b=0
X4 o1p xota1_cms cap_cmim l=9u w=9u
X5 a1n o1p cap_cmim l=28u w=28u
X6 o1p net_1 VSS rppd l=13u w=2u b=0
X7 o1n xota1_xn VSS VSS sg13_hv_nmos w=6u l=0.5u
X8 o1n xota1_cms VSS rppd l=120u w=1u b=0
X9 a1p o1n cap_cmim l=28u w=28u
X10 OUTP xota2_xp VSS VSS sg13_hv_nmos w=6u l=0.5u
X11 OUTP xota2_cms VSS rppd l=120u w=1u b=0
X12 a2n OUTP cap_cmim l=28u w=28u
X13 OUTN xota2_xn VSS VSS sg13_hv_nmos w=6u l=0.5u
X14 OUTN xota2_cms VSS rppd l=120u w=1u b=0
X15 a2p OUTN cap_cmim l=28u w=28u
Cw0 VSS o1p 1.7e-13
Cw1 a1n o1p 1.4e-13
Cw2 o1p xota1_cms 1.5e-15
Cw3 o1p xota1_zp 5.3e-15
Cw4 o1p xota2_pb 1e-16
Cw5 o1n o1p 2.9e-14
Cw6 OUTP o1p 1.5e-14
.ends lp1m
"""


def pieces(text):
    """The nodes of each element line of the split subcircuit, by element name."""
    nodes = {}
    for line in text.splitlines():
        if line and line[0] in "XC":
            first, found, _ = loop.nodes_of(line)
            nodes[first] = found
    return nodes


def test_split_places_every_terminal():
    print("splitting a small flat lp1m")
    ports, body = loop.read_subckt(SMALL)
    text, extra, counts = loop.split(ports, body)
    nodes = pieces(text)
    assert extra == ["o1p_ota", "o1n_ota", "o1p_sns", "o1n_sns", "o1p", "o1n",
                     "OUTP_ota", "OUTN_ota", "OUTP_sns", "OUTN_sns"]
    assert nodes["X0"][0] == "o1p_ota" and nodes["X1"][2] == "o1p_ota" and nodes["X2"][0] == "o1p_ota"
    assert nodes["X3"][0] == "o1p_sns" and nodes["X4"][0] == "o1p_sns"
    assert nodes["X5"][1] == "o1p" and nodes["X6"][0] == "o1p"
    assert nodes["X10"][0] == "OUTP_ota" and nodes["X11"][0] == "OUTP_sns" and nodes["X12"][1] == "OUTP"
    # wiring: to ground and to the filter stays on the filter's side, to the OTA's own nets goes with them
    assert nodes["Cw0"] == ["VSS", "o1p"] and nodes["Cw1"] == ["a1n", "o1p"]
    assert nodes["Cw2"] == ["o1p_sns", "xota1_cms"] and nodes["Cw3"] == ["o1p_ota", "xota1_zp"]
    assert nodes["Cw4"] == ["o1p", "xota2_pb"]
    assert nodes["Cw5"] == ["o1n", "o1p"] and nodes["Cw6"] == ["OUTP", "o1p"]
    assert counts[("o1p", "ota")] == 4 and counts[("o1p", "sns")] == 3 and counts[("o1p", "")] == 7
    assert f".subckt {loop.SPLIT_CELL} VDD VSS INP INN OUTP OUTN IBIAS o1p_ota" in text


@pytest.mark.parametrize("change, says", [
    (lambda t: t.replace("X8 o1n xota1_cms", "X8 o1n net_9"), "o1n_sns"),
    (lambda t: t.replace("X7 o1n xota1_xn", "X7 o1n net_8"), "o1n_ota"),
    (lambda t: t.replace(".ends lp1m\n", ""), "no .ends"),
    (lambda t: t + t, "2 subcircuits"),
    (lambda t: t.replace("lp1m VDD", "lp2m VDD"), "0 subcircuits"),
    (lambda t: t.replace("Cw0 VSS", "Q0 VSS"), "kind 'q'"),
    (lambda t: t.replace("Cw5 o1n o1p 2.9e-14", "Cw5 o1n"), "too few"),
    (lambda t: t.replace("X9 a1p o1n", "X9 a1p o1n_sns"), "already holds"),
    (lambda t: t.replace("o1n", "o9n"), "o1n (OTA1's output) is not"),
])
def test_split_refuses(change, says):
    print(f"a netlist that must be refused: {says}")
    with pytest.raises(loop.LoopError, match=re.escape(says)):
        loop.split(*loop.read_subckt(change(SMALL)))


def test_check_limits():
    print("the probes-at-zero check just inside and just past its limits")
    loop.judge_check(0.99e-6, 0.99e-6)
    for op_v, ac in ((1.01e-6, 0), (0, 1.01e-6), (math.nan, 0), (0, math.nan)):
        with pytest.raises(loop.LoopError, match="differs"):
            loop.judge_check(op_v, ac)


# the start phases of lp1m's loops as the extracted block reads them at every corner; OTA1's CM loop reads
# -180 deg too at -40 C on the sf and ss models (the crossings of doc/crossings.md)
LP1M_START_DEG = {"dm1": -180.0, "cm1": 0.0, "dm2": 0.0, "cm2": 0.0}
ALSO_DEG = {"cm1": (-180.0,)}


def good_values():
    values = {}
    for name, *_ in loop.probes():
        values.update({f"pm_{name}_deg": 60.0, f"ugf_{name}_mhz": 40.0, f"lg_{name}_dc_db": 50.0,
                       f"ph_{name}_dc_deg": LP1M_START_DEG[name] - 0.2})
    return values


def test_start_phases_are_lp1m_s():
    print(f"start phases {loop.start_phases()}")
    assert loop.start_phases() == {name: (phase,) + ALSO_DEG.get(name, ()) for name, phase in LP1M_START_DEG.items()}


def test_loop_judgement():
    print("a missing crossing and a loop gain that is not real at the sweep's start are refused")
    assert len(loop.judge_loops(good_values())) == 16
    for name in ("pm_cm2_deg", "ugf_dm1_mhz", "ph_dm2_dc_deg"):
        values = good_values()
        del values[name]
        with pytest.raises(loop.LoopError, match=name):
            loop.judge_loops(values)


@pytest.mark.parametrize("name, phases_in, phases_out", [
    ("cm1", (44.9, -44.9, 359.0, -179.0, 180.0, -135.1, -224.9), (45.1, -45.1, 134.9, -134.9, 90.0, -90.0)),
    ("dm1", (-179.0, 180.0), (0.0, -90.0)),
    ("dm2", (44.9, -44.9, 359.0), (45.1, -45.1, -180.0, 180.0, -134.9)),
    ("cm2", (0.0,), (-180.0, 90.0)),
])
def test_start_phase_against_the_probe_s_own(name, phases_in, phases_out):
    print(f"{name}: starts within 45 deg of {LP1M_START_DEG[name]:g} deg (or {ALSO_DEG.get(name, ())}) pass, "
          "others (a reversed loop) fail")
    for phase in phases_in:
        values = good_values()
        values[f"ph_{name}_dc_deg"] = phase
        assert loop.judge_loops(values)[f"ph_{name}_dc_deg"] == phase
    for phase in phases_out:
        values = good_values()
        values[f"ph_{name}_dc_deg"] = phase
        with pytest.raises(loop.LoopError, match=f"{name} {phase:.1f} deg, expected"):
            loop.judge_loops(values)


@pytest.mark.parametrize("start, margin", [(0.0, -105.0), (-180.0, 255.0)])
def test_a_reversed_cm1_is_refused_by_its_margin_from_either_start(start, margin):
    """OTA1's CM loop may start at 0 or -180 deg. Reversed, a loop that starts at 0 deg (-180 once turned
    round) falls on to -285 deg at its crossing, and one that starts at -180 deg (0 once turned round) rises to
    +75 deg: margins of -105 and 255 deg, both refused."""
    values = good_values()
    values["ph_cm1_dc_deg"], values["pm_cm1_deg"] = start, margin
    with pytest.raises(loop.LoopError, match="outside 0 to 180 deg: cm1"):
        loop.judge_loops(values)


@pytest.mark.parametrize("name", ["dm1", "cm1", "cm2"])
def test_margin_inside_0_to_180(name):
    print(f"{name}: margins just inside 0 and 180 deg pass, on and past them fail")
    for margin in (0.1, 179.9):
        values = good_values()
        values[f"pm_{name}_deg"] = margin
        assert loop.judge_loops(values)[f"pm_{name}_deg"] == margin
    for margin in (-0.1, 0.0, 180.0, 180.1, 254.0):
        values = good_values()
        values[f"pm_{name}_deg"] = margin
        with pytest.raises(loop.LoopError, match=f"outside 0 to 180 deg: {name}"):
            loop.judge_loops(values)


def run_command(tmp_path, netlist, header_text="* test header\n.param vdd=3.3\n"):
    """(exit code, figures, stderr) of benches/loop.py run as signoff runs a command bench."""
    assert shutil.which("ngspice"), "ngspice is not on PATH: the loop bench cannot run"
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    folder = tmp_path / "run"
    folder.mkdir()
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, env=env,
                          timeout=600)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"a stdout line that is not a figure: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    print(done.stderr)
    return done.returncode, figures, done.stderr


def hand_loop(gain, f1, f2, load):
    """(unity-gain frequency in Hz, phase margin in deg) of gain/((1 + jf/f1)(1 + jf/f2)) through
    Ro = 1k into the load impedance load(f), found by bisection on a log scale."""
    def t(f):
        z = load(f)
        return gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2)) * z / (z + 1e3)

    low, high = 1.0, 1e10
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(t(mid)) > 1 else (low, mid)
    phase = -math.degrees(math.atan(low / f1) + math.atan(low / f2)) + math.degrees(cmath.phase(load(low) / (load(low) + 1e3)))
    return low, 180 + phase


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def negative_load(f):
    """OTA1's load in DM in the stand-in, each side's half: -500 ohm in parallel with 300 ohm and 100 nF in series."""
    return parallel(-500.0, 300.0 + 1 / (2j * math.pi * f * 100e-9))


def test_two_pole_through_command(tmp_path):
    print("the two-pole stand-in of each OTA through the whole command")
    code, figures, log = run_command(tmp_path, CASE)
    assert code == 0, log
    # OTA1: the probe case with the negative load; OTA2: the probe case with the bench's 1 pF and 20 kOhm
    cap = lambda f: 1 / (2j * math.pi * f * 1e-12)
    expected = {
        "dm1": hand_loop(1000, 1e3, 1e6, negative_load),
        "cm1": hand_loop(200, 1e4, 5e6, lambda f: 1e15),
        "dm2": hand_loop(1000, 1e3, 1e6, lambda f: parallel(3e3, 10e3, cap(f))),
        "cm2": hand_loop(200, 1e4, 5e6, lambda f: parallel(3e3, cap(f))),
    }
    # hand_loop against the probe case's own hand figures (tests/cases/loop_probe.toml)
    assert abs(hand_loop(1000, 1e3, 1e6, lambda f: 3e3)[1] - 57.73) < 0.01
    assert abs(hand_loop(200, 1e4, 5e6, lambda f: 3e3)[1] - 74.32) < 0.01
    for name, phase in LP1M_START_DEG.items():
        print(f"{name}: starts at {figures[f'ph_{name}_dc_deg']:.2f} deg, expected {phase:g}")
        assert abs(figures[f"ph_{name}_dc_deg"] - phase) < 1
    for name, (ugf_hz, pm_deg) in expected.items():
        print(f"{name}: pm {figures[f'pm_{name}_deg']:.3f} deg, hand {pm_deg:.3f}; "
              f"ugf {figures[f'ugf_{name}_mhz']:.5f} MHz, hand {ugf_hz / 1e6:.5f}")
        assert abs(figures[f"pm_{name}_deg"] - pm_deg) < 0.05
        assert abs(figures[f"ugf_{name}_mhz"] * 1e6 / ugf_hz - 1) < 1e-3
    assert figures["check_op_err_uv"] <= 1 and figures["check_ac_err"] <= 1e-6


def test_cm1_that_starts_at_minus_180_reads_its_hand_margin(tmp_path):
    """The stand-in with the negative load on each output to VSS, so that OTA1's CM loop also starts at -180 deg
    with a pole in the right half plane (as at slow_cold and sf_cold): judged by the margin, its figure equals
    the hand loop's."""
    differential = "G1ld o1p o1n o1p o1n -1m\nR1ld o1p x1ld 600\nC1ld x1ld o1n 50n\n"
    text = CASE.read_text()
    assert differential in text
    netlist = tmp_path / "lp1m.spice"
    netlist.write_text(text.replace(differential, "G1lp o1p VSS o1p VSS -2m\nR1lp o1p x1lp 300\nC1lp x1lp VSS 100n\n"
                                                  "G1ln o1n VSS o1n VSS -2m\nR1ln o1n x1ln 300\nC1ln x1ln VSS 100n\n"))
    code, figures, log = run_command(tmp_path, netlist)
    assert code == 0, log
    ugf_hz, pm_deg = hand_loop(200, 1e4, 5e6, negative_load)
    print(f"cm1: starts at {figures['ph_cm1_dc_deg']:.2f} deg, pm {figures['pm_cm1_deg']:.3f} deg, hand {pm_deg:.3f}")
    assert abs(figures["ph_cm1_dc_deg"] + 180) < 1
    assert abs(figures["pm_cm1_deg"] - pm_deg) < 0.05
    assert abs(figures["ugf_cm1_mhz"] * 1e6 / ugf_hz - 1) < 1e-3


def test_two_pole_matches_probe_case(tmp_path):
    print("OTA1's loops through the command against tests/cases/loop_probe_two_pole.sp run alone, "
          "with the stand-in's negative load in place of RL")
    folder = tmp_path / "probe"
    folder.mkdir()
    deck = (ROOT / "tests" / "cases" / "loop_probe_two_pole.sp").read_text()
    deck = deck.replace(".include benches/loop_probe.inc", f".include {ROOT / 'benches' / 'loop_probe.inc'}")
    load = "RLp bp 0 3k\nRLn bn 0 3k\n"
    assert load in deck
    deck = deck.replace(load, "GLd bp bn bp bn -1m\nRLd bp xld 600\nCLd xld bn 50n\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    alone = {m.group(1): float(m.group(2)) for m in map(FIGURE.match, done.stdout.splitlines()) if m}
    code, figures, log = run_command(tmp_path, CASE)
    assert code == 0, log
    # the deck alone reads its phase from +180 deg at the start, 360 deg from the bench's -180
    for name, alone_name in (("pm_dm1_deg", "pm_dm_deg"), ("pm_cm1_deg", "pm_cm_deg")):
        print(f"{name} {figures[name]:.3f}, deck alone {alone[alone_name]:.3f}")
        assert abs((figures[name] - alone[alone_name] + 180) % 360 - 180) < 0.01


def test_no_crossing_fails(tmp_path):
    print("OTA2's DM gain cut to 1: its loop never crosses unity, so no figure and a non-zero exit")
    netlist = tmp_path / "lp1m.spice"
    netlist.write_text(CASE.read_text().replace("E21d xota2_xd 0 a2p a2n -1000", "E21d xota2_xd 0 a2p a2n -1"))
    code, figures, log = run_command(tmp_path, netlist)
    assert code != 0 and not figures
    assert "ugf_dm2_hz" in log


@pytest.mark.parametrize("name, line", [
    ("dm1", "E11d xota1_xd 0 a1p a1n -1000"),
    ("cm1", "E11c xota1_xc 0 xota1_cms 0 -200"),
    ("dm2", "E21d xota2_xd 0 a2p a2n -1000"),
    ("cm2", "E21c xota2_xc 0 xota2_cms 0 -200"),
])
def test_reversed_loop_fails(tmp_path, name, line):
    print(f"{name}'s gain turned round: its loop starts 180 deg from its own phase, no figure and a non-zero exit")
    text = CASE.read_text()
    assert line in text
    netlist = tmp_path / "lp1m.spice"
    netlist.write_text(text.replace(line, line.replace(" -", " ")))
    code, figures, log = run_command(tmp_path, netlist)
    assert code != 0 and not figures
    # OTA1's CM loop may start at either phase, so its reversal shows in its margin
    says = f"outside 0 to 180 deg: {name}" if name == "cm1" else "expected"
    assert f"{name} " in log and says in log, log


def test_missing_netlist_fails(tmp_path):
    print("a netlist that is not there")
    code, figures, log = run_command(tmp_path, tmp_path / "nothing.spice")
    assert code != 0 and not figures and "no such file" in log


def test_ngspice_error_fails(tmp_path):
    print("a header that ngspice can't read")
    code, figures, log = run_command(tmp_path, CASE, header_text=".include /nonexistent/models.lib\n.param vdd=3.3\n")
    assert code != 0 and not figures and "ngspice" in log
