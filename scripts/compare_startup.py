"""compare_startup.py SIM.txt [--corners tt,ss_hot,...] [--tolerance-mv 1]: the startup bench's output common
mode against the op bench's at the same corner.

SIM.txt is what `signoff sim signoff/lp1m.toml startup op --samples 0` printed. At each corner the startup
bench's vocm_err_mv (the largest over 30 to 40 us) and its common mode at 40 us must lie within the tolerance
of the op bench's vocm_err_mv and vocm_mv, because the end of the run is the same circuit's DC state. Exit 1
when a corner is outside, 2 when the file, a corner's line or a figure is missing or garbled: never a pass.
"""

import argparse
import math
import re
import sys

CORNERS = ("tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold")
PAIRS = (("vocm_err_mv", "vocm_err_mv"), ("vocm_end_mv", "vocm_mv"))


def bench_figures(text, bench, corner):
    """The figures of the bench's one line at the corner."""
    lines = [line for line in text.splitlines() if re.match(rf"^{bench} {re.escape(corner)}:\s", line)]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines of {bench} at corner {corner}, not one")
    figures = {}
    for item in lines[0].split(":", 1)[1].split(","):
        name, equals, value = (part.strip() for part in item.partition("="))
        if not equals:
            raise ValueError(f"{bench} {corner}: not name=number: {item.strip()!r}")
        figures[name] = float(value)
        if not math.isfinite(figures[name]):
            raise ValueError(f"{bench} {corner}: {name} = {value}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sim")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--tolerance-mv", type=float, default=1.0)
    args = parser.parse_args(argv)

    # every corner's pair of lines before any comparison
    try:
        with open(args.sim) as handle:
            text = handle.read()
        rows = []
        for corner in args.corners.split(","):
            startup, op = bench_figures(text, "startup", corner), bench_figures(text, "op", corner)
            rows.append((corner, [(name, startup[name], op[other]) for name, other in PAIRS]))
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error!r}", file=sys.stderr)
        return 2

    # compare, one line a corner
    worst = 0.0
    for corner, pairs in rows:
        parts = []
        for name, startup, op in pairs:
            worst = max(worst, abs(startup - op))
            parts.append(f"startup {name} {startup:.5g}, op {op:.5g} ({startup - op:+.3f} mV)")
        print(f"{corner}: " + "; ".join(parts))
    ok = worst <= args.tolerance_mv
    print(f"largest difference {worst:.3f} mV over {len(rows)} corners "
          f"({'within' if ok else 'outside'} {args.tolerance_mv:g} mV)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
