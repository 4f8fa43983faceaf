"""scripts/plot_startup.py: the plot from a run folder as the startup bench leaves it; a missing or short run
and a failed post-script must fail."""

import subprocess
import sys
from pathlib import Path

from PIL import Image

from test_startup import SCRIPT as POST
from test_startup import cut, write_run

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_startup.py"


def runs(tmp_path, corner="tt", **kwargs):
    """The corner's run folder with the post-script's figures in post.log."""
    folder = write_run(tmp_path / "startup" / corner, **kwargs)
    done = subprocess.run([sys.executable, str(POST), *(str(folder / name) for name in (
        "startup_tran.txt", "startup_start.txt", "startup_raw.txt"))], capture_output=True, text=True, check=True)
    (folder / "post.log").write_text(done.stdout)
    return tmp_path / "startup"


def plot(runs_folder, output, *args):
    done = subprocess.run([sys.executable, str(SCRIPT), "--runs", str(runs_folder), "-o", str(output), *args],
                          capture_output=True, text=True, timeout=120, cwd=ROOT)
    print(done.stdout + done.stderr)
    return done


def test_plot(tmp_path):
    output = tmp_path / "startup.png"
    done = plot(runs(tmp_path, cm=0.0137), output)
    assert done.returncode == 0
    assert "vocm_err_mv = 13.7" in done.stdout
    assert "scripts/plot_startup.py" in Image.open(output).info["Description"]


def test_another_corner(tmp_path):
    output = tmp_path / "startup.png"
    done = plot(runs(tmp_path, corner="ss_hot", vdd=3.0), output, "--corner", "ss_hot")
    assert done.returncode == 0 and output.exists()


def test_a_missing_corner_fails(tmp_path):
    output = tmp_path / "startup.png"
    done = plot(runs(tmp_path), output, "--corner", "ff_cold")
    assert done.returncode == 1 and "no such file" in done.stderr
    assert not output.exists()


def test_a_short_run_fails(tmp_path):
    folder = runs(tmp_path)
    cut(folder / "tt", "startup_tran.txt", 2000)
    output = tmp_path / "startup.png"
    done = plot(folder, output)
    assert done.returncode == 1 and "rows" in done.stderr
    assert not output.exists()


def test_a_failed_post_script_fails(tmp_path):
    folder = runs(tmp_path)
    (folder / "tt" / "post.log").write_text("")
    output = tmp_path / "startup.png"
    done = plot(folder, output)
    assert done.returncode == 1 and "did the post-script pass" in done.stderr
    assert not output.exists()
