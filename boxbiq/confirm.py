"""Confirms a biquad design in ngspice: its lowpass built of one-pole VCVS op-amps, its dominant pair fitted.

    from boxbiq.confirm import confirm
    confirm("tow-thomas", "lowpass", {"Rin": 1, "R12": 1, "R21": 1, "Rq": 0.7071, "C1": 1, "C2": 1}, 60, diff=True)
    -> {"f0": 0.97456, "q": 0.73009, ...}

Values are normalised (w0 = 1 rad/s), as boxbiq synth gives them; gbn is GB/f0. The deck
(boxbiq/netlist/templates/vcvs_*.sp.j2) scales them to R_BASE_OHM and F0_HZ, sweeps
PER_DECADE points a decade over F0_HZ/100 .. 100 F0_HZ, and writes the response with wrdata;
benches/post/fit_pair.py fits the pair over 0.2 .. 2 F0_HZ. Each run is one ngspice thread in a
temporary folder of its own, seed fixed. A missing ngspice, an ngspice error, a missing response or
figure, and a bad fit raise ConfirmError.
"""

from __future__ import annotations

import importlib.util
import math
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = Path(__file__).parent / "netlist" / "templates"
FIT_PAIR = ROOT / "benches" / "post" / "fit_pair.py"

R_BASE_OHM = 10e3
F0_HZ = 1e3
A0 = 1e6                 # GB/A0 is 1e-6 of GB: A(s) = GB/s wherever the filter has gain
RPOLE_OHM = 1e3
PER_DECADE = 100
SPAN = 100.0             # the sweep runs F0_HZ/SPAN .. SPAN F0_HZ
TIMEOUT_S = 120
LOWPASS = ("lowpass", "lp")

# Element names each template takes, from the theory's interface.
ELEMENTS = {
    ("tow-thomas", True): ("Rin", "R12", "R21", "Rq", "C1", "C2"),
    ("tow-thomas", False): ("Rin", "R12", "R21", "Rq", "C1", "C2"),
    ("mfb", False): ("R1", "R2", "R3", "C5", "C6"),
    ("sallen-key", False): ("R1", "R2", "C1", "C2"),
}
# Optional: the single-ended Tow-Thomas's inverter (two equal resistors; their value leaves H(s) alone).
OPTIONAL = {("tow-thomas", False): {"Rinv_in": 1.0, "Rinv_fb": 1.0}}
TEMPLATE = {"tow-thomas": "vcvs_tow_thomas.sp.j2", "mfb": "vcvs_mfb.sp.j2", "sallen-key": "vcvs_sallen_key.sp.j2"}
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


class ConfirmError(RuntimeError):
    """The design could not be confirmed: bad input, no ngspice, an ngspice error, or a bad fit."""


def _num(value: float) -> str:
    return f"{value:.12g}"


def _fit_pair():
    spec = importlib.util.spec_from_file_location("boxbiq_fit_pair", FIT_PAIR)
    if spec is None or not FIT_PAIR.is_file():
        raise ConfirmError(f"{FIT_PAIR} is missing: the fit can't run")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _scaled(topology: str, values: dict, diff: bool) -> dict[str, float]:
    key = (topology, diff)
    if key not in ELEMENTS:
        if topology in TEMPLATE:
            raise ConfirmError(f"{topology}: only the Tow-Thomas is built fully differential here")
        raise ConfirmError(f"unknown topology {topology!r}; known: {', '.join(TEMPLATE)}")
    need, optional = ELEMENTS[key], OPTIONAL.get(key, {})
    missing = [name for name in need if name not in values]
    extra = [name for name in values if name not in need and name not in optional]
    if missing or extra:
        raise ConfirmError(f"{topology} values: " + "; ".join(
            part for part in (missing and f"missing {', '.join(missing)}", extra and f"unknown {', '.join(extra)}")
            if part))
    c_base = 1 / (2 * math.pi * F0_HZ * R_BASE_OHM)
    scaled = {}
    for name, value in {**optional, **values}.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ConfirmError(f"{topology} values: {name} = {value!r} is not a positive finite number")
        scaled[name] = value * (R_BASE_OHM if name.startswith("R") else c_base)
    return scaled


def render(topology: str, values: dict, gbn: float, diff: bool = False, wrdata: str = "ac.txt") -> str:
    """The confirmation deck of one design."""
    import jinja2

    if isinstance(gbn, bool) or not isinstance(gbn, (int, float)) or not math.isfinite(gbn) or gbn <= 0:
        raise ConfirmError(f"gbn = {gbn!r} is not a positive finite number")
    el = _scaled(topology, values, diff)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.filters["num"] = _num
    return env.get_template(TEMPLATE[topology]).render(
        el=el, diff=diff, gbn=gbn, gb_hz=gbn * F0_HZ, a0=A0, r_base=R_BASE_OHM,
        c_base=1 / (2 * math.pi * F0_HZ * R_BASE_OHM), f0_hz=F0_HZ, pi=math.pi, rpole=RPOLE_OHM, per_decade=PER_DECADE,
        f_start_hz=F0_HZ / SPAN, f_stop_hz=F0_HZ * SPAN, wrdata=wrdata)


def run_ngspice(deck: str, folder: Path) -> tuple[dict[str, float], str]:
    """One ngspice run, one thread, fixed seed, in folder; the printed figures and the log."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise ConfirmError("ngspice is not on PATH: the design can't be confirmed")
    (folder / ".spiceinit").write_text("set num_threads=1\nset rndseed=1\n")
    (folder / "confirm.sp").write_text(deck)
    try:
        done = subprocess.run([ngspice, "-b", "confirm.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ConfirmError(f"ngspice ran past {TIMEOUT_S} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "confirm.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise ConfirmError(f"ngspice exited {done.returncode} in {folder}, errors: {errors}; log's end:\n"
                           + "\n".join(log.splitlines()[-20:]))
    return figures_of(log), log


def figures_of(log: str) -> dict[str, float]:
    """The "name = number" lines of an ngspice log."""
    figures = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures


def confirm(topology: str, shape: str, values: dict, gbn: float, diff: bool = False,
            folder: str | Path | None = None) -> dict[str, float]:
    """{"f0": w0 normalised, "q", "gain_fit_db", "fit_rms", "f0_90" (normalised), "q_peak"} of the design's
    dominant pair in ngspice. folder keeps the run's deck, log and response there (it must not exist)."""
    if shape not in LOWPASS:
        raise ConfirmError(f"shape {shape!r}: only the lowpass is built ({', '.join(LOWPASS)})")
    deck = render(topology, values, gbn, diff)
    fit_pair = _fit_pair()
    with tempfile.TemporaryDirectory(prefix="boxbiq-confirm-") as tmp:
        where = Path(tmp) if folder is None else Path(folder)
        if folder is not None:
            where.mkdir(parents=True)
        figures, log = run_ngspice(deck, where)
        expect = int(round(PER_DECADE * math.log10(SPAN * SPAN))) + 1
        if figures.get("points") != expect:
            raise ConfirmError(f"ngspice printed points = {figures.get('points')}, expected {expect}:\n{log[-2000:]}")
        try:
            freq, h = fit_pair.read_wrdata(where / "ac.txt")
            got = fit_pair.fit(freq, h, F0_HZ)
        except (fit_pair.FileError, fit_pair.FitError) as error:
            raise ConfirmError(f"{topology} at GBn {gbn:g}: {error}") from None
    return {"f0": got["f0_hz"] / F0_HZ, "q": got["q"], "gain_fit_db": got["gain_fit_db"], "fit_rms": got["fit_rms"],
            "f0_90": got["f0_90_hz"] / F0_HZ, "q_peak": got["q_peak"]}
