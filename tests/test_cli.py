"""boxbiq synth as the user types it: the README's commands, refusals with exit 1 and nothing written,
the committed lp1m design rebuilt, and the time of each topology printed."""

import json
import math
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LP1M = ["--topo", "tow-thomas", "--shape", "lp", "--f0", "1MHz", "--q", "0.707", "--diff"]


def synth(*words, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "boxbiq.cli", "synth", *words], capture_output=True, text=True,
                          cwd=cwd, timeout=120)


@pytest.mark.parametrize("words", [
    LP1M,
    ["--topo", "mfb", "--design", "B", "--gbn", "35", "--q", "0.6", "--normalized"],
    ["--topo", "sallen-key", "--shape", "lp", "--f0", "100kHz", "--q", "0.9", "--gbn", "50"],
])
def test_readme_commands(words, tmp_path):
    out = tmp_path / "d.json"
    done = synth(*words, "-o", str(out))
    assert done.returncode == 0, done.stderr
    design = json.loads(out.read_text())
    assert design["q"] == float(words[words.index("--q") + 1])


def test_design_b_row_on_the_command_line(tmp_path):
    """Table 5.1.3, GBn 35, Q 0.6: R 0.545544, C5n 3.187745 (the thesis on GB compensation of the MFB lowpass)."""
    out = tmp_path / "b.json"
    assert synth("--topo", "mfb", "--design", "B", "--gbn", "35", "--q", "0.6", "--normalized", "-o", str(out)).returncode == 0
    got = json.loads(out.read_text())["normalized"]["compensated"]
    assert got["R1"] == pytest.approx(0.545544, abs=1e-6) and got["R1"] == got["R2"] == got["R3"]
    assert got["C5"] == pytest.approx(3.187745, abs=1e-6) and got["C6"] == 1.0


def test_lp1m_units_and_values(tmp_path):
    out = tmp_path / "lp1m.json"
    assert synth(*LP1M, "--gbn", "60", "-o", str(out)).returncode == 0
    d = json.loads(out.read_text())
    assert d["units"]["counts"] == {"Rin": 8, "R12": 8, "R21": 8, "Rq": 6, "C1": 8, "C2": 9}
    assert d["units"]["r_unit_ohm"] == pytest.approx(1875.66, abs=0.01)
    ideal, comp = d["scaled"]["ideal"], d["scaled"]["compensated"]
    assert ideal["R12"] == pytest.approx(15005.3, abs=0.1) and ideal["C1"] == pytest.approx(10e-12, rel=1e-12)
    # design review R8: Rin moves with R12, so |H(0)| = R12/Rin stays 1
    assert comp["R12"] / comp["Rin"] == pytest.approx(1.0, rel=1e-12)
    assert comp["R12"] / ideal["R12"] == pytest.approx(0.9737, abs=1e-4)
    assert d["pairs"]["compensated"]["w0"] == pytest.approx(1.0, abs=1e-9)
    assert d["pairs"]["ideal_at_gbn"]["w0"] == pytest.approx(1 - 0.0256, abs=2e-3)


@pytest.mark.parametrize("words, says", [
    (["--f0", "1mhz"], "unit 'hz'"),
    (["--f0", "-1MHz"], "above 0"),
    (["--f0", "0"], "above 0"),
    (["--f0", "nan"], "not finite"),
    (["--f0", "inf"], "not finite"),
    (["--f0", "1MHzz"], "unit 'Hzz'"),
    (["--q", "0"], "above 0"),
    (["--q", "-0.7"], "above 0"),
    (["--topo", "nokit-biquad"], "--topo"),
    (["--shape", "hp"], "--shape"),
    (["--gbn", "0.5"], "GBn"),
])
def test_refused_with_exit_1_and_nothing_written(words, says, tmp_path):
    options = LP1M[:-1]                      # the lp1m request less --diff, as option/value pairs
    request = dict(zip(options[::2], options[1::2])) | dict(zip(words[::2], words[1::2]))
    argv = [word for pair in request.items() for word in pair] + ["--diff"]
    out = tmp_path / "d.json"
    done = synth(*argv, "-o", str(out), cwd=tmp_path)
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stderr.startswith("error: ") and says in done.stderr.replace("\n", " "), done.stderr
    assert list(tmp_path.iterdir()) == []


def test_no_differential_sallen_key(tmp_path):
    done = synth("--topo", "sallen-key", "--f0", "1kHz", "--q", "0.7", "--diff", "-o", str(tmp_path / "d.json"))
    assert done.returncode == 1 and "--diff" in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_gbn_too_low_names_the_gbn_reached(tmp_path):
    done = synth("--topo", "mfb", "--f0", "1kHz", "--q", "3", "--gbn", "2", "-o", str(tmp_path / "d.json"))
    assert done.returncode == 1 and "reached GBn" in done.stderr.replace("\n", " ")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("words", [
    LP1M + ["--gbn", "60"],
    ["--topo", "tow-thomas", "--shape", "bp", "--f0", "1MHz", "--q", "2", "--gbn", "60"],
    ["--topo", "mfb", "--design", "B", "--gbn", "35", "--q", "0.6", "--normalized"],
    ["--topo", "sallen-key", "--shape", "lp", "--f0", "100kHz", "--q", "0.9", "--gbn", "50"],
])
def test_synth_time_is_printed(words):
    """The plan asks synth to stay under 2 s; printed, not asserted (machines differ)."""
    start = time.perf_counter()
    done = synth(*words)
    took = time.perf_counter() - start
    assert done.returncode == 0, done.stderr
    print(f"\nboxbiq synth {' '.join(words)}: {took:.2f} s")


def complement_cmd(*words, cwd):
    return subprocess.run([sys.executable, "-m", "boxbiq.cli", "complement", *words], capture_output=True,
                          text=True, cwd=cwd, timeout=120)


@pytest.mark.parametrize("synth_words, to, gain", [
    (["--topo", "sallen-key", "--shape", "bp", "--f0", "10kHz", "--q", "0.707", "--gbn", "60"], "notch", 1.0),
    (["--topo", "tow-thomas", "--shape", "bp", "--f0", "1MHz", "--q", "2", "--diff", "--gbn", "60"], "allpass", 2.0),
    (["--topo", "tow-thomas", "--shape", "bp", "--f0", "1MHz", "--q", "0.707", "--diff"], "notch", 1.0),
    (["--topo", "mfb", "--shape", "bp", "--f0", "10kHz", "--q", "3", "--diff", "--gbn", "100"], "notch", 1.0),
])
def test_complement_writes_the_notch_or_allpass(synth_words, to, gain, tmp_path):
    assert synth(*synth_words, "-o", str(tmp_path / "bp.json")).returncode == 0
    done = complement_cmd("bp.json", "--to", to, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    made = json.loads((tmp_path / f"bp-{to}.json").read_text())
    assert made["shape"] == to and made["complement"]["centre_gain"] == pytest.approx(gain, rel=1e-9)
    assert made["complement"]["swapped_inputs"] == ("--diff" in synth_words)
    if made["normalized"]["compensated"]:
        assert made["pairs"]["compensated"]["w0"] == pytest.approx(1.0, abs=1e-9)
    fd = "--diff" in synth_words
    assert made["complement"]["construction"] == ("fully-differential" if fd else "swap")
    elements = set(made["normalized"]["ideal"])
    if fd:      # the feedforward elements are in the design, and written in its netlist
        assert made["complement"]["feedforward"] and set(made["complement"]["feedforward"]) <= elements
        assert all(f"\n{n} " in "\n" + made["complement"]["netlist"] for n in made["complement"]["feedforward"])
    if made["units"]:      # the fully differential Tow-Thomas: Rin goes into Rff1 (1/Rin - 1/Rq), in whole units
        counts = made["units"]["counts"]
        assert set(counts) == elements and "Rin" not in counts
        assert counts["Rff2"] == counts["R21"] and counts["Cff1"] == counts["C1"]
        if gain == 2.0:
            assert counts["Rff1"] == counts["Rq"]
        else:
            assert "Rff1" not in counts


@pytest.mark.parametrize("synth_words, to, says", [
    (["--topo", "mfb", "--shape", "bp", "--f0", "10kHz", "--q", "3"], "notch", "inverting bandpass"),
    (["--topo", "tow-thomas", "--shape", "bp", "--f0", "1MHz", "--q", "2"], "notch", "inverting"),
    (["--topo", "tow-thomas", "--shape", "lp", "--f0", "1MHz", "--q", "0.707", "--diff"], "notch", "only a bandpass"),
    (["--topo", "sallen-key", "--shape", "bp", "--f0", "10kHz", "--q", "0.707"], "highpass", "--to"),
])
def test_complement_refused_and_nothing_written(synth_words, to, says, tmp_path):
    assert synth(*synth_words, "-o", str(tmp_path / "bp.json")).returncode == 0
    done = complement_cmd("bp.json", "--to", to, cwd=tmp_path)
    assert done.returncode == 1 and says in done.stderr.replace("\n", " "), done.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == ["bp.json"]


@pytest.mark.parametrize("case", ["garbled.json", "missing.json"])
def test_complement_of_a_bad_design_file(case, tmp_path):
    done = complement_cmd(str(ROOT / "tests" / "cases" / "design" / case), "--to", "notch", cwd=tmp_path)
    assert done.returncode == 1 and done.stderr.startswith("error: ")
    assert list(tmp_path.iterdir()) == []


def test_sens_prints_both_slopes_and_writes_the_plot(tmp_path):
    assert synth("--topo", "tow-thomas", "--shape", "bp", "--f0", "1MHz", "--q", "2", "-o",
                 str(tmp_path / "bp.json")).returncode == 0
    done = subprocess.run([sys.executable, "-m", "boxbiq.cli", "sens", "bp.json", "--composite"], capture_output=True,
                          text=True, cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stderr
    cells = [[cell.strip() for cell in line.split("│")[1:-1]] for line in done.stdout.splitlines()
             if line.startswith("│ single") or line.startswith("│ composite")]
    rows = {row[0]: row for row in cells}       # amplifier, A from, A to, points, slope dw0/w0, slope dQ/Q
    single_w0, single_q = float(rows["single"][4]), float(rows["single"][5])
    comp_w0, comp_q = float(rows["composite"][4]), float(rows["composite"][5])
    assert abs(single_w0 - 1) < 0.05 and abs(single_q - 1) < 0.05
    assert abs(comp_w0 - 2) < 0.05 and abs(comp_q - 2) < 0.05
    assert (tmp_path / "bp-sens.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_sens_of_a_garbled_design(tmp_path):
    done = subprocess.run([sys.executable, "-m", "boxbiq.cli", "sens", str(ROOT / "tests/cases/design/garbled.json")],
                          capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert done.returncode == 1 and "not JSON" in done.stderr
    assert list(tmp_path.iterdir()) == []


LIMITS = str(ROOT / "signoff" / "lp1m.limits.toml")


def ota_cmd(*words, cwd, limits=True):
    return subprocess.run([sys.executable, "-m", "boxbiq.cli", "ota", *words, *(["--limits", LIMITS] if limits else [])],
                          capture_output=True, text=True, cwd=cwd, timeout=120)


@pytest.mark.parametrize("synth_words, ota_words, says", [
    (LP1M, [], "no loads"),                                                     # synth without --load-c/--load-r
    (["--topo", "mfb", "--shape", "lp", "--f0", "1kHz", "--q", "0.7", "--load-c", "1p", "--load-r", "20k"], [],
     "lp1m's kind"),
    (LP1M + ["--load-c", "1p", "--load-r", "20k"], ["--corners", "ss,ff"], "tt is needed"),
    (LP1M + ["--load-c", "1p", "--load-r", "20k"], ["--corners", "tt,nokit"], "--corners"),
    (LP1M + ["--load-c", "1p", "--load-r", "20k"], ["--tables", "no_tables_here"], "make gmid"),
    (LP1M + ["--load-c", "1p", "--load-r", "20k"], ["--limits", "no_such_limits.toml"], "no such limits file"),
    (LP1M + ["--load-c", "1p", "--load-r", "20k"], ["--limits", str(ROOT / "tests" / "cases" / "positions" / "no_noise_row.toml")],
     "0 rows of noise.vn_uvrms"),
])
def test_ota_refused_and_nothing_written(synth_words, ota_words, says, tmp_path):
    assert synth(*synth_words, "-o", str(tmp_path / "d.json")).returncode == 0
    before = (tmp_path / "d.json").read_text()
    done = ota_cmd("d.json", *ota_words, cwd=tmp_path, limits="--limits" not in ota_words)
    assert done.returncode == 1 and says in done.stderr.replace("\n", " "), done.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == ["d.json"] and (tmp_path / "d.json").read_text() == before


def test_committed_design_was_sized_by_boxbiq_ota():
    """designs/lp1m.json holds what boxbiq ota wrote; make check-design rebuilds it and compares every value."""
    design = json.loads((ROOT / "designs" / "lp1m.json").read_text())
    assert sorted(design["ota"]) == ["ota1", "ota2"]
    for position, made in design["ota"].items():
        assert made["generated_by"].startswith("boxbiq ") and " ota " in made["generated_by"]
        assert made["sizing"]["cell"] == f"lp1m_{position}"
        assert made["design"]["gbn"] == pytest.approx(made["corners"]["tt"]["gb_hz"] / design["f0_hz"], rel=1e-12)
        pair = made["sizing"]["mos"]["m12"]
        assert pair["w"] * pair["l"] >= 36e-12      # design review R9
    assert design["gbn"] == design["ota"]["ota1"]["design"]["gbn"]
    assert design["pairs"]["compensated"]["w0"] == pytest.approx(1.0, abs=1e-9)


def test_design_for_another_circuit_is_refused(tmp_path):
    """R1R5-R6 moves the input divider's R5, which only the differential MFB bandpass has."""
    done = synth("--topo", "mfb", "--shape", "bp", "--f0", "1kHz", "--q", "2", "--gbn", "60", "--design", "R1R5-R6",
                 "-o", str(tmp_path / "d.json"))
    assert done.returncode == 1 and "does not have" in done.stderr and "Traceback" not in done.stderr, done.stderr
    assert list(tmp_path.iterdir()) == []
