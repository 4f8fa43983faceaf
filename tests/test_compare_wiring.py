"""scripts/compare_wiring.py: each bank half against the compensation's figure within 10%; bad input"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "compare_wiring.py"
CASES = ROOT / "tests" / "cases" / "compare_wiring"


def run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)
    print(f"compare_wiring {Path(path).name}: exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


@pytest.mark.parametrize("case, code", [
    ("good", 0), ("just_inside", 0), ("just_past", 1), ("low_past", 1), ("garbled", 2), ("no_caps", 2),
])
def test_case(case, code):
    assert run(CASES / f"{case}.spice").returncode == code


def test_parallel_capacitors_add_up():
    done = run(CASES / "good.spice")
    assert "C1 a1n-o1p: 145.50 fF extracted" in done.stdout


def test_a_missing_bank_half_fails(tmp_path):
    text = (CASES / "good.spice").read_text().replace("Cw3 a2n OUTP 146.7f\n", "")
    path = tmp_path / "lp1m.spice"
    path.write_text(text)
    done = run(path)
    assert done.returncode == 1 and "C2 a2n-OUTP: 0.00 fF extracted" in done.stdout


def test_a_missing_netlist_fails(tmp_path):
    assert run(tmp_path / "lp1m.spice").returncode == 2
