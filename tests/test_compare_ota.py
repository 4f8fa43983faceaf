"""scripts/compare_ota.py: both positions within 15%, the worst of two, missing or garbled input."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "compare_ota.py"
CASES = ROOT / "tests" / "cases" / "compare_ota"
SIMS = (CASES / "sim1_tt.txt", CASES / "sim2_tt.txt")

# the plain tt lines of the case files, in the design's units
BENCH = {"ota1": {"ugf_ol_hz": 51.712e6, "pm_deg": 74.651, "pm_cm_deg": 73.994},
         "ota2": {"ugf_ol_hz": 44.424e6, "pm_deg": 63.171, "pm_cm_deg": 70.559}}


def predictions(scale=None):
    """The bench's figures as predictions, with {(position, figure): factor} applied."""
    scale = scale or {}
    return {position: {name: value * scale.get((position, name), 1.0) for name, value in figures.items()}
            for position, figures in BENCH.items()}


def run(predicted, tmp_path, sims=SIMS):
    design = tmp_path / "design.json"
    design.write_text(json.dumps({"ota": {position: {"corners": {"tt": corner}}
                                          for position, corner in predicted.items()}}))
    done = subprocess.run([sys.executable, str(SCRIPT), str(design), *map(str, sims)], capture_output=True,
                          text=True)
    print(done.stdout + done.stderr)
    return done


def test_the_bench_against_itself(tmp_path):
    done = run(predictions(), tmp_path)
    assert done.returncode == 0
    assert done.stdout.count("+0.00%") == 9


@pytest.mark.parametrize("position", ["ota1", "ota2"])
@pytest.mark.parametrize("figure", ["ugf_ol_hz", "pm_deg", "pm_cm_deg"])
@pytest.mark.parametrize("factor, code", [(1.149, 0), (1.151, 1), (0.851, 0), (0.849, 1)])
def test_each_tolerance_just_inside_and_just_past(position, figure, factor, code, tmp_path):
    done = run(predictions({(position, figure): factor}), tmp_path)
    assert done.returncode == code
    assert f"worst {figure}: {position} " in done.stdout


@pytest.mark.parametrize("figure", ["ugf_ol_hz", "pm_deg", "pm_cm_deg"])
@pytest.mark.parametrize("first, second, worst, code", [
    (1.10, 0.84, "ota2", 1), (0.84, 1.10, "ota1", 1),     # one past, the other inside
    (1.05, 0.90, "ota2", 0), (0.90, 1.05, "ota1", 0),     # both inside, unequal
    (1.16, 1.20, "ota2", 1), (1.20, 1.16, "ota1", 1),     # both past, unequal
])
def test_the_worst_of_two_positions(figure, first, second, worst, code, tmp_path):
    done = run(predictions({("ota1", figure): first, ("ota2", figure): second}), tmp_path)
    assert done.returncode == code
    assert f"worst {figure}: {worst} " in done.stdout


def test_the_order_of_the_runs_does_not_matter(tmp_path):
    done = run(predictions({("ota1", "pm_deg"): 1.151}), tmp_path, SIMS[::-1])
    assert done.returncode == 1 and "worst pm_deg: ota1 +15.10% (outside 15%)" in done.stdout


def test_reads_the_plain_line_not_the_review_line(tmp_path):
    done = run(predictions(), tmp_path)
    assert "ota_char1 pm_dm_deg = 74.651 simulated" in done.stdout
    assert "ota_char2 gbw_mhz = 4.4424e+07 simulated" in done.stdout


@pytest.mark.parametrize("position", ["ota1", "ota2"])
def test_a_missing_run_fails(position, tmp_path):
    kept = [sim for sim in SIMS if not sim.name.startswith("sim" + position[-1])]
    assert run(predictions(), tmp_path, kept).returncode == 2


@pytest.mark.parametrize("position", ["ota1", "ota2"])
def test_a_missing_position_in_the_design_fails(position, tmp_path):
    predicted = predictions()
    del predicted[position]
    assert run(predicted, tmp_path).returncode == 2


@pytest.mark.parametrize("position", ["ota1", "ota2"])
@pytest.mark.parametrize("figure", ["ugf_ol_hz", "pm_deg", "pm_cm_deg"])
def test_a_missing_prediction_fails(position, figure, tmp_path):
    predicted = predictions()
    del predicted[position][figure]
    assert run(predicted, tmp_path).returncode == 2


@pytest.mark.parametrize("value", ["nan", "abc", None])
def test_a_garbled_prediction_fails(value, tmp_path):
    predicted = predictions()
    predicted["ota2"]["pm_cm_deg"] = value
    assert run(predicted, tmp_path).returncode == 2


@pytest.mark.parametrize("line", [
    "",                                                                      # nothing at all
    "ota_char2 ss_hot: gbw_mhz=40, pm_dm_deg=60, pm_cm_deg=70\n",            # another corner
    "ota_char2 tt: gbw_mhz=44.4, pm_dm_deg=63.2\n",                          # a figure missing
    "ota_char2 tt: gbw_mhz=abc, pm_dm_deg=63.2, pm_cm_deg=70.6\n",           # a figure garbled
    "ota_char2 tt: gbw_mhz=44.4, pm_dm_deg=63.2, pm_cm_deg=nan\n",
    "ota_char2 tt: gbw_mhz=0, pm_dm_deg=63.2, pm_cm_deg=70.6\n",
    "ota_char2 tt: gbw_mhz=44.4, pm_dm_deg=63.2, pm_cm_deg=70.6, \n",        # an item cut off
    "ota_char2 tt: gbw_mhz=44.4, pm_dm_deg=63.2, pm_cm_deg=70.6\n" * 2,      # the line twice
])
def test_a_missing_or_garbled_ota2_run_fails(line, tmp_path):
    sim = tmp_path / "sim2.txt"
    sim.write_text(line)
    assert run(predictions(), tmp_path, (SIMS[0], sim)).returncode == 2


def test_the_same_run_given_twice_fails(tmp_path):
    assert run(predictions(), tmp_path, (SIMS[0], SIMS[1], SIMS[1])).returncode == 2


def test_a_missing_file_fails(tmp_path):
    assert run(predictions(), tmp_path, (SIMS[0], tmp_path / "none.txt")).returncode == 2
