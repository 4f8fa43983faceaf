"""lp1m's Verilog-A model against the extracted block at tt."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import va_params  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
BENCHES = ROOT / "benches"
POST = BENCHES / "post"
WRAPPER = BENCHES / "lp1m_va.spice"
OSDI = Path("build/views/lp1m.osdi")
BENCH_INCLUDE = Path("build/netlist/lp1m_bench.spice")
RUN = Path("build/check/va")
MARK = "compare_va.txt"

TEMP_C = 27
NGSPICE_TIMEOUT_S = 120
POST_TIMEOUT_S = 60
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.I)
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|no such vector|"
                           r"undefined parameter|unknown model|could not find", re.I | re.M)

# figure: (unit of the difference, limit); f0, Q, |H(0)|, supply current and noise relative
LIMITS = {
    "f0_hz": ("relative", 0.005),
    "q": ("relative", 0.005),
    "gain": ("relative", 0.005),
    "vocm_offset_mv": ("mV", 5.0),
    "idd_ma": ("relative", 0.005),
    "vn_uvrms": ("relative", 0.01),
}


class RunError(RuntimeError):
    """ngspice or a post-script failed, or printed too little."""


def deck_text(bench, vdd_v, bench_include, osdi):
    """The bench's deck with the model in lp1m's place, assembled as signoff does at tt."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    head = [lines[0],
            f".lib {KIT / 'models' / 'cornerRES.lib'} res_typ",
            f".lib {KIT / 'models' / 'cornerCAP.lib'} cap_typ",
            f".temp {TEMP_C:g}",
            f".param vdd={vdd_v!r}",
            f'.include "{Path(bench_include).resolve()}"',
            f'.include "{WRAPPER}"']
    return "\n".join(head + lines[1:]) + "\n"


def run_ngspice(folder, text, osdi):
    """One ngspice run in folder, one thread, the kit's and the model's OSDI loaded from .spiceinit; its log."""
    folder.mkdir(parents=True)
    init = (KIT / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + f"\nosdi '{Path(osdi).resolve()}'\nset num_threads=1\n")
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]), OMP_NUM_THREADS="1")
    print(f"ngspice -b run.sp in {folder}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT_S, env=env)
    except FileNotFoundError:
        raise RunError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice ran longer than {NGSPICE_TIMEOUT_S} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [match[0] for match in NGSPICE_ERROR.finditer(log)]
    if done.returncode != 0 or errors:
        raise RunError(f"ngspice exit {done.returncode}, {len(errors)} error line(s); see {folder / 'run.log'}")
    return log


def printed(text, where):
    """{name: value} of 'name = number' lines; any other line is refused."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            raise RunError(f"{where} printed {line!r}")
        figures[match[1]] = va_params.parse_number(match[2], where)
    return figures


def post(script, folder, *files):
    done = subprocess.run([sys.executable, str(POST / script), *(str(folder / name) for name in files)],
                          capture_output=True, text=True, timeout=POST_TIMEOUT_S)
    (folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"{script} exit {done.returncode}: {done.stderr.strip()}")
    return printed(done.stdout, script)


def model_figures(osdi, bench_include, run, vdd_v):
    """The model's figures from the ac, op and noise benches' own decks and post-scripts."""
    if not Path(osdi).is_file():
        raise RunError(f"{osdi}: no such file (make va)")
    if not Path(bench_include).is_file():
        raise RunError(f"{bench_include}: no such file (make netlists)")

    # empty only a folder of an earlier check
    run = Path(run)
    if run.exists():
        if any(run.iterdir()) and not (run / MARK).is_file():
            raise RunError(f"{run}: not empty and not a run folder of this check; give another --run")
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / MARK).write_text(f"model {osdi}\n")

    # ac: the pair fitted as for the block
    folder = run / "ac"
    run_ngspice(folder, deck_text("ac", vdd_v, bench_include, osdi), osdi)
    ac = post("ac_figures.py", folder, "ac_h.txt", "ac_raw.txt")

    # op: supply current and output common mode
    folder = run / "op"
    run_ngspice(folder, deck_text("op", vdd_v, bench_include, osdi), osdi)
    op = post("op_figures.py", folder, "op_raw.txt")

    # noise: the deck's own total, without the post-script's groups, which name the block's devices
    folder = run / "noise"
    log = run_ngspice(folder, deck_text("noise", vdd_v, bench_include, osdi), osdi)
    totals = [match[2] for match in map(FIGURE.match, log.splitlines()) if match and match[1] == "vn_uvrms"]
    if len(totals) != 1:
        raise RunError(f"{folder / 'run.log'}: {len(totals)} lines of vn_uvrms, not one")

    try:
        return {
            "f0_err_pct": ac["f0_err_pct"], "f0_hz": ac["f0_hz"], "f0_pred_hz": ac["f0_pred_hz"], "q": ac["q"],
            "gain_db": ac["gain_db"], "idd_ma": op["idd_ma"], "vocm_offset_mv": op["vocm_mv"] - vdd_v / 2 * 1e3,
            "vn_uvrms": va_params.parse_number(totals[0], f"{folder / 'run.log'}: vn_uvrms"),
        }
    except KeyError as error:
        raise RunError(f"a post-script printed no {error.args[0]}") from None


def compare(model, block):
    """[(figure, model, block, difference, unit, limit, within)] for every figure of LIMITS. The block's f0 is
    the model run's f0_pred moved by the block's f0_err_pct, as both runs share the replica at tt."""
    pairs = {
        "f0_hz": (model["f0_hz"], model["f0_pred_hz"] * (1 + block["f0_err_pct"] / 100)),
        "q": (model["q"], block["q"]),
        "gain": (10 ** (model["gain_db"] / 20), 10 ** (block["gain_db"] / 20)),
        "vocm_offset_mv": (model["vocm_offset_mv"], block["vocm_offset_mv"]),
        "idd_ma": (model["idd_ma"], block["idd_ma"]),
        "vn_uvrms": (model["vn_uvrms"], block["vn_uvrms"]),
    }
    rows = []
    for name, (unit, limit) in LIMITS.items():
        ours, theirs = pairs[name]
        difference = ours - theirs if unit == "mV" else ours / theirs - 1
        within = math.isfinite(difference) and abs(difference) <= limit
        rows.append((name, ours, theirs, difference, unit, limit, within))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="the Verilog-A model of lp1m against the extracted block at tt")
    parser.add_argument("--osdi", default=str(OSDI), help="the compiled model")
    parser.add_argument("--values", default=str(va_params.VALUES), help="signoff's values.csv")
    parser.add_argument("--op-raw", default=str(va_params.OP_RAW), help="the op bench's raw file at tt")
    parser.add_argument("--bench-include", default=str(BENCH_INCLUDE), help="the ac bench's replica sizes")
    parser.add_argument("--run", default=str(RUN), help="the run folder, emptied first")
    args = parser.parse_args(argv)

    # the block's figures, then the model's
    try:
        block = va_params.extracted(args.values, args.op_raw)
    except va_params.InputError as error:
        print(f"compare_va: error: {error}", file=sys.stderr)
        return 2
    try:
        model = model_figures(args.osdi, args.bench_include, args.run, block["vdd_v"])
    except (RunError, va_params.InputError) as error:
        print(f"compare_va: error: {error}", file=sys.stderr)
        return 2
    print(f"model run: f0_pred_hz = {model['f0_pred_hz']:.9g}, f0_err_pct = {model['f0_err_pct']:.6g}, "
          f"gain_db = {model['gain_db']:.6g}")

    # each figure within its limit
    rows = compare(model, block)
    for name, ours, theirs, difference, unit, limit, within in rows:
        shown = f"{difference:+.3f} mV" if unit == "mV" else f"{100 * difference:+.4f}%"
        bound = f"{limit:g} mV" if unit == "mV" else f"{100 * limit:g}%"
        print(f"{name}: model {ours:.9g}, extracted {theirs:.9g}, {shown} ({'within' if within else 'outside'} "
              f"{bound})")
    missed = [row[0] for row in rows if not row[6]]
    print(f"compare_va: {'outside the limits: ' + ', '.join(missed) if missed else 'every figure within its limit'}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
