"""Figures of the thd bench."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tran_record import DataError, read_tran  # noqa: E402

TRAN = "thd_tran.txt"
COLUMNS = ("time", "v(inp)", "v(inn)", "v(outp)", "v(outn)")

# the deck's timing and drive
GRID_S = 10e-9
SIGNAL_HZ = 100e3
END_S = 40e-6
PERIODS = 2
INPUT_VPK = 0.5
HARMONICS = range(2, 10)

# The record must repeat over its last three periods, so the deck's first period is the only one left to
# settle. 1e-5 of the fundamental keeps the leakage of a slow drift below -100 dBc in every harmonic.
REPEAT_MAX = 1e-5
INPUT_VPK_TOLERANCE = 1e-4
SOURCE_THD_MAX_DBC = -100
GAIN_MIN = 0.1
# a harmonic of exactly zero reads as this
FLOOR_DBC = -300


def samples_per_period():
    count = round(1 / (SIGNAL_HZ * GRID_S))
    if abs(count * GRID_S * SIGNAL_HZ - 1) > 1e-9:
        raise DataError(f"{GRID_S:g} s steps do not divide the period of {SIGNAL_HZ:g} Hz")
    return count


def spectrum(record, periods):
    """Peak amplitudes of the harmonics 1 to 9 of a record of exactly that many periods, no window."""
    count = len(record)
    amplitudes = {}
    for harmonic in (1, *HARMONICS):
        step = 2 * math.pi * harmonic * periods / count
        real = math.fsum(value * math.cos(step * index) for index, value in enumerate(record))
        imag = math.fsum(value * math.sin(step * index) for index, value in enumerate(record))
        amplitudes[harmonic] = 2 * math.hypot(real, imag) / count
    return amplitudes


def dbc(power_ratio):
    return 10 * math.log10(power_ratio) if power_ratio > 0 else FLOOR_DBC


def distortion(amplitudes):
    """THD over harmonics 2 to 9 and each harmonic against the fundamental, in dBc."""
    fundamental = amplitudes[1]
    result = {"thd_dbc": dbc(sum(amplitudes[k] ** 2 for k in HARMONICS) / fundamental ** 2)}
    for harmonic in HARMONICS:
        result[f"hd{harmonic}_dbc"] = dbc((amplitudes[harmonic] / fundamental) ** 2)
    return result


def figures(tran):
    """The bench's figures; raises DataError when the record is not a settled run of the deck's drive."""
    period = samples_per_period()
    last = len(tran["time"]) - 1
    first = last - PERIODS * period
    vid = [p - n for p, n in zip(tran["v(inp)"], tran["v(inn)"])]
    vod = [p - n for p, n in zip(tran["v(outp)"], tran["v(outn)"])]

    # the drive through the same transform: the deck's sine, an integer number of its periods
    source = spectrum(vid[first:last], PERIODS)
    if not source[1] > GAIN_MIN * INPUT_VPK:
        raise DataError(f"no differential input at {SIGNAL_HZ:g} Hz ({source[1]!r} V)")
    source_thd = distortion(source)["thd_dbc"]
    if source_thd > SOURCE_THD_MAX_DBC:
        raise DataError(f"the input reads {source_thd:.1f} dBc over {first * GRID_S:g} to {last * GRID_S:g} s: "
                        f"not {PERIODS} whole periods of one sine at {SIGNAL_HZ:g} Hz")
    if abs(source[1] / INPUT_VPK - 1) > INPUT_VPK_TOLERANCE:
        raise DataError(f"differential input of {source[1]!r} V at {SIGNAL_HZ:g} Hz, not the deck's {INPUT_VPK:g} V")

    # the output, settled and large enough to measure against
    output = spectrum(vod[first:last], PERIODS)
    if not output[1] > GAIN_MIN * source[1]:
        raise DataError(f"output fundamental of {output[1]!r} V against {source[1]:.6g} V at the input")
    repeat = max(abs(vod[index] - vod[index - period]) for index in range(first, last + 1))
    if repeat > REPEAT_MAX * output[1]:
        raise DataError(f"the output changes by {repeat:.3g} V from one period to the next over "
                        f"{(first - period) * GRID_S:g} to {last * GRID_S:g} s: not settled")

    result = distortion(output)
    head = {name: result.pop(name) for name in ("thd_dbc", "hd2_dbc", "hd3_dbc")}
    return {
        **head,
        "fund_vpk": output[1],
        "in_vpk": source[1],
        "gain_db": 20 * math.log10(output[1] / source[1]),
        "repeat_ppm": repeat / output[1] * 1e6,
        "source_thd_dbc": source_thd,
        **result,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: thd_figures.py [TRAN_FILE]", file=sys.stderr)
        return 2

    # signoff starts post-scripts in the project's root, while the deck writes in its run folder
    path = Path(argv[0] if argv else TRAN)
    folder = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and folder:
        path = Path(folder) / path

    try:
        result = figures(read_tran(path, COLUMNS, GRID_S, END_S))
    except DataError as error:
        print(f"thd_figures: error: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
