"""benches/post/noise_figures.py on written files: groups, band edges, totals, negative sources, bad files."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "noise_figures.py"
CASES = ROOT / "tests" / "cases" / "noise"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)$")

# the case's sources add up to 1e-8 V^2 over the main sweep, shared as below (%)
TOTAL_V2 = 1e-8
SHARES = {"ota1": 40, "ota2": 10, "rin": 10, "rq": 10, "r12": 10, "r21": 15, "divider": 2, "bias": 1, "load": 1,
          "other": 1, "filter_r": 45}
F_LAST_HZ = 1e4 * 10 ** (115 / 50)


def write_density(path, points_per_decade=50, start=1e4, stop=F_LAST_HZ, scale=1.0, low_point=None):
    """A flat density whose integral over the sweep is TOTAL_V2 times scale."""
    steps = round(math.log10(stop / start) * points_per_decade)
    frequency = [start * (stop / start) ** (k / steps) for k in range(steps + 1)]
    level = scale * TOTAL_V2 / (frequency[-1] - frequency[0])
    rows = [f" {f:.12e}  {level:.12e} " for f in frequency]
    if low_point is not None:
        rows[low_point] = f" {frequency[low_point]:.12e}  {-level:.12e} "
    path.write_text("\n".join(rows) + "\n")
    return path


def case(tmp_path, raw=None, parts=None, cell=None, **density):
    """The four files in tmp_path: the written case's, with any of them replaced by text."""
    files = []
    for name, text in (("raw.txt", raw), ("parts.txt", parts), ("cell.spice", cell)):
        path = tmp_path / name
        path.write_text(text if text is not None else (CASES / name).read_text())
        files.append(path)
    density_path = write_density(tmp_path / "density.txt", **density)
    return [files[0], density_path, files[1], files[2]]


def run_post(paths, env=None, python=sys.executable):
    """(exit code, figures, stdout, stderr); every stdout line must be a figure."""
    words = [python, str(SCRIPT), *map(str, paths)]
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, timeout=60, env=env)
    print(f"noise_figures: exit {done.returncode}")
    print(done.stdout + done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a 'name = number' line: {line!r}"
        figures[match[1]] = float(match[2])
    return done.returncode, figures, done.stdout, done.stderr


def replaced(name, old, new):
    text = (CASES / name).read_text()
    assert old in text, old
    return text.replace(old, new)


# ---- groups ----

def test_shares(tmp_path):
    code, figures, out, err = run_post(case(tmp_path))
    assert code == 0 and err == ""
    for group, share in SHARES.items():
        assert figures[f"share_{group}_pct"] == pytest.approx(share, abs=1e-6), group
        assert figures[f"vn_{group}_uvrms"] == pytest.approx(math.sqrt(share / 100 * TOTAL_V2) * 1e6, rel=1e-5)
    assert sum(figures[f"share_{group}_pct"] for group in SHARES if group != "filter_r") == pytest.approx(100)
    assert abs(figures["integral_err_pct"]) < 1e-6


def test_device_totals_are_left_out(tmp_path):
    """The case's device totals (0.55 to 0.99 uV^2) are far off their sources, as ngspice-45 prints them
    for OSDI devices; only the sources count."""
    code, figures, out, err = run_post(case(tmp_path, parts=replaced(
        "parts.txt", "onoise_total_n.xdut.x1.nsg13_hv_nmos = 7.7", "onoise_total_n.xdut.x1.nsg13_hv_nmos = 1.7")))
    assert code == 0, err
    assert figures["share_ota2_pct"] == pytest.approx(10, abs=1e-6)


def schematic(first="lp1m_ota1", second="lp1m_ota2"):
    """A small lp1m schematic with its OTA cells at XOTA1 and XOTA2, and the noise of each by its path."""
    cell = "\n".join([
        *(line for name in ("lp1m_ota1", "lp1m_ota2") for line in (
            f".subckt {name} VDD VSS INP INN OUTP OUTN SNSP SNSN VCM IBIAS",
            "XM1 xp INP tail VDD sg13_hv_pmos w=8.184e-05 l=5e-07 ng=12",
            f".ends {name}")),
        ".subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS",
        f"XOTA1 VDD VSS a1p a1n o1p o1n o1p o1n vcm ib1 {first}",
        f"XOTA2 VDD VSS a2p a2n OUTP OUTN OUTP OUTN vcm ib2 {second}",
        "XRINP1 INP rinp_1 VSS rppd w=2e-06 l=1.367e-05 b=0",
        "XRINP2 rinp_1 a1n VSS rppd w=2e-06 l=1.367e-05 b=0",
        ".ends lp1m", ""])
    parts = "\n".join([
        "onoise_total = 1.000000000000e-08",
        "onoise_total_n.xdut.xota1.xm1.nsg13_hv_pmos = 3.3e-07",
        "onoise_total_n.xdut.xota1.xm1.nsg13_hv_pmos_idid = 6.000000000000e-09",
        "onoise_total_n.xdut.xota2.xm1.nsg13_hv_pmos_idid = 3.000000000000e-09",
        "onoise_total_n.xdut.xrinp1.nr1_body thermal noise = 5.000000000000e-10",
        "onoise_total_n.xdut.xrinp2.nr1_body thermal noise = 5.000000000000e-10", ""])
    return cell, parts


def test_schematic_names(tmp_path):
    """On the schematic, ngspice names OTA devices by their path through XOTA1 (lp1m_ota1) and XOTA2 (lp1m_ota2)."""
    cell, parts = schematic()
    code, figures, out, err = run_post(case(tmp_path, parts=parts, cell=cell))
    assert code == 0, err
    shares = (figures["share_ota1_pct"], figures["share_ota2_pct"], figures["share_rin_pct"])
    assert shares == pytest.approx((60, 30, 10))


@pytest.mark.parametrize("first, second", [("lp1m_ota2", "lp1m_ota1"), ("ota_fd", "lp1m_ota2"),
                                           ("lp1m_ota1", "ota_fd")])
def test_an_ota_cell_at_the_other_place_is_in_no_group(tmp_path, first, second):
    """A cell that is not its instance's own OTA cell is placed in no group, and its noise fails the check."""
    cell, parts = schematic(first, second)
    code, figures, out, err = run_post(case(tmp_path, parts=parts, cell=cell))
    assert code == 1 and out == ""
    assert "in no group" in err and "xdut.xota" in err, err


def test_signoff_dir(tmp_path):
    """Without arguments the deck's files are read from $SIGNOFF_DIR and the cell from $SIGNOFF_NETLIST."""
    paths = case(tmp_path)
    for path, name in zip(paths, ("noise_raw.txt", "noise_density.txt", "noise_parts.txt")):
        shutil.copy(path, tmp_path / name)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(paths[3]))
    code, figures, out, err = run_post([], env=env)
    assert code == 0, err
    assert figures["share_r21_pct"] == pytest.approx(15, abs=1e-6)


def test_without_netlist(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    code, figures, out, err = run_post([], env=env)
    assert code == 2 and out == ""
    assert "SIGNOFF_NETLIST" in err


def test_system_python3(tmp_path):
    """signoff's post line calls python3, without the venv."""
    python3 = shutil.which("python3", path="/usr/local/bin:/usr/bin:/bin:" + os.environ.get("PATH", ""))
    assert python3, "no python3 on PATH: the post-script can't run"
    code, figures, out, err = run_post(case(tmp_path), python=python3)
    assert code == 0, err


# ---- band edges, each just inside and just past ----

@pytest.mark.parametrize("old, new, code", [
    ("f_low_hz = 1.000000000000e+04", "f_low_hz = 1.000000000500e+04", 0),
    ("f_low_hz = 1.000000000000e+04", "f_low_hz = 1.000000002000e+04", 1),
    ("f_high_hz = 2.000000000000e+06", "f_high_hz = 1.999999999000e+06", 0),
    ("f_high_hz = 2.000000000000e+06", "f_high_hz = 1.999999990000e+06", 1),
    ("f_tail_hz = 1.995262314970e+06", "f_tail_hz = 1.995262316000e+06", 0),
    ("f_tail_hz = 1.995262314970e+06", "f_tail_hz = 1.995262320000e+06", 1),
    ("f_1mhz_hz = 1.000000000000e+06", "f_1mhz_hz = 1.000000000900e+06", 0),
    ("f_1mhz_hz = 1.000000000000e+06", "f_1mhz_hz = 1.000000010000e+06", 1),
])
def test_band_edges_in_the_raw_file(old, new, code, tmp_path):
    got, figures, out, err = run_post(case(tmp_path, raw=replaced("raw.txt", old, new)))
    assert got == code, err


def test_sweep_starting_late(tmp_path):
    raw = replaced("raw.txt", "f_low_hz = 1.000000000000e+04", "f_low_hz = 1.000010000000e+04")
    code, figures, out, err = run_post(case(tmp_path, raw=raw, start=1.00001e4))
    assert code == 1 and "starts at 10000.1" in err


@pytest.mark.parametrize("points, code", [(50, 0), (49, 1)])
def test_points_a_decade(points, code, tmp_path):
    got, figures, out, err = run_post(case(tmp_path, points_per_decade=points))
    assert got == code, err
    if code:
        assert "fewer than 50 points a decade" in err


# ---- totals ----

@pytest.mark.parametrize("scale, code", [(1.0049, 0), (1.0051, 1), (0.9951, 0), (0.9949, 1)])
def test_density_against_ngspice_total(scale, code, tmp_path):
    got, figures, out, err = run_post(case(tmp_path, scale=scale))
    assert got == code, err
    if code == 0:
        assert figures["integral_err_pct"] == pytest.approx(100 * (scale - 1), abs=1e-6)


@pytest.mark.parametrize("value, code", [("1.500005e-09", 0), ("1.500020e-09", 1), ("1.499980e-09", 1)])
def test_sources_against_onoise_total(value, code, tmp_path):
    parts = replaced("parts.txt", "nsg13_hv_pmos_flicker = 1.500000000000e-09", f"nsg13_hv_pmos_flicker = {value}")
    got, figures, out, err = run_post(case(tmp_path, parts=parts))
    assert got == code, err


def test_onoise_total_against_main_v2(tmp_path):
    raw = replaced("raw.txt", "main_v2 = 1.000000000000e-08", "main_v2 = 1.000020000000e-08")
    code, figures, out, err = run_post(case(tmp_path, raw=raw))
    assert code == 1 and "main_v2" in err


# ---- negative noise, the trap of a fully-on switch ----

@pytest.mark.parametrize("first, second", [("-1.0e-20", "-3.0e-20"), ("-3.0e-20", "-1.0e-20")])
def test_negative_sources_name_the_lowest(first, second, tmp_path):
    parts = (CASES / "parts.txt").read_text().replace(
        "onoise_total_n.xdut.x15.nsg13_hv_nmos_idid = 2.000000000000e-11",
        f"onoise_total_n.xdut.x15.nsg13_hv_nmos_idid = {first}\n"
        f"onoise_total_n.xdut.x15.nsg13_hv_nmos_igig = {second}\n"
        "onoise_total_n.xdut.x15.nsg13_hv_nmos_rgate = 2.000000000000e-11")
    code, figures, out, err = run_post(case(tmp_path, parts=parts))
    assert code == 1 and out == ""
    assert "2 noise source(s) negative" in err and "x15.nsg13_hv_nmos_" in err and "-3e-20" in err
    lowest = "igig" if second == "-3.0e-20" else "idid"
    assert f"nsg13_hv_nmos_{lowest} = -3e-20" in err


def test_negative_density(tmp_path):
    code, figures, out, err = run_post(case(tmp_path, low_point=40))
    assert code == 1 and "negative" in err


# ---- devices in no group ----

@pytest.mark.parametrize("moved, code", [("9.0e-12", 0), ("1.1e-11", 1)])
def test_unplaced_devices(moved, code, tmp_path):
    """A device missing from the cell carries 0.09% or 0.11% of the power, taken from the bias mirror."""
    left = f"{1e-10 - float(moved):.6e}"
    parts = replaced("parts.txt", "onoise_total_n.xdut.x13.nsg13_hv_pmos_idid = 1.000000000000e-10",
                     f"onoise_total_n.xdut.x13.nsg13_hv_pmos_idid = {left}\n"
                     f"onoise_total_n.xdut.x99.nsg13_hv_pmos_idid = {moved}")
    got, figures, out, err = run_post(case(tmp_path, parts=parts))
    assert got == code, err
    if code:
        assert "n.xdut.x99.nsg13_hv_pmos" in err
    else:
        assert figures["share_other_pct"] == pytest.approx(1.09, abs=1e-6)


def test_resistor_string_between_unknown_nets(tmp_path):
    """Rin's string rewired to end on OTA2's input: no element has those ends, so it is in no group."""
    cell = replaced("cell.spice", "X4 net_101_1 a1n VSS", "X4 net_101_1 a2p VSS")
    code, figures, out, err = run_post(case(tmp_path, cell=cell))
    assert code == 1 and "n.xdut.x3.nr1" in err and "n.xdut.x4.nr1" in err


# ---- missing and garbled files ----

@pytest.mark.parametrize("which", range(4))
def test_missing_file(which, tmp_path):
    paths = case(tmp_path)
    paths[which].unlink()
    code, figures, out, err = run_post(paths)
    assert code == 2 and out == ""
    assert "no such file" in err


@pytest.mark.parametrize("which", range(4))
def test_empty_file(which, tmp_path):
    paths = case(tmp_path)
    paths[which].write_text("")
    code, figures, out, err = run_post(paths)
    assert code == 2 and "empty" in err


@pytest.mark.parametrize("old, new, says", [
    ("tail_v2 = 2.386427725646e-11\n", "", "missing tail_v2"),
    ("main_v2 = 1.000000000000e-08", "main_v2 = abc", "is not a number"),
    ("main_v2 = 1.000000000000e-08", "main_v2 = nan", "main_v2 is nan"),
    ("main_v2 = 1.000000000000e-08", "main_v2 = 0", "main_v2 = 0"),
    ("f_low_hz", "noise1.f_low_hz", "not 'name = number'"),
])
def test_garbled_raw(old, new, says, tmp_path):
    code, figures, out, err = run_post(case(tmp_path, raw=replaced("raw.txt", old, new)))
    assert code == 2 and says in err


@pytest.mark.parametrize("old, new, says", [
    ("onoise_total = 1.000000000000e-08\n", "", "no onoise_total"),
    ("onoise_total = 1.000000000000e-08\n", "onoise_total = 1.0e-08\nonoise_total = 1.0e-08\n", "twice"),
    ("_idid = 2.000000000000e-09", "_idid = 2.0e-09,0.0e+00", "is not a number"),
    ("_idid = 2.000000000000e-09", "_idid = inf", "inf"),
    ("onoise_total_rld = ", "rld = ", "not 'onoise_total"),
])
def test_garbled_parts(old, new, says, tmp_path):
    code, figures, out, err = run_post(case(tmp_path, parts=replaced("parts.txt", old, new)))
    assert code == 2 and says in err


def test_parts_without_sources(tmp_path):
    code, figures, out, err = run_post(case(tmp_path, parts="onoise_total = 1.0e-08\n"))
    assert code == 2 and "pts_per_summary" in err


@pytest.mark.parametrize("rows, says", [
    ("1e4 1e-15 0\n2e4 1e-15 0\n", "3 columns"),
    ("1e4 1e-15\n2e4 nan\n", "nan"),
    ("2e4 1e-15\n1e4 1e-15\n", "rising"),
    ("1e4 1e-15\n", "1 point"),
    ("frequency onoise_spectrum\n1e4 1e-15\n2e4 1e-15\n", "is not a number"),
])
def test_garbled_density(rows, says, tmp_path):
    paths = case(tmp_path)
    paths[1].write_text(rows)
    code, figures, out, err = run_post(paths)
    assert code == 2 and says in err


@pytest.mark.parametrize("old, new, says", [
    (".subckt lp1m", ".subckt lp2m", "no .subckt lp1m"),
    (".ends lp1m", "", "has no .ends"),
    ("X16 a1n o1p cap_cmim l=28.81u w=28.81u", "X16 w=28.81u", "has no nets"),
])
def test_garbled_cell(old, new, says, tmp_path):
    code, figures, out, err = run_post(case(tmp_path, cell=replaced("cell.spice", old, new)))
    assert code == 2 and says in err


# ---- the kit's resistor in ngspice ----

def test_rppd_sources_add_up_to_4ktr(tmp_path):
    """One rppd segment alone on a node and without current: the sources that the post-script sums (r3_cmc,
    an OSDI device) give 4kTR, with R from the same run's AC impedance, and onoise_total is their sum."""
    sys.path.insert(0, str(SCRIPT.parent))
    import noise_figures

    from boxbiq import passives
    from boxbiq.ota import gmid

    deck = "\n".join([
        "rppd segment noise",
        f".lib {passives.kit_dir() / 'models' / 'cornerRES.lib'} res_typ",
        "Iin 0 n dc 0 ac 1",
        "X1 n 0 0 rppd w=2e-6 l=13.67e-6 b=0",
        ".control",
        "set sqrnoise",
        "set numdgt=12",
        "ac lin 1 10k 10k",
        "let r_ohm = real(v(n))",
        "print r_ohm",
        "noise v(n) iin lin 11 10k 1meg 1",
        "setplot noise2",
        "print all > noise_parts.txt",
        ".endc",
        ".end", ""])
    log = gmid.run_ngspice(tmp_path, deck, passives.kit_dir())
    ohm = float(re.search(r"^r_ohm = (\S+)", log, re.M)[1])
    total, parts = noise_figures.read_parts(tmp_path / "noise_parts.txt")
    sources = noise_figures.own_sources(parts)
    summed = sum(value for _, _, value in sources)
    print(f"R {ohm:.3f} ohm, {len(sources)} sources, {summed:.6e} V^2 over 10 kHz to 1 MHz")
    assert {device for device, _, _ in sources} == {"n.x1.nr1"}
    assert summed == pytest.approx(total, rel=1e-9)
    assert summed == pytest.approx(4 * 1.380649e-23 * 300.15 * ohm * (1e6 - 1e4), rel=1e-3)
