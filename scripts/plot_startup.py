#!/usr/bin/env python3
"""doc/lp1m_startup.png: lp1m's start-up from 0 V at one corner.

    signoff run signoff/lp1m.toml      # or: signoff sim signoff/lp1m.toml startup
    .venv/bin/python scripts/plot_startup.py [--runs build/signoff/lp1m/spec/startup] [--corner tt] [-o doc/lp1m_startup.png]

It reads the corner's startup_tran.txt and post.log that the startup bench left in its run folder, checks the
data as the post-script does, prints the figures, and writes the command and the date (UTC) into the figure's
caption and the PNG's metadata.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
from run_record import made_by, post_figures, save  # noqa: E402
import startup_figures  # noqa: E402

GATED = ("vocm_err_mv", "vod_err_mv", "outp_pp_mv", "outn_pp_mv", "settle_err_pct")
RUN_COMMANDS = {"lp1m": "signoff run signoff/lp1m.toml", "lp1m.sim.startup": "signoff sim signoff/lp1m.toml startup"}


def figures(path: Path) -> dict:
    return post_figures(path, GATED)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/signoff/lp1m/spec/startup", help="the startup bench's run folders")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-o", "--output", default="doc/lp1m_startup.png")
    args = parser.parse_args(argv)
    folder = Path(args.runs) / args.corner

    # read and check the run before drawing
    try:
        tran = startup_figures.read_tran(folder / "startup_tran.txt")
        got = figures(folder / "post.log")
    except (OSError, ValueError) as error:
        print(f"plot_startup: error: {error}", file=sys.stderr)
        return 1
    print(f"read {folder}")
    for name in GATED + ("vocm_off_end_mv", "step_gain"):
        if name in got:
            print(f"{name} = {got[name]:.6g}")

    # supply and outputs, then the common mode and the difference in mV
    time_us = [time * 1e6 for time in tran["time"]]
    vdd, outp, outn = tran["v(vdd)"], tran["v(outp)"], tran["v(outn)"]
    cm_mv = [((p + n) / 2 - v / 2) * 1e3 for p, n, v in zip(outp, outn, vdd)]
    vod_mv = [(p - n) * 1e3 for p, n in zip(outp, outn)]
    fig, (volts, errors) = plt.subplots(2, 1, figsize=(8, 6.4), sharex=True)
    volts.plot(time_us, vdd, label="VDD", color="black", linewidth=1)
    volts.plot(time_us, [v / 2 for v in vdd], label="VDD/2", color="grey", linestyle=":", linewidth=1)
    volts.plot(time_us, outp, label="OUTP", linewidth=1)
    volts.plot(time_us, outn, label="OUTN", linewidth=1, linestyle="--")
    volts.set_ylabel("V")
    volts.grid(True, alpha=0.3)
    volts.legend(fontsize=7, loc="lower right")
    volts.set_title(f"lp1m start-up at {args.corner}: VDD from 0 V in 10 us, 20 mV differential step at 40 us",
                    fontsize=10)

    errors.plot(time_us, cm_mv, label=f"VOCM − VDD/2 (largest over 30 to 40 us: {got['vocm_err_mv']:.2f} mV)",
                linewidth=1)
    errors.plot(time_us, vod_mv, label=f"OUTP − OUTN (step gain {got.get('step_gain', float('nan')):.5f})",
                linewidth=1)
    errors.axvspan(30, 40, color="tab:green", alpha=0.1, label="window of the rows")
    for level in (-50, 50):
        errors.axhline(level, color="tab:red", linestyle="--", linewidth=0.8)
    errors.set_ylim(-100, 100)
    errors.set_ylabel("mV")
    errors.set_xlabel("time (us)")
    errors.grid(True, alpha=0.3)
    errors.legend(fontsize=7, loc="lower right")

    made = made_by("scripts/plot_startup.py", args.runs, RUN_COMMANDS, argv)
    save(fig, args.output, f"lp1m start-up at {args.corner}", "scripts/plot_startup.py", made, 0.035, wrap=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
