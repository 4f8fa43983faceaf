"""Figures of the ac bench."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit_pair  # noqa: E402
from name_values import RawError, read_values  # noqa: E402

RESPONSE = "ac_h.txt"
RAW = "ac_raw.txt"
NAMES = ("vdd_v", "r_replica_ohm", "r0c0_s", "f0_design_hz", "c_replica_f", "c_replica_top_f")
# cap_cmim is a capacitor behind 55 mOhm, so its AC current gives C at any frequency of the sweep; a
# larger spread means the deck measured something else
C_SPREAD_MAX = 1e-6
# gain_db is |H| at the sweep's lowest point. The pair alone gives |H(0)/H(ju)|^2 = 1 + u^2 (1/Q^2 - 2) + u^4
# at u = f/f0, so up to 0.02 f0_pred and with Q anywhere in the q row the two differ by less than 0.0004 dB.
# A sweep that starts higher is refused rather than read as |H(0)|.
LOWEST_MAX = 0.02


class SweepError(ValueError):
    """The response does not reach low enough to give |H(0)|."""


def read_raw(path):
    """The values of the deck's replica file, by name; every line must be 'name = number'."""
    values = read_values(path)

    # every name once, each one positive
    missing = [name for name in NAMES if name not in values]
    unknown = [name for name in values if name not in NAMES]
    if missing or unknown:
        raise RawError(f"{path}: " + "; ".join(part for part in (
            missing and f"missing {', '.join(missing)}", unknown and f"unknown {', '.join(unknown)}") if part))
    negative = [name for name in NAMES if not values[name] > 0]
    if negative:
        raise RawError(f"{path}: not above zero: {', '.join(negative)}")
    return values


def f0_pred(values):
    """The design's f0 moved by this run's replica R C against R0 C0 at tt, 27 C."""
    low, top = values["c_replica_f"], values["c_replica_top_f"]
    if abs(top / low - 1) > C_SPREAD_MAX:
        raise RawError(f"replica cap_cmim reads {low:.9g} F at the sweep's lowest point and {top:.9g} F at its "
                       f"highest: not one capacitance")
    return values["f0_design_hz"] * values["r0c0_s"] / (values["r_replica_ohm"] * low)


def lowest_gain_db(freq, h, predicted):
    """20 log10 |h| at the sweep's lowest point, which must lie at or below LOWEST_MAX x f0_pred."""
    if not freq[0] <= LOWEST_MAX * predicted:
        raise SweepError(f"the sweep starts at {freq[0]:.6g} Hz, above {LOWEST_MAX:g} x f0_pred = "
                         f"{LOWEST_MAX * predicted:.6g} Hz, so its lowest point does not give |H(0)|")
    return 20 * math.log10(abs(h[0]))


def figures(freq, h, values):
    """The bench's figures; raises RawError, SweepError or fit_pair.FitError."""
    predicted = f0_pred(values)
    gain_db = lowest_gain_db(freq, h, predicted)
    fitted = fit_pair.fit(freq, h, predicted)
    return {
        "f0_err_pct": fitted["f0_err_pct"],
        "q": fitted["q"],
        "gain_db": gain_db,
        "gain_fit_db": fitted["gain_fit_db"],
        "f0_hz": fitted["f0_hz"],
        "f0_pred_hz": predicted,
        "fit_rms": fitted["fit_rms"],
        "f0_90_hz": fitted["f0_90_hz"],
        "q_peak": fitted["q_peak"],
        "tau_ns": fitted["tau_s"] * 1e9,
        "r_replica_ohm": values["r_replica_ohm"],
        "c_replica_pf": values["c_replica_f"] * 1e12,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (0, 2):
        print("usage: ac_figures.py [RESPONSE_FILE RAW_FILE]", file=sys.stderr)
        return 2

    # signoff starts post-scripts in the project's root, while the deck writes in its run folder
    paths = [Path(name) for name in (argv or (RESPONSE, RAW))]
    folder = os.environ.get("SIGNOFF_DIR")
    paths = [path if path.is_absolute() or not folder else Path(folder) / path for path in paths]

    # read both files before any fit
    try:
        freq, h = fit_pair.read_wrdata(paths[0])
        values = read_raw(paths[1])
    except (fit_pair.FileError, RawError) as error:
        print(f"ac_figures: error: {error}", file=sys.stderr)
        return 2

    try:
        result = figures(freq, h, values)
    except RawError as error:
        print(f"ac_figures: error: {error}", file=sys.stderr)
        return 2
    except SweepError as error:
        print(f"ac_figures: error: {paths[0]}: {error}", file=sys.stderr)
        return 2
    except fit_pair.FitError as error:
        print(f"ac_figures: error: {paths[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
