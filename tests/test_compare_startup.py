"""scripts/compare_startup.py: the startup bench's common mode against the op bench's, within 1 mV at every
corner; just inside and just past, both senses; a corner or a figure missing, garbled input."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "compare_startup.py"
CORNERS = ("tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold")
VDD = {"tt": 3.3, "ss_hot": 3.0, "ff_cold": 3.6, "sf_hot": 3.0, "fs_cold": 3.6}


def run(sim, *args):
    done = subprocess.run([sys.executable, str(SCRIPT), str(sim), *args], capture_output=True, text=True,
                          timeout=60)
    print(f"compare_startup {sim.name}: exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def sim_text(startup_off=0.0, op_err=13.7, skip=None, corner_off=None):
    """signoff sim's lines for both benches at five corners; startup reads op's figure plus startup_off mV."""
    lines = []
    for corner in CORNERS:
        if corner == skip:
            continue
        off = startup_off if corner_off in (None, corner) else 0.0
        half = VDD[corner] / 2 * 1e3
        lines.append(f"startup {corner}: vocm_err_mv={op_err + off:.5g}, vod_err_mv=1e-07, "
                     f"vocm_end_mv={half + op_err + off:.6g}, settle_err_pct=0.26")
        lines.append(f"op {corner}: idd_ma=0.737, vos_mv=0, vocm_mv={half + op_err:.6g}, vocm_err_mv={op_err:.5g}")
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    sim = tmp_path / "sim.txt"
    sim.write_text(text)
    return sim


def test_equal_figures_pass(tmp_path):
    done = run(write(tmp_path, sim_text()))
    assert done.returncode == 0
    assert "largest difference 0.000 mV over 5 corners" in done.stdout


@pytest.mark.parametrize("off, code", [(0.99, 0), (1.01, 1), (-0.99, 0), (-1.01, 1)])
@pytest.mark.parametrize("corner", ["tt", "fs_cold"])
def test_tolerance(off, code, corner, tmp_path):
    done = run(write(tmp_path, sim_text(startup_off=off, corner_off=corner)))
    assert done.returncode == code


def test_one_corner(tmp_path):
    done = run(write(tmp_path, sim_text(skip="ss_hot")), "--corners", "tt")
    assert done.returncode == 0 and "over 1 corners" in done.stdout


@pytest.mark.parametrize("text", [
    "",
    sim_text(skip="ff_cold"),
    sim_text().replace("op sf_hot:", "ac sf_hot:"),
    sim_text().replace("vocm_end_mv", "vocm_mv"),
    sim_text().replace("vocm_err_mv=13.7,", "vocm_err_mv=abc,"),
    sim_text().replace("vocm_err_mv=13.7,", "vocm_err_mv=nan,"),
    sim_text().replace("vos_mv=0", "vos_mv"),
    sim_text() + "startup tt: vocm_err_mv=13.7, vocm_end_mv=1663.7\n",
])
def test_bad_input_fails(text, tmp_path):
    done = run(write(tmp_path, text))
    assert done.returncode == 2 and done.stdout == ""


def test_missing_file(tmp_path):
    done = run(tmp_path / "none.txt")
    assert done.returncode == 2
