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


def good_values():
    values = {}
    for name, *_ in loop.probes():
        values.update({f"pm_{name}_deg": 60.0, f"ugf_{name}_mhz": 40.0, f"lg_{name}_dc_db": 50.0,
                       f"ph_{name}_dc_deg": -1.0})
    return values


def test_loop_judgement():
    print("a missing crossing and a loop gain that is not real at the sweep's start are refused")
    assert len(loop.judge_loops(good_values())) == 16
    for name in ("pm_cm2_deg", "ugf_dm1_mhz", "ph_dm2_dc_deg"):
        values = good_values()
        del values[name]
        with pytest.raises(loop.LoopError, match=name):
            loop.judge_loops(values)
    for phase in (45.1, -45.1, -134.9, -225.1):
        values = good_values()
        values["ph_cm1_dc_deg"] = phase
        with pytest.raises(loop.LoopError, match="cm1"):
            loop.judge_loops(values)
    for phase in (44.9, -44.9, -135.1, -224.9):
        values["ph_cm1_dc_deg"] = phase
        assert loop.judge_loops(values)["ph_cm1_dc_deg"] == phase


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


def test_two_pole_through_command(tmp_path):
    print("the two-pole stand-in of each OTA through the whole command")
    code, figures, log = run_command(tmp_path, CASE)
    assert code == 0, log
    # OTA1: the probe case itself; OTA2: the same with the bench's 1 pF and 20 kOhm on its outputs
    cap = lambda f: 1 / (2j * math.pi * f * 1e-12)
    expected = {
        "dm1": hand_loop(1000, 1e3, 1e6, lambda f: 3e3),
        "cm1": hand_loop(200, 1e4, 5e6, lambda f: 3e3),
        "dm2": hand_loop(1000, 1e3, 1e6, lambda f: parallel(3e3, 10e3, cap(f))),
        "cm2": hand_loop(200, 1e4, 5e6, lambda f: parallel(3e3, cap(f))),
    }
    assert abs(expected["dm1"][1] - 57.73) < 0.01 and abs(expected["cm1"][1] - 74.32) < 0.01
    for name, (ugf_hz, pm_deg) in expected.items():
        print(f"{name}: pm {figures[f'pm_{name}_deg']:.3f} deg, hand {pm_deg:.3f}; "
              f"ugf {figures[f'ugf_{name}_mhz']:.5f} MHz, hand {ugf_hz / 1e6:.5f}")
        assert abs(figures[f"pm_{name}_deg"] - pm_deg) < 0.05
        assert abs(figures[f"ugf_{name}_mhz"] * 1e6 / ugf_hz - 1) < 1e-3
    assert figures["check_op_err_uv"] <= 1 and figures["check_ac_err"] <= 1e-6


def test_two_pole_matches_probe_case(tmp_path):
    print("OTA1's loops through the command against tests/cases/loop_probe_two_pole.sp run alone")
    folder = tmp_path / "probe"
    folder.mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "loop_probe_two_pole.sp", folder / "deck.sp")
    (folder / "deck.sp").write_text((folder / "deck.sp").read_text().replace(
        ".include benches/loop_probe.inc", f".include {ROOT / 'benches' / 'loop_probe.inc'}"))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    alone = {m.group(1): float(m.group(2)) for m in map(FIGURE.match, done.stdout.splitlines()) if m}
    code, figures, log = run_command(tmp_path, CASE)
    assert code == 0, log
    assert abs(figures["pm_dm1_deg"] - alone["pm_dm_deg"]) < 0.01
    assert abs(figures["pm_cm1_deg"] - alone["pm_cm_deg"]) < 0.01


def test_no_crossing_fails(tmp_path):
    print("OTA2's DM gain cut to 1: its loop never crosses unity, so no figure and a non-zero exit")
    netlist = tmp_path / "lp1m.spice"
    netlist.write_text(CASE.read_text().replace("E21d xota2_xd 0 a2p a2n -1000", "E21d xota2_xd 0 a2p a2n -1"))
    code, figures, log = run_command(tmp_path, netlist)
    assert code != 0 and not figures
    assert "ugf_dm2_hz" in log


def test_positive_feedback_reads_negative(tmp_path):
    print("OTA1's CM gain turned round: the loop starts at -180 deg and its margin is negative")
    netlist = tmp_path / "lp1m.spice"
    netlist.write_text(CASE.read_text().replace("E11c xota1_xc 0 xota1_cms 0 -200", "E11c xota1_xc 0 xota1_cms 0 200"))
    code, figures, log = run_command(tmp_path, netlist)
    assert code == 0, log
    # T = -150/((1 + jf/10k)(1 + jf/5M)): hand figure from the same crossing, 180 deg less phase
    ugf_hz, pm_deg = hand_loop(200, 1e4, 5e6, lambda f: 3e3)
    print(f"pm_cm1_deg {figures['pm_cm1_deg']:.3f}, hand {pm_deg - 180:.3f}")
    assert abs(figures["ph_cm1_dc_deg"] + 180) < 1
    assert abs(figures["pm_cm1_deg"] - (pm_deg - 180)) < 0.05


def test_missing_netlist_fails(tmp_path):
    print("a netlist that is not there")
    code, figures, log = run_command(tmp_path, tmp_path / "nothing.spice")
    assert code != 0 and not figures and "no such file" in log


def test_ngspice_error_fails(tmp_path):
    print("a header that ngspice can't read")
    code, figures, log = run_command(tmp_path, CASE, header_text=".include /nonexistent/models.lib\n.param vdd=3.3\n")
    assert code != 0 and not figures and "ngspice" in log
