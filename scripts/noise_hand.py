"""Resistor noise of lp1m in closed form."""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boxbiq.noise import (BOLTZMANN, ELEMENTS, F_HIGH_HZ, F_LOW_HZ, ZERO_C_K, band_power, half_gains,  # noqa: E402,F401
                          network_noise, uvrms)
POST = ROOT / "benches" / "post" / "noise_figures.py"
DECK = ROOT / "benches" / "noise.sp"

DESIGN_KEYS = {"rin": "Rin", "rq": "Rq", "r12": "R12", "r21": "R21", "c1": "C1", "c2": "C2"}
VCVS_VDD = 3.3
# A factor of 2 in power moves the rms by 29% down or 41% up; a much looser check would not see it.
TOLERANCE_MAX = 0.05
NGSPICE_TIMEOUT_S = 120
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|undefined parameter",
                           re.I | re.M)


class InputError(ValueError):
    """A design file, netlist or simulation output that is missing, garbled or incomplete."""


def read_design(path, values="compensated"):
    """{rin, rq, r12, r21 in ohm, c1, c2 in F} of the design JSON's scaled section."""
    try:
        design = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: unreadable: {error}") from None
    try:
        scaled = design["scaled"][values]
        found = {name: scaled[key] for name, key in DESIGN_KEYS.items()}
    except (KeyError, TypeError) as error:
        raise InputError(f"{path}: no scaled.{values}.{error.args[0] if error.args else ''}") from None
    bad = [name for name, value in found.items()
           if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0]
    if bad:
        keys = ", ".join(DESIGN_KEYS[name] for name in bad)
        raise InputError(f"{path}: scaled.{values}: not a positive number: {keys}")
    return {name: float(value) for name, value in found.items()}


def vcvs_deck(values, netlist, deck, celsius):
    """The noise bench's deck with the stand-in lp1m, the design's values and the temperature added."""
    try:
        title, *body = Path(deck).read_text().splitlines()
    except FileNotFoundError:
        raise InputError(f"{deck}: no such file") from None
    if not Path(netlist).is_file():
        raise InputError(f"{netlist}: no such file")
    params = " ".join(f"{name}_{'f' if name.startswith('c') else 'ohm'}={value:.12g}" for name, value in values.items())
    return "\n".join([title, f".temp {celsius:g}", f".param vdd={VCVS_VDD:g}", f".param {params}",
                      f'.include "{Path(netlist).resolve()}"', *body, ""])


def run_vcvs(values, netlist, deck, folder, celsius):
    """(the deck's vn_uvrms, the post-script's figures) of the noise deck on the controlled-source build."""
    # empty only a folder of an earlier check
    folder = Path(folder)
    if folder.exists():
        if any(folder.iterdir()) and not (folder / "noise_vcvs.sp").is_file():
            raise InputError(f"{folder}: not empty and not a run folder of this check; give another --run")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "noise_vcvs.sp").write_text(vcvs_deck(values, netlist, deck, celsius))

    # one ngspice run, one thread, in its own folder
    print(f"ngspice -b noise_vcvs.sp in {folder}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", "noise_vcvs.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise InputError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise InputError(f"ngspice ran longer than {NGSPICE_TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = NGSPICE_ERROR.findall(log)
    if done.returncode != 0 or errors:
        raise InputError(f"ngspice exit {done.returncode}, {len(errors)} error line(s); see {folder / 'run.log'}")
    totals = [float(match[2]) for match in map(FIGURE.match, log.splitlines()) if match and match[1] == "vn_uvrms"]
    if len(totals) != 1 or not math.isfinite(totals[0]):
        raise InputError(f"{folder / 'run.log'}: {len(totals)} lines of vn_uvrms, not one")

    # the post-script's groups
    files = [folder / name for name in ("noise_raw.txt", "noise_density.txt", "noise_parts.txt")] + [Path(netlist)]
    post = subprocess.run([sys.executable, str(POST), *map(str, files)], capture_output=True, text=True, timeout=60)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise InputError(f"noise_figures.py exit {post.returncode}: {post.stderr.strip()}")
    figures = {}
    for line in post.stdout.splitlines():
        match = FIGURE.match(line)
        if not match:
            raise InputError(f"noise_figures.py printed {line!r}")
        figures[match[1]] = float(match[2])
    return totals[0], figures


def compare(hand, simulated, tolerance):
    """[(figure, hand, simulated, relative difference)], the worst of them by its size, and whether it is
    within the tolerance."""
    rows = [(name, hand[name], simulated[name], simulated[name] / hand[name] - 1) for name in hand]
    worst = max(rows, key=lambda row: abs(row[3]))
    return rows, worst, abs(worst[3]) <= tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(description="resistor-only output noise of lp1m's filter network")
    parser.add_argument("design", help="design JSON, e.g. build/lp1m.json")
    parser.add_argument("--values", choices=("compensated", "ideal"), default="compensated")
    parser.add_argument("--celsius", type=float, default=27.0)
    parser.add_argument("--vcvs", help="controlled-source build of lp1m; runs the noise deck on it and compares")
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--run", default="build/check/noise_vcvs", help="the run folder, emptied first")
    parser.add_argument("--tolerance", type=float, default=0.01, help="relative, on each rms figure")
    args = parser.parse_args(argv)
    if not 0 < args.tolerance <= TOLERANCE_MAX:
        print(f"noise_hand: error: --tolerance {args.tolerance:g} is not in (0, {TOLERANCE_MAX:g}]", file=sys.stderr)
        return 2

    # closed form
    try:
        values = read_design(args.design, args.values)
    except InputError as error:
        print(f"noise_hand: error: {error}", file=sys.stderr)
        return 2
    powers = network_noise(values, celsius=args.celsius)
    hand = {f"vn_{name}_uvrms": uvrms(power) for name, power in powers.items()}
    hand["vn_uvrms"] = uvrms(sum(powers.values()))
    print(f"{args.values} values of {args.design}, {F_LOW_HZ:g} to {F_HIGH_HZ:g} Hz, {args.celsius:g} C, "
          f"ideal OTAs, both halves")
    for name, value in hand.items():
        print(f"{name.replace('vn_', 'vn_hand_', 1)} = {value:.6g}")
    if not args.vcvs:
        return 0

    # the same network on the controlled-source build, through the bench's deck and post-script
    try:
        total, figures = run_vcvs(values, args.vcvs, args.deck, args.run, args.celsius)
        simulated = {name: total if name == "vn_uvrms" else figures[name] for name in hand}
    except InputError as error:
        print(f"noise_hand: error: {error}", file=sys.stderr)
        return 2
    except KeyError as error:
        print(f"noise_hand: error: the post-script printed no {error.args[0]}", file=sys.stderr)
        return 2
    rows, worst, ok = compare(hand, simulated, args.tolerance)
    for name, by_hand, by_deck, off in rows:
        print(f"{name}: {by_hand:.6g} in closed form, {by_deck:.6g} from the deck ({100 * off:+.3f}%)")
    print(f"largest difference {100 * worst[3]:+.3f}% in {worst[0]}, {'within' if ok else 'outside'} "
          f"{100 * args.tolerance:g}%")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
