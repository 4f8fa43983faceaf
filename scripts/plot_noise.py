#!/usr/bin/env python3
"""doc/lp1m_noise.png: lp1m's output noise density."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
from run_record import made_by, save  # noqa: E402
sys.path.insert(0, str(ROOT / "scripts"))
import noise_figures  # noqa: E402
import noise_hand  # noqa: E402

RUN_COMMANDS = {"lp1m": "signoff run signoff/lp1m.toml", "lp1m.sim.noise": "signoff sim signoff/lp1m.toml noise"}
TOTAL = re.compile(r"^vn_uvrms = (\S+)$", re.M)


def run_total(folder: Path) -> float:
    """The deck's vn_uvrms from the run's log."""
    found = TOTAL.findall((folder / "run.log").read_text())
    if len(found) != 1:
        raise ValueError(f"{folder / 'run.log'}: {len(found)} lines of vn_uvrms, not one")
    return float(found[0])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/signoff/lp1m/spec/noise", help="the noise bench's run folders")
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--design", default="designs/lp1m.json", help="for the resistors' density in closed form")
    parser.add_argument("-o", "--output", default="doc/lp1m_noise.png")
    args = parser.parse_args(argv)

    # read every corner's run before drawing
    curves = {}
    try:
        for corner in args.corners.split(","):
            folder = Path(args.runs) / corner
            curves[corner] = (*noise_figures.read_density(folder / noise_figures.DENSITY), run_total(folder))
            print(f"read {folder}: vn_uvrms = {curves[corner][2]:.5g}")
        values = noise_hand.read_design(args.design)
    except (OSError, ValueError) as error:
        print(f"plot_noise: error: {error}", file=sys.stderr)
        return 1

    # density of each corner, then the filter's resistors alone with ideal OTAs at 27 C
    fig, axis = plt.subplots(figsize=(8, 4.8))
    for corner, (frequency, density, total) in curves.items():
        axis.loglog(frequency, [math.sqrt(value) * 1e9 for value in density], linewidth=1.2,
                    label=f"extracted lp1m, {corner}: {total:.1f} uVrms over 10 kHz to 2 MHz")
    frequency = curves[next(iter(curves))][0]
    kelvin = 27 + noise_hand.ZERO_C_K
    hand = []
    for f in frequency:
        gains = noise_hand.half_gains(values, f)
        power = sum(2 * 4 * noise_hand.BOLTZMANN * kelvin * values[name] * abs(gains[name]) ** 2
                    for name in noise_hand.ELEMENTS)
        hand.append(math.sqrt(power) * 1e9)
    axis.loglog(frequency, hand, color="grey", linestyle="--", linewidth=1,
                label="Rin, Rq, R12, R21 alone, ideal OTAs, 27 C (scripts/noise_hand.py)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential output noise (nV/rtHz)")
    axis.set_title("lp1m output noise density, OUTP − OUTN", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")

    made = made_by("scripts/plot_noise.py", args.runs, RUN_COMMANDS, argv)
    save(fig, args.output, "lp1m output noise density", "scripts/plot_noise.py", made, 0.05, wrap=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
