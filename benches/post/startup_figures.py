"""Figures of the startup bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tran_record  # noqa: E402
from tran_record import DataError, number, read_text  # noqa: E402

TRAN = "startup_tran.txt"
START = "startup_start.txt"
RAW = "startup_raw.txt"
COLUMNS = ("time", "v(vdd)", "v(inp)", "v(inn)", "v(outp)", "v(outn)")

# the deck's timing, in s
GRID_S = 10e-9
END_S = 50e-6
WINDOW_S = (30e-6, 40e-6)
BEFORE_S = (39e-6, 40e-6)
AFTER_S = (49e-6, 50e-6)

# The deck holds the design's DC gain as a node voltage, so that node is the only one allowed off zero at t = 0.
DESIGN_NODES = ("ngain",)
START_MAX_V = 1e-6
START_MAX_A = 1e-9

# the deck's sources, which the data must show
SUPPLY_MIN_V = 0.5
SUPPLY_FLAT_V = 1e-3
INPUT_TRACK_V = 1e-6
STEP_MIN_V = 1e-3


def read_values(path):
    """'name = number' lines, by name; the names are ngspice's vector names."""
    values = {}
    for count, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.rpartition("="))
        if not equals or not name or not value or " " in name:
            raise DataError(f"{path}:{count}: not 'name = number': {line!r}")
        if name in values:
            raise DataError(f"{path}:{count}: {name} appears twice")
        values[name] = number(value, f"{path}:{count}: {name}")
    return values


def read_tran(path):
    """The columns of the linearized transient, by name, each on the deck's fixed grid up to END_S."""
    return tran_record.read_tran(path, COLUMNS, GRID_S, END_S)


def check_start(start, tran):
    """Largest node voltage at t = 0 in V; raises unless every node and branch starts at zero."""
    if not start:
        raise DataError("no vector in the state at t = 0")
    volts = {name: value for name, value in start.items() if "#branch" not in name and name not in DESIGN_NODES}
    amps = {name: value for name, value in start.items() if "#branch" in name}
    missing = [name for name in DESIGN_NODES if name not in start]
    if missing or not volts:
        raise DataError(f"state at t = 0 without {', '.join(missing) or 'any node voltage'}; not the deck's")
    high = [name for name, value in volts.items() if abs(value) > START_MAX_V]
    high += [name for name, value in amps.items() if abs(value) > START_MAX_A]
    high += [name for name in COLUMNS[1:] if abs(tran[name][0]) > START_MAX_V]
    if high:
        raise DataError(f"the run does not start from 0: {', '.join(high[:8])} off zero at t = 0")
    return max(abs(value) for value in volts.values())


def indices(tran, span):
    times = tran["time"]
    chosen = [index for index, time in enumerate(times)
              if span[0] - 1e-3 * GRID_S <= time <= span[1] + 1e-3 * GRID_S]
    if len(chosen) < round((span[1] - span[0]) / GRID_S) + 1:
        raise DataError(f"{len(chosen)} samples between {span[0]:g} and {span[1]:g} s")
    return chosen


def mean(values):
    return sum(values) / len(values)


def figures(tran, start, dc_gain):
    """The bench's figures in mV and %; raises DataError when the data are not the deck's."""
    start_max_v = check_start(start, tran)
    if not dc_gain > 0:
        raise DataError(f"dc_gain is {dc_gain!r}, not above zero")
    vdd, inp, inn = tran["v(vdd)"], tran["v(inp)"], tran["v(inn)"]
    outp, outn = tran["v(outp)"], tran["v(outn)"]

    # supply flat after its ramp, inputs at half of it until the step
    window = indices(tran, WINDOW_S)
    settled = indices(tran, (WINDOW_S[0], END_S))
    vdd_end = vdd[-1]
    if not vdd_end > SUPPLY_MIN_V:
        raise DataError(f"the supply ends at {vdd_end!r} V, not above {SUPPLY_MIN_V:g} V")
    if max(abs(vdd[index] - vdd_end) for index in settled) > SUPPLY_FLAT_V:
        raise DataError(f"the supply is not flat at {vdd_end!r} V from {WINDOW_S[0]:g} s on")
    if max(abs((inp[index] + inn[index]) / 2 - vdd[index] / 2) for index in settled) > INPUT_TRACK_V:
        raise DataError("the inputs' common mode is not half the supply")
    if max(abs(inp[index] - inn[index]) for index in window) > INPUT_TRACK_V:
        raise DataError(f"the differential input moves before {WINDOW_S[1]:g} s")

    # common mode, difference and peak-to-peak over the window
    vocm_err = [abs((outp[index] + outn[index]) / 2 - vdd[index] / 2) for index in window]
    vod = [abs(outp[index] - outn[index]) for index in window]
    outp_window = [outp[index] for index in window]
    outn_window = [outn[index] for index in window]
    last = window[-1]

    # differential step, settled output against the DC gain
    before, after = indices(tran, BEFORE_S), indices(tran, AFTER_S)
    step_v = (mean([inp[index] - inn[index] for index in after])
              - mean([inp[index] - inn[index] for index in before]))
    if abs(step_v) < STEP_MIN_V:
        raise DataError(f"differential input step of {step_v!r} V, not the deck's")
    output_v = (mean([outp[index] - outn[index] for index in after])
                - mean([outp[index] - outn[index] for index in before]))
    step_gain = output_v / step_v

    return {
        "vocm_err_mv": max(vocm_err) * 1e3,
        "vod_err_mv": max(vod) * 1e3,
        "outp_pp_mv": (max(outp_window) - min(outp_window)) * 1e3,
        "outn_pp_mv": (max(outn_window) - min(outn_window)) * 1e3,
        "settle_err_pct": abs(step_gain - dc_gain) / dc_gain * 100,
        "vdd_v": vdd_end,
        "vocm_end_mv": (outp[last] + outn[last]) / 2 * 1e3,
        "vocm_off_end_mv": ((outp[last] + outn[last]) / 2 - vdd[last] / 2) * 1e3,
        "step_mv": step_v * 1e3,
        "step_gain": step_gain,
        "dc_gain": dc_gain,
        "start_nodes": len(start),
        "start_max_uv": start_max_v * 1e6,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (0, 3):
        print("usage: startup_figures.py [TRAN_FILE START_FILE RAW_FILE]", file=sys.stderr)
        return 2

    # signoff starts post-scripts in the project's root, while the deck writes in its run folder
    paths = [Path(name) for name in (argv or (TRAN, START, RAW))]
    folder = os.environ.get("SIGNOFF_DIR")
    paths = [path if path.is_absolute() or not folder else Path(folder) / path for path in paths]

    # read all three files, then work out every figure before printing one
    try:
        tran = read_tran(paths[0])
        start = read_values(paths[1])
        raw = read_values(paths[2])
        if set(raw) != {"dc_gain"}:
            raise DataError(f"{paths[2]}: {', '.join(sorted(raw)) or 'nothing'}, not exactly dc_gain")
        result = figures(tran, start, raw["dc_gain"])
    except DataError as error:
        print(f"startup_figures: error: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
