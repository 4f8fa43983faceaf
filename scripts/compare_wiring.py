"""Bank wiring of the extraction against the compensation's"""

import argparse
import math
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boxbiq.block import BANK_WIRING_F, WIRING_TOL  # noqa: E402

# each bank's two plates, both halves: top plate (the OTA's input) and bottom plate (its output)
BANKS = {"C1": (("a1n", "o1p"), ("a1p", "o1n")), "C2": (("a2n", "OUTP"), ("a2p", "OUTN"))}
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([afpnu]?)")


def value(text):
    """A SPICE capacitance in F, with or without a scale suffix."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(f"capacitance {text!r}")
    farad = float(match.group(1)) * SCALE[match.group(2)]
    if not math.isfinite(farad) or farad < 0:
        raise ValueError(f"capacitance {text!r}")
    return farad


def between(netlist_text):
    """Capacitance between each pair of nets, from the C lines of an extracted netlist."""
    pairs = Counter()
    for number, line in enumerate(netlist_text.splitlines(), 1):
        if not line[:1] in "Cc":
            continue
        words = line.split()
        if len(words) < 4:
            raise ValueError(f"line {number}: a capacitor without two nets and a value: {line!r}")
        try:
            pairs[frozenset(words[1:3])] += value(words[3])
        except (ValueError, IndexError):
            raise ValueError(f"line {number}: unreadable capacitor: {line!r}") from None
    if not pairs:
        raise ValueError("no capacitor lines")
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="signoff's extracted lp1m, e.g. build/signoff/lp1m/netlists/lp1m.spice")
    parser.add_argument("--tolerance", type=float, default=WIRING_TOL)
    args = parser.parse_args(argv)
    try:
        pairs = between(Path(args.netlist).read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"compare_wiring: error: {args.netlist}: {error}", file=sys.stderr)
        return 2

    # every half of each bank against the figure the compensation used
    status = 0
    for bank, halves in BANKS.items():
        wanted = BANK_WIRING_F[bank]
        for top, bottom in halves:
            got = pairs.get(frozenset((top, bottom)), 0.0)
            off = got / wanted - 1
            ok = abs(off) <= args.tolerance
            status = status or (0 if ok else 1)
            print(f"{bank} {top}-{bottom}: {got * 1e15:.2f} fF extracted, {wanted * 1e15:.2f} fF compensated, "
                  f"{100 * off:+.1f}% ({'within' if ok else 'outside'} {100 * args.tolerance:g}%)")
    return status


if __name__ == "__main__":
    sys.exit(main())
