"""compare_ota.py: each OTA position's predicted figures against its own ota_char bench."""

import argparse
import json
import math
import re
import sys

# prediction in the design, figure of the bench, bench unit in SI
PAIRS = (("ugf_ol_hz", "gbw_mhz", 1e6), ("pm_deg", "pm_dm_deg", 1.0), ("pm_cm_deg", "pm_cm_deg", 1.0))
POSITIONS = {"ota1": "ota_char1", "ota2": "ota_char2"}


def bench_figures(texts, bench, corner):
    """The figures of the bench's one plain line for the corner (lines with `at` values are left out)."""
    lines = [line for text in texts for line in text.splitlines()
             if re.match(rf"^{re.escape(bench)} {re.escape(corner)}:\s", line)]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines of {bench} at corner {corner}, not one")
    figures = {}
    for item in lines[0].split(":", 1)[1].split(","):
        name, _, value = item.strip().partition("=")
        figures[name] = float(value)
    return figures


def offsets(design, texts, corner):
    """(position, prediction, figure, predicted, simulated, relative offset) for every pair and position."""
    rows = []
    for position, bench in POSITIONS.items():
        predicted = design["ota"][position]["corners"][corner]
        simulated = bench_figures(texts, bench, corner)
        for ours, theirs, scale in PAIRS:
            p, s = float(predicted[ours]), simulated[theirs] * scale
            if not (math.isfinite(p) and math.isfinite(s)) or s == 0:
                raise ValueError(f"{position}: {ours} = {p!r}, {bench} {theirs} = {s!r}")
            rows.append((position, ours, theirs, p, s, p / s - 1))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="The sizing's predictions for ota1 and ota2 against the "
                                     "ota_char1 and ota_char2 runs that `signoff sim` printed. Exit 1 on a "
                                     "miss, 2 on a missing or garbled file, line or figure.")
    parser.add_argument("design")
    parser.add_argument("sim", nargs="+", help="what `signoff sim signoff/lp1m.toml ota_charN` printed")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tolerance", type=float, default=0.15)
    args = parser.parse_args(argv)

    # read the design and every run
    try:
        with open(args.design) as handle:
            design = json.load(handle)
        texts = []
        for path in args.sim:
            with open(path) as handle:
                texts.append(handle.read())
        rows = offsets(design, texts, args.corner)
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        print(f"error: {error!r}", file=sys.stderr)
        return 2

    # compare each position
    for position, ours, theirs, p, s, off in rows:
        print(f"{position} {ours} = {p:.6g} predicted, {POSITIONS[position]} {theirs} = {s:.6g} simulated: "
              f"{100 * off:+.2f}%")

    # judge the worst position of each figure
    missed = 0
    for ours, _, _ in PAIRS:
        worst = max((row for row in rows if row[1] == ours), key=lambda row: abs(row[5]))
        ok = abs(worst[5]) <= args.tolerance
        missed += not ok
        print(f"worst {ours}: {worst[0]} {100 * worst[5]:+.2f}% "
              f"({'within' if ok else 'outside'} {100 * args.tolerance:g}%)")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
