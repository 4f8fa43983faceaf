"""scripts/compare_op.py: supply current against the branch sum within 1%; a case just past, both senses; bad input."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "compare_op.py"
SIM = ROOT / "tests" / "cases" / "compare_op" / "sim_tt.txt"
LABEL = "op tt schematic_probes=1.0:"


def run(sim):
    done = subprocess.run([sys.executable, str(SCRIPT), str(sim)], capture_output=True, text=True, timeout=60)
    print(f"compare_op {sim.name}: exit {done.returncode}")
    return done


def write(tmp_path, text):
    sim = tmp_path / "sim.txt"
    sim.write_text(text)
    return sim


def test_bench_output_passes():
    done = run(SIM)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "+0.000%" in done.stdout


@pytest.mark.parametrize("ratio, code", [
    (1.0099, 0), (1.0101, 1),     # just inside and just past +1%
    (0.9901, 0), (0.9899, 1),     # and -1%
    (1.0136, 1), (0.9864, 1),     # the 10 uA of IBIAS or of the divider counted twice or left out
])
def test_tolerance(ratio, code, tmp_path):
    done = run(write(tmp_path, f"{LABEL} idd_ma=0.73706, vos_mv=0, idd_branches_ma={0.73706 * ratio:.6g}\n"))
    assert done.returncode == code, done.stdout + done.stderr


def test_reads_the_probe_line_not_the_plain_one(tmp_path):
    text = f"op tt: idd_ma=0.5, vos_mv=0\n{LABEL} idd_ma=0.73706, idd_branches_ma=0.73706\n"
    done = run(write(tmp_path, text))
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("text", [
    "",
    "op tt: idd_ma=0.73706, vos_mv=0\n",                                 # probes off
    "op ss_hot schematic_probes=1.0: idd_ma=0.7, idd_branches_ma=0.7\n",  # another corner
    f"{LABEL} idd_ma=0.73706, vos_mv=0\n",                               # no branch sum
    f"{LABEL} vos_mv=0, idd_branches_ma=0.73706\n",                      # no supply current
    f"{LABEL} idd_ma=0.73706, idd_branches_ma=abc\n",
    f"{LABEL} idd_ma=0.73706, idd_branches_ma\n",
    f"{LABEL} idd_ma=0, idd_branches_ma=0\n",
    f"{LABEL} idd_ma=nan, idd_branches_ma=0.73706\n",
    f"{LABEL} idd_ma=0.73706, idd_branches_ma=0.73706\n" * 2,
])
def test_missing_or_garbled_output_fails(text, tmp_path):
    done = run(write(tmp_path, text))
    assert done.returncode == 2, done.stdout + done.stderr


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.txt").returncode == 2
