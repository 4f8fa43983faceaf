"""benches/post/thd_figures.py on written records: harmonic mixes, levels near the row, the checks on the drive
and the output either side of their limits, records that are short, off the period, unsettled, missing or
garbled."""

from __future__ import annotations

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
SCRIPT = ROOT / "benches" / "post" / "thd_figures.py"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)$")

GRID_S = 10e-9
ROWS = 4001
SIGNAL_HZ = 100e3
OUTPUT_VPK = 0.4985

# the post-script's limits on the drive and the output, repeated here so that a change to one fails a case
INPUT_VPK = 0.5
INPUT_VPK_TOLERANCE = 1e-4
SOURCE_THD_MAX_DBC = -100
GAIN_MIN = 0.1


def load_script():
    spec = importlib.util.spec_from_file_location("thd_figures", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def amplitude(level_dbc: float) -> float:
    return OUTPUT_VPK * 10 ** (level_dbc / 20)


def write_run(folder: Path, harmonics=None, signal_hz=SIGNAL_HZ, input_vpk=INPUT_VPK, output_vpk=OUTPUT_VPK,
              rows=ROWS, extra=None, input_harmonics=None):
    """A run folder as the deck leaves it: a sine around 1.65 V at the inputs, and at the outputs its
    fundamental plus harmonics {k: dBc}, each at its own phase; extra(time) adds to the differential output,
    and input_harmonics {k: dBc} to the differential input."""
    folder.mkdir(parents=True, exist_ok=True)
    harmonics = harmonics or {}
    input_harmonics = input_harmonics or {}
    lines = [" time v(inp) v(inn) v(outp) v(outn)"]
    for index in range(rows):
        time = index * GRID_S
        phase = 2 * math.pi * signal_hz * time
        vid = input_vpk * math.sin(phase)
        for k, level in input_harmonics.items():
            vid += input_vpk * 10 ** (level / 20) * math.sin(k * phase + 0.4 * k)
        vod = output_vpk * math.sin(phase - 0.3)
        for k, level in harmonics.items():
            vod += amplitude(level) * math.sin(k * phase + 0.7 * k)
        if extra:
            vod += extra(time)
        values = (time, 1.65 + vid / 2, 1.65 - vid / 2, 1.667 + vod / 2, 1.667 - vod / 2)
        lines.append(" " + " ".join(f"{value:.12e}" for value in values))
    (folder / "thd_tran.txt").write_text("\n".join(lines) + "\n")
    return folder


def run_post(folder: Path, python=sys.executable, args=None):
    """(exit code, figures, stderr) of the post-script on the run folder; every stdout line must be a figure."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([python, str(SCRIPT), *(args or [])], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a 'name = number' line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    print(f"thd_figures in {folder.name}: exit {done.returncode} {done.stderr.strip()}")
    return done.returncode, figures, done.stderr


def thd_of(levels) -> float:
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


# ---- known records ----

def test_pure_sine(tmp_path):
    code, figures, err = run_post(write_run(tmp_path / "run"))
    assert code == 0, err
    assert figures["thd_dbc"] < -200
    assert figures["fund_vpk"] == pytest.approx(OUTPUT_VPK, rel=1e-9)
    assert figures["in_vpk"] == pytest.approx(0.5, rel=1e-9)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(OUTPUT_VPK / 0.5), abs=1e-6)
    assert figures["source_thd_dbc"] < -200
    assert figures["repeat_ppm"] < 1e-3


@pytest.mark.parametrize("hd2, hd3", [(-70.0, -80.0), (-80.0, -70.0)])
def test_two_harmonics_both_orders(hd2, hd3, tmp_path):
    code, figures, err = run_post(write_run(tmp_path / "run", {2: hd2, 3: hd3}))
    assert code == 0, err
    assert figures["hd2_dbc"] == pytest.approx(hd2, abs=1e-6)
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=1e-6)
    assert figures["thd_dbc"] == pytest.approx(thd_of([-70.0, -80.0]), abs=1e-6)
    assert figures["fund_vpk"] == pytest.approx(OUTPUT_VPK, rel=1e-9)


def test_harmonics_two_to_nine_only(tmp_path):
    # every counted harmonic at its own level, and a large 10th and 11th that the row leaves out
    levels = {k: -75.0 - 2 * k for k in range(2, 10)}
    code, figures, err = run_post(write_run(tmp_path / "run", {**levels, 10: -40.0, 11: -45.0}))
    assert code == 0, err
    for k, level in levels.items():
        assert figures[f"hd{k}_dbc"] == pytest.approx(level, abs=1e-6)
    assert figures["thd_dbc"] == pytest.approx(thd_of(levels.values()), abs=1e-6)


# the row's -60 dBc either side, read back as the written HD3
@pytest.mark.parametrize("level", [-60.1, -59.9])
def test_level_near_the_row(level, tmp_path):
    code, figures, err = run_post(write_run(tmp_path / "run", {3: level}))
    assert code == 0, err
    print(f"thd_dbc = {figures['thd_dbc']:.9g}, written {level:g}")
    assert figures["thd_dbc"] == pytest.approx(level, abs=1e-6)
    assert figures["hd3_dbc"] == pytest.approx(level, abs=1e-6)
    assert figures["hd2_dbc"] < -200


def test_file_argument_and_system_python3(tmp_path):
    # signoff runs the post-script with the python3 on PATH, not the venv's
    python3 = shutil.which("python3")
    assert python3, "no python3 on PATH"
    folder = write_run(tmp_path / "run", {5: -90.0})
    code, figures, err = run_post(tmp_path, python=python3, args=[str(folder / "thd_tran.txt")])
    assert code == 0, err
    assert figures["hd5_dbc"] == pytest.approx(-90.0, abs=1e-6)


# ---- settling: the output must repeat over the last three periods ----

@pytest.mark.parametrize("change, settled", [(0.9e-5, True), (1.1e-5, False)])
def test_drift_just_inside_and_past(change, settled, tmp_path):
    # a ramp that moves the output by change x its amplitude each period
    slope = change * OUTPUT_VPK * SIGNAL_HZ
    code, figures, err = run_post(write_run(tmp_path / "run", extra=lambda time: slope * time))
    if settled:
        assert code == 0, err
        assert figures["repeat_ppm"] == pytest.approx(change * 1e6, rel=1e-3)
    else:
        assert code == 2 and figures == {}
        assert "not settled" in err


# one sample off by 1 mV: the last three periods are compared, from 10 us to the end
@pytest.mark.parametrize("at_index, volts, settled", [
    (999, 1e-3, True), (1000, 1e-3, False), (1000, -1e-3, False), (4000, 1e-3, False), (4000, -1e-3, False),
])
def test_repeat_span_edges(at_index, volts, settled, tmp_path):
    def extra(time):
        return volts if round(time / GRID_S) == at_index else 0.0

    code, figures, err = run_post(write_run(tmp_path / "run", extra=extra))
    print(f"{volts:g} V at {at_index * GRID_S:g} s: exit {code}")
    if settled:
        assert code == 0, err
        assert figures["repeat_ppm"] < 1e-3
    else:
        assert code == 2 and figures == {}
        assert "not settled" in err


def test_decaying_transient_fails(tmp_path):
    # a 5 us tail of 50 mV that would otherwise leak into every harmonic
    code, figures, err = run_post(write_run(tmp_path / "run", extra=lambda time: 0.05 * math.exp(-time / 5e-6)))
    assert code == 2 and figures == {}
    assert "not settled" in err


def test_transient_in_the_first_period_passes(tmp_path):
    # the deck's first period is left to settle: a tail of 200 ns is gone by 10 us
    code, figures, err = run_post(write_run(tmp_path / "run", {3: -85.0},
                                            extra=lambda time: 0.1 * math.exp(-time / 200e-9)))
    assert code == 0, err
    assert figures["hd3_dbc"] == pytest.approx(-85.0, abs=1e-6)


# ---- the drive and the output, each check either side of its limit ----

@pytest.mark.parametrize("scale", [0.9, -0.9, 1.1, -1.1])
def test_input_amplitude_tolerance(scale, tmp_path):
    input_vpk = INPUT_VPK * (1 + scale * INPUT_VPK_TOLERANCE)
    code, figures, err = run_post(write_run(tmp_path / "run", input_vpk=input_vpk))
    if abs(scale) < 1:
        assert code == 0, err
        print(f"in_vpk = {figures['in_vpk']:.9g}, written {input_vpk:.9g}")
        assert figures["in_vpk"] == pytest.approx(input_vpk, rel=1e-9)
        assert figures["gain_db"] == pytest.approx(20 * math.log10(OUTPUT_VPK / input_vpk), abs=1e-6)
    else:
        assert code == 2 and figures == {}
        assert "not the deck's" in err


# a harmonic of the drive at 0.9 and 1.1 times the limit's amplitude, then two that pass alone but not together
@pytest.mark.parametrize("levels, passes", [
    ({3: SOURCE_THD_MAX_DBC + 20 * math.log10(0.9)}, True),
    ({3: SOURCE_THD_MAX_DBC + 20 * math.log10(1.1)}, False),
    ({9: SOURCE_THD_MAX_DBC + 20 * math.log10(0.9)}, True),
    ({9: SOURCE_THD_MAX_DBC + 20 * math.log10(1.1)}, False),
    ({2: SOURCE_THD_MAX_DBC + 10 * math.log10(0.45), 5: SOURCE_THD_MAX_DBC + 10 * math.log10(0.45)}, True),
    ({2: SOURCE_THD_MAX_DBC + 10 * math.log10(0.55), 5: SOURCE_THD_MAX_DBC + 10 * math.log10(0.55)}, False),
])
def test_source_distortion(levels, passes, tmp_path):
    code, figures, err = run_post(write_run(tmp_path / "run", input_harmonics=levels))
    if passes:
        assert code == 0, err
        print(f"source_thd_dbc = {figures['source_thd_dbc']:.9g}, written {thd_of(levels.values()):.9g}")
        assert figures["source_thd_dbc"] == pytest.approx(thd_of(levels.values()), abs=1e-3)
        assert figures["thd_dbc"] < -200
    else:
        assert code == 2 and figures == {}
        assert "whole periods of one sine" in err


# below a tenth of the deck's drive the input reads as missing, above it the tolerance refuses it
@pytest.mark.parametrize("input_vpk, says", [
    (0.0, "no differential input"),
    (0.9 * GAIN_MIN * INPUT_VPK, "no differential input"),
    (1.1 * GAIN_MIN * INPUT_VPK, "not the deck's"),
])
def test_input_floor(input_vpk, says, tmp_path):
    code, figures, err = run_post(write_run(tmp_path / "run", input_vpk=input_vpk))
    assert code == 2 and figures == {}
    assert says in err


@pytest.mark.parametrize("scale", [1.1, 0.9])
def test_output_floor(scale, tmp_path):
    output_vpk = scale * GAIN_MIN * INPUT_VPK
    code, figures, err = run_post(write_run(tmp_path / "run", output_vpk=output_vpk))
    if scale > 1:
        assert code == 0, err
        print(f"fund_vpk = {figures['fund_vpk']:.9g}, written {output_vpk:.9g}")
        assert figures["fund_vpk"] == pytest.approx(output_vpk, rel=1e-9)
        assert figures["gain_db"] == pytest.approx(20 * math.log10(scale * GAIN_MIN), abs=1e-6)
    else:
        assert code == 2 and figures == {}
        assert "output fundamental" in err


def test_zero_harmonic_reads_the_floor():
    # a harmonic of exactly zero has no logarithm, so it reads as -300 dBc
    module = load_script()
    result = module.distortion({1: 1.0, **{k: 0.0 for k in range(2, 10)}})
    assert result["thd_dbc"] == -300 and result["hd2_dbc"] == -300 and result["hd9_dbc"] == -300
    result = module.distortion({1: 1.0, 2: 1e-3, **{k: 0.0 for k in range(3, 10)}})
    assert result["thd_dbc"] == pytest.approx(-60.0, abs=1e-9) and result["hd3_dbc"] == -300


@pytest.mark.parametrize("signal_hz, divides", [(100e3, True), (99e3, False), (100e3 * (1 + 1e-8), False)])
def test_grid_divides_the_period(signal_hz, divides):
    module = load_script()
    module.SIGNAL_HZ = signal_hz
    if divides:
        assert module.samples_per_period() == 1000
    else:
        with pytest.raises(module.DataError, match="do not divide"):
            module.samples_per_period()


# ---- records that are not the deck's ----

@pytest.mark.parametrize("signal_hz", [99e3, 100.5e3])
def test_not_whole_periods_fails(signal_hz, tmp_path):
    code, figures, err = run_post(write_run(tmp_path / "run", signal_hz=signal_hz))
    assert code == 2 and figures == {}
    assert "whole periods" in err


@pytest.mark.parametrize("rows, says", [(4000, "4000 rows"), (3001, "3001 rows"), (4002, "4002 rows"),
                                        (1001, "1001 rows")])
def test_short_or_long_record_fails(rows, says, tmp_path):
    code, figures, err = run_post(write_run(tmp_path / "run", rows=rows))
    assert code == 2 and figures == {}
    assert says in err


@pytest.mark.parametrize("input_vpk", [0.4, 0.25])
def test_other_drive_fails(input_vpk, tmp_path):
    code, figures, err = run_post(write_run(tmp_path / "run", input_vpk=input_vpk))
    assert code == 2 and figures == {}
    assert "not the deck's" in err


def test_dead_output_fails(tmp_path):
    code, figures, err = run_post(write_run(tmp_path / "run", output_vpk=0.01))
    assert code == 2 and figures == {}
    assert "output fundamental" in err


def replace_line(path: Path, number: int, text: str):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


BAD = {
    "no file": (lambda f: (f / "thd_tran.txt").unlink(), "no such file"),
    "empty": (lambda f: (f / "thd_tran.txt").write_text(""), "empty"),
    "blank lines only": (lambda f: (f / "thd_tran.txt").write_text("\n\n"), "empty"),
    "no header": (lambda f: replace_line(f / "thd_tran.txt", 0, " 0 1.65 1.65 1.667 1.667"), "columns"),
    "other columns": (lambda f: replace_line(f / "thd_tran.txt", 0, " time v(inp) v(inn) v(outn) v(outp)"),
                      "columns"),
    "nan": (lambda f: replace_line(f / "thd_tran.txt", 3000, " 2.999e-05 1.65 1.65 nan 1.667"), "nan"),
    "inf": (lambda f: replace_line(f / "thd_tran.txt", 3000, " 2.999e-05 1.65 1.65 inf 1.667"), "inf"),
    "garbled number": (lambda f: replace_line(f / "thd_tran.txt", 3000, " 2.999e-05 1.65 1.65 1.6.67 1.667"),
                       "not a number"),
    "missing column": (lambda f: replace_line(f / "thd_tran.txt", 3000, " 2.999e-05 1.65 1.65 1.667"), "4 values"),
    "off the grid": (lambda f: replace_line(f / "thd_tran.txt", 3000, " 2.9995e-05 1.65 1.65 1.667 1.667"),
                     "fixed grid"),
    "binary": (lambda f: (f / "thd_tran.txt").write_bytes(b"\xff\xfe\x00garbage"), "unreadable"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_file_fails(case, tmp_path):
    spoil, says = BAD[case]
    folder = write_run(tmp_path / "run")
    spoil(folder)
    code, figures, err = run_post(folder)
    assert code == 2 and figures == {}, err
    assert says in err


def test_usage(tmp_path):
    code, figures, err = run_post(tmp_path, args=["a", "b"])
    assert code == 2 and figures == {}
    assert "usage" in err
