"""benches/post/op_figures.py on raw files of the op bench, good and bad."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "op_figures.py"
CASES = ROOT / "tests" / "cases" / "op"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)$")


def run(*args, python=sys.executable, signoff_dir=None):
    """(exit code, figures, stderr); every stdout line must be a figure."""
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    done = subprocess.run([python, str(SCRIPT), *map(str, args)], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a 'name = number' line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    print(f"op_figures {' '.join(map(str, args))}: exit {done.returncode}")
    return done.returncode, figures, done.stderr


# expected figures, worked out from the cases' raw values
@pytest.mark.parametrize("case, idd_ma, vos_mv, vocm_mv, vocm_err_mv", [
    ("outp_high.txt", 0.76092937197, 7.6922192, 1671.5441134, 21.5441134),
    ("outp_low.txt", 0.72934272785, -6.4225669, 1661.9435270, 11.9435270),
])
def test_figures_both_signs(case, idd_ma, vos_mv, vocm_mv, vocm_err_mv):
    code, figures, err = run(CASES / case)
    assert code == 0 and err == "", err
    assert set(figures) == {"idd_ma", "vos_mv", "vos_abs_mv", "vocm_mv", "vocm_err_mv"}
    assert figures["idd_ma"] == pytest.approx(idd_ma, rel=1e-8)
    assert figures["vos_mv"] == pytest.approx(vos_mv, abs=1e-6)
    assert figures["vos_abs_mv"] == pytest.approx(abs(vos_mv), abs=1e-6)
    assert figures["vocm_mv"] == pytest.approx(vocm_mv, abs=1e-4)
    assert figures["vocm_err_mv"] == pytest.approx(vocm_err_mv, abs=1e-4)


def test_vocm_err_below_half_vdd(tmp_path):
    raw = tmp_path / "op_raw.txt"
    raw.write_text("vdd_v = 3.0\nidd_a = 7e-4\nvoutp_v = 1.4900\nvoutn_v = 1.4800\nschematic_probes = 0\n")
    code, figures, err = run(raw)
    assert code == 0, err
    assert figures["vocm_mv"] == pytest.approx(1485.0)
    assert figures["vocm_err_mv"] == pytest.approx(15.0)


def test_branches():
    code, figures, err = run(CASES / "probes.txt")
    assert code == 0, err
    assert figures["idd_branches_ma"] == pytest.approx(0.73705610058, rel=1e-8)
    assert figures["idd_ota1_ma"] == pytest.approx(0.34259761241, rel=1e-8)
    assert figures["idd_ibias_ma"] == pytest.approx(0.01, rel=1e-8)
    assert figures["vcm_ref_mv"] == pytest.approx(1649.9956998, abs=1e-4)
    assert figures["vos_abs_mv"] == 0


def test_reads_the_run_folder(tmp_path):
    shutil.copy(CASES / "outp_high.txt", tmp_path / "op_raw.txt")
    code, figures, err = run(signoff_dir=tmp_path)
    assert code == 0, err
    assert figures["vos_mv"] == pytest.approx(7.6922192, abs=1e-6)


def test_system_python3(tmp_path):
    # signoff runs the post-script with the python3 on PATH, not the venv's
    python3 = shutil.which("python3")
    assert python3, "no python3 on PATH"
    shutil.copy(CASES / "outp_low.txt", tmp_path / "op_raw.txt")
    code, figures, err = run(python=python3, signoff_dir=tmp_path)
    assert code == 0, err
    assert figures["vos_abs_mv"] == pytest.approx(6.4225669, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "empty"),
    ("garbled.txt", "not 'name = number'"),
    ("short.txt", "not 'name = number'"),
    ("truncated_number.txt", "is not a number"),
    ("nan.txt", "voutp_v is nan"),
    ("missing_value.txt", "missing voutn_v"),
    ("probes_missing.txt", "missing ibr_ota1_a"),
    ("duplicate.txt", "voutp_v appears twice"),
    ("idd_reversed.txt", "idd_a is -0.000760929 A, not a positive supply current"),
])
def test_bad_file_fails(case, message):
    code, figures, err = run(CASES / case)
    assert code == 2 and figures == {}, err
    assert err.startswith("op_figures: error: ") and message in err, err


def test_missing_file_fails(tmp_path):
    code, figures, err = run(signoff_dir=tmp_path)
    assert code == 2 and figures == {}
    assert "no such file" in err, err


@pytest.mark.parametrize("text, message", [
    ("vdd_v = 3.3\nidd_a = 7e-4\nvoutp_v = 1.6\nvoutn_v = 1.6\nschematic_probes = 0.5\n", "neither 0 nor 1"),
    ("vdd_v = 3.3\nidd_a = 7e-4\nvoutp_v = 1.6\nvoutn_v = 1.6\nschematic_probes = 0\nvcm_v = 1.65\n",
     "unknown vcm_v"),
    ("vdd_v = 3.3\nidd_a = inf\nvoutp_v = 1.6\nvoutn_v = 1.6\nschematic_probes = 0\n", "idd_a is inf"),
])
def test_inconsistent_file_fails(text, message, tmp_path):
    raw = tmp_path / "op_raw.txt"
    raw.write_text(text)
    code, figures, err = run(raw)
    assert code == 2 and figures == {} and message in err, err


@pytest.mark.parametrize("idd, message", [
    ("-7e-4", "idd_a is -0.0007 A, not a positive supply current"),
    ("-1e-12", "idd_a is -1e-12 A, not a positive supply current"),
    ("0", "idd_a is 0 A, not a positive supply current"),
    ("-0.0", "idd_a is -0 A, not a positive supply current"),
    ("nan", "idd_a is nan"),
])
def test_supply_current_not_positive_fails(idd, message, tmp_path):
    raw = tmp_path / "op_raw.txt"
    raw.write_text(f"vdd_v = 3.3\nidd_a = {idd}\nvoutp_v = 1.6\nvoutn_v = 1.6\nschematic_probes = 0\n")
    code, figures, err = run(raw)
    assert code == 2 and figures == {} and message in err, err


@pytest.mark.parametrize("idd, idd_ma", [("1e-6", 0.001), ("1e-12", 1e-9)])
def test_small_positive_supply_current_passes(idd, idd_ma, tmp_path):
    raw = tmp_path / "op_raw.txt"
    raw.write_text(f"vdd_v = 3.3\nidd_a = {idd}\nvoutp_v = 1.6\nvoutn_v = 1.6\nschematic_probes = 0\n")
    code, figures, err = run(raw)
    assert code == 0 and err == "", err
    assert figures["idd_ma"] == pytest.approx(idd_ma, rel=1e-9)
