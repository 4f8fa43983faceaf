#!/usr/bin/env python3
"""doc/lp1m_ac.png: Bode plot of lp1m's differential response at the five corners.

    signoff run signoff/lp1m.toml      # or: signoff sim signoff/lp1m.toml ac
    .venv/bin/python scripts/plot_ac.py [--runs build/signoff/lp1m/spec/ac] [-o doc/lp1m_ac.png]

It reads each corner's ac_h.txt and post.log that the ac bench left in its run folder, prints the figures
as a table, and writes the command and the date (UTC) into the figure's caption and the PNG's metadata.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
from run_record import made_by, post_figures, save  # noqa: E402
import fit_pair  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold")
COLUMNS = ("f0_err_pct", "q", "gain_db", "f0_hz", "f0_pred_hz", "fit_rms", "f0_90_hz", "q_peak")
RUN_COMMANDS = {"lp1m": "signoff run signoff/lp1m.toml", "lp1m.sim.ac": "signoff sim signoff/lp1m.toml ac"}


def figures(path: Path) -> dict:
    return post_figures(path, COLUMNS)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/signoff/lp1m/spec/ac", help="the ac bench's run folders")
    parser.add_argument("-o", "--output", default="doc/lp1m_ac.png")
    args = parser.parse_args(argv)
    runs = Path(args.runs)

    # read every corner first: a missing one fails the plot
    data = {}
    try:
        for corner in CORNERS:
            folder = runs / corner
            data[corner] = (*fit_pair.read_wrdata(folder / "ac_h.txt"), figures(folder / "post.log"))
    except (OSError, ValueError) as error:
        print(f"plot_ac: error: {error}", file=sys.stderr)
        return 1
    print(f"read {len(data)} corners from {runs}")

    # table of figures
    print("| corner | " + " | ".join(COLUMNS) + " |")
    print("|---" * (len(COLUMNS) + 1) + "|")
    for corner, (_, _, got) in data.items():
        cells = [f"{got[name]:.6g}" for name in COLUMNS]
        print(f"| {corner} | " + " | ".join(cells) + " |")

    # magnitude and phase
    fig, (mag, phase) = plt.subplots(2, 1, figsize=(8, 6.4), sharex=True)
    for corner, (freq, h, got) in data.items():
        label = f"{corner}: f0 {got['f0_hz'] / 1e6:.4f} MHz ({got['f0_err_pct']:+.2f} %), Q {got['q']:.4f}"
        mag.semilogx(freq, 20 * np.log10(np.abs(h)), label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(h))))
    mag.set_ylabel("|H| (dB)")
    mag.set_ylim(-60, 5)
    mag.grid(True, which="both", alpha=0.3)
    mag.legend(fontsize=7, loc="lower left")
    mag.set_title("lp1m: (V(OUTP) − V(OUTN)) / (V(INP) − V(INN))", fontsize=10)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)

    made = made_by("scripts/plot_ac.py", runs, RUN_COMMANDS, argv)
    save(fig, args.output, "lp1m ac response, five corners", "scripts/plot_ac.py", made, 0.02)
    return 0


if __name__ == "__main__":
    sys.exit(main())
