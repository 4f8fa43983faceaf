"""compare_op.py SIM.txt [--corner tt] [--tolerance 0.01]: the op bench's supply current against the sum of
the branch currents at VDD that the same run reports.

SIM.txt is what `signoff sim signoff/lp1m.toml op --schematic --corner tt --samples 0 --at schematic_probes=1`
printed. Exit 1 when the two differ by more than the tolerance (relative), 2 when the file, the corner's line
or a figure is missing or garbled: never a pass.
"""

import argparse
import math
import re
import sys

BRANCHES = ("idd_ota1_ma", "idd_ota2_ma", "idd_mirror_ma", "idd_ibias_ma", "idd_divider_ma")


def bench_figures(text, corner):
    """The figures of the op line for the corner with the schematic probes on."""
    lines = [line for line in text.splitlines()
             if re.match(rf"^op {re.escape(corner)} schematic_probes=1(\.0*)?:\s", line)]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines of op at corner {corner} with schematic_probes=1, not one")
    figures = {}
    for item in lines[0].split(":", 1)[1].split(","):
        name, equals, value = item.strip().partition("=")
        if not equals:
            raise ValueError(f"not name=number: {item.strip()!r}")
        figures[name] = float(value)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tolerance", type=float, default=0.01)
    args = parser.parse_args(argv)
    try:
        with open(args.sim) as handle:
            figures = bench_figures(handle.read(), args.corner)
        supply, branches = figures["idd_ma"], figures["idd_branches_ma"]
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error!r}", file=sys.stderr)
        return 2
    if not (math.isfinite(supply) and math.isfinite(branches)) or supply <= 0:
        print(f"error: idd_ma = {supply!r}, idd_branches_ma = {branches!r}", file=sys.stderr)
        return 2

    # the groups, for the log
    for name in BRANCHES:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")

    off = branches / supply - 1
    ok = abs(off) <= args.tolerance
    print(f"idd_ma = {supply:.6g} from the supply source, idd_branches_ma = {branches:.6g} from the branches: "
          f"{100 * off:+.3f}% ({'within' if ok else 'outside'} {100 * args.tolerance:g}%)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
