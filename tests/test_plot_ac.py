"""scripts/plot_ac.py: the plot from five corners' run folders, and a missing corner that must fail."""

import shutil
import subprocess
import sys
from pathlib import Path

from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_ac.py"
CASES = ROOT / "tests" / "cases" / "ac"
CORNERS = ("tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold")


def post_figures():
    """The ac post-script's printed lines on the tt case, and its figures by name."""
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "ac_figures.py"), str(CASES / "lp1m_tt_h.txt"),
                           str(CASES / "lp1m_tt_raw.txt")], capture_output=True, text=True, check=True).stdout
    return post, {name: float(value) for name, value in (line.split(" = ") for line in post.splitlines())}


def runs(tmp_path, corners=CORNERS):
    """Run folders as the ac bench leaves them, each with the tt case's response and figures."""
    post, _ = post_figures()
    for corner in corners:
        folder = tmp_path / "ac" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "lp1m_tt_h.txt", folder / "ac_h.txt")
        (folder / "post.log").write_text(post)
    return tmp_path / "ac"


def test_plot(tmp_path):
    output = tmp_path / "ac.png"
    done = subprocess.run([sys.executable, str(SCRIPT), "--runs", str(runs(tmp_path)), "-o", str(output)],
                          capture_output=True, text=True, timeout=120, cwd=ROOT)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    _, figures = post_figures()
    row = f"| tt | {figures['f0_err_pct']:.6g} | {figures['q']:.6g} |"
    print(f"expected row from the post-script's own figures: {row}")
    assert row in done.stdout
    assert "made by: " in Image.open(output).info["Description"]


def test_a_missing_corner_fails(tmp_path):
    output = tmp_path / "ac.png"
    done = subprocess.run([sys.executable, str(SCRIPT), "--runs", str(runs(tmp_path, CORNERS[:4])), "-o", str(output)],
                          capture_output=True, text=True, timeout=120, cwd=ROOT)
    assert done.returncode == 1 and "fs_cold" in done.stderr and "no such file" in done.stderr
    assert not output.exists()
