"""rppd and cap_cmim sized from the kit's models in ngspice, at tt and 27 C."""

from __future__ import annotations

import math
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from boxbiq.ota import gmid

GRID_M = 10e-9
STEPS_PER_M = 100_000_000     # of GRID_M: a division by it gives the nearest double, so 13.86 um prints so
TEMP_C = 27.0
TEST_V = 0.01               # across each rppd; 1.65 V of common mode moves it by 5 ppm
AC_HZ = 1e6
FIT_L_M = (10e-6, 100e-6)   # rppd lengths of the fit
FIT_SIDE_M = (20e-6, 40e-6)  # cap_cmim sides of the fit
# the snapped device must simulate as the fit predicts (the models are exactly linear in l and area)
CHECK_REL = 1e-5
RPPD_L_MIN = 0.5e-6

KIT_FILES = (".spiceinit", "models/cornerRES.lib", "models/resistors_mod.lib", "models/cornerCAP.lib",
             "models/capacitors_mod.lib", "osdi/r3_cmc.osdi")


class CalibrationError(Exception):
    """ngspice is missing or failed, printed too little, or the kit's models do not behave as assumed."""


@dataclass(frozen=True)
class RppdFit:
    """R(l) = ohm_per_m * l + head_ohm at one w (b = 0)."""
    w_m: float
    ohm_per_m: float
    head_ohm: float

    @property
    def sheet_ohm(self) -> float:
        """Ohm per square of the drawn width."""
        return self.ohm_per_m * self.w_m

    def ohm(self, l_m: float) -> float:
        return self.ohm_per_m * l_m + self.head_ohm

    def length(self, ohm: float) -> float:
        return (ohm - self.head_ohm) / self.ohm_per_m


@dataclass(frozen=True)
class CmimFit:
    """C = farad_per_m2 * w * l + farad_per_m * 2 (w + l)."""
    farad_per_m2: float
    farad_per_m: float

    def farad(self, side_m: float) -> float:
        return self.farad_per_m2 * side_m ** 2 + self.farad_per_m * 4 * side_m

    def side(self, farad: float) -> float:
        a, b = self.farad_per_m2, 4 * self.farad_per_m
        return (-b + math.sqrt(b * b + 4 * a * farad)) / (2 * a)


def snap(value_m: float) -> float:
    return round(value_m * STEPS_PER_M) / STEPS_PER_M


def kit_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CalibrationError(f"PDK_ROOT is not set: the kit's models are under $PDK_ROOT/{gmid.KIT_SUBDIR}")
    folder = Path(root) / gmid.KIT_SUBDIR
    missing = [f for f in KIT_FILES if not (folder / f).is_file()]
    if missing:
        raise CalibrationError(f"kit files missing under {folder}: {', '.join(missing)}")
    return folder


def deck(kit: Path, resistors: dict[str, tuple[float, float]], caps: dict[str, tuple[float, float]]) -> str:
    """A deck that prints r_NAME (ohm) of each rppd (w, l) and c_NAME (F) of each cap_cmim (w, l)."""
    lines = [f"passives: rppd and cap_cmim at tt, {TEMP_C:g} C",
             "* made by boxbiq/passives.py; each rppd with its bulk at 0, each cap_cmim driven on PLUS",
             f".lib {kit / 'models' / 'cornerRES.lib'} res_typ",
             f".lib {kit / 'models' / 'cornerCAP.lib'} cap_typ",
             f".temp {TEMP_C:g}"]
    for name, (w, l) in resistors.items():
        lines += [f"Vr_{name} r_{name} 0 dc {TEST_V:g}",
                  f"Xr_{name} r_{name} 0 0 rppd w={w:.6g} l={l:.6g} b=0"]
    for name, (w, l) in caps.items():
        lines += [f"Vc_{name} c_{name} 0 dc 0 ac 1",
                  f"Xc_{name} c_{name} 0 cap_cmim w={w:.6g} l={l:.6g}"]
    lines += [".control", "set num_threads=1", f"set rndseed={gmid.SEED}", "set numdgt=12", "op"]
    lines += [f"let r_{name} = {TEST_V:g}/(-i(vr_{name}))" for name in resistors]
    lines += [f"print r_{name}" for name in resistors]
    if caps:
        lines += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
        lines += [f"let c_{name} = -imag(i(vc_{name}))/(2*pi*{AC_HZ:g})" for name in caps]
        lines += [f"print c_{name}" for name in caps]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder: Path, resistors: dict, caps: dict) -> dict[str, float]:
    """ohm of each resistor and farad of each cap, from one ngspice run in folder."""
    kit = kit_dir()
    try:
        log = gmid.run_ngspice(folder, deck(kit, resistors, caps), kit)
    except gmid.SweepError as error:
        raise CalibrationError(str(error)) from None
    printed = gmid.figures(log)
    out = {}
    for prefix, names in (("r", resistors), ("c", caps)):
        for name in names:
            key = f"{prefix}_{name}".lower()
            value = printed.get(key)
            if value is None or not math.isfinite(value) or value <= 0:
                raise CalibrationError(f"{folder}: ngspice printed {key} = {value}, not a positive number")
            out[f"{prefix}_{name}"] = value
    return out


@dataclass(frozen=True)
class Fits:
    rppd: dict          # w: RppdFit
    cmim: CmimFit


@dataclass(frozen=True)
class Sized:
    """The snapped sizes and what the check run gave them."""
    resistors: dict     # name: {"w", "l", "ohm"}
    caps: dict          # name: {"w", "l", "farad"}
    fits: Fits


def fit(widths, folder: Path) -> Fits:
    """rppd at two lengths for each width and cap_cmim at two sides, in one run in folder. rppd (R3_CMC) is
    linear in l at a fixed w and cap_cmim is an area and a perimeter term, so two points give each."""
    widths = sorted(set(widths))
    fit_r = {f"w{k}_l{j}": (w, l) for k, w in enumerate(widths) for j, l in enumerate(FIT_L_M)}
    fit_c = {f"s{j}": (s, s) for j, s in enumerate(FIT_SIDE_M)}
    got = simulate(Path(folder), fit_r, fit_c)
    rppd = {}
    for k, w in enumerate(widths):
        (l0, l1), r0, r1 = FIT_L_M, got[f"r_w{k}_l0"], got[f"r_w{k}_l1"]
        slope = (r1 - r0) / (l1 - l0)
        head = r0 - slope * l0
        if not slope > 0:
            raise CalibrationError(f"rppd w = {w:g} m: {r0:g} ohm at l = {l0:g} m, {r1:g} ohm at {l1:g} m")
        rppd[w] = RppdFit(w_m=w, ohm_per_m=slope, head_ohm=head)

    # c = a s^2 + 4 p s at two sides
    (s0, s1), c0, c1 = FIT_SIDE_M, got["c_s0"], got["c_s1"]
    det = s0 ** 2 * 4 * s1 - s1 ** 2 * 4 * s0
    area = (c0 * 4 * s1 - c1 * 4 * s0) / det
    edge = (s0 ** 2 * c1 - s1 ** 2 * c0) / det
    if not (area > 0 and edge >= 0):
        raise CalibrationError(f"cap_cmim: {c0:g} F at {s0:g} m square, {c1:g} F at {s1:g} m: no area and edge fit")
    return Fits(rppd=rppd, cmim=CmimFit(farad_per_m2=area, farad_per_m=edge))


def place(fits: Fits, resistors: dict[str, tuple[float, float]], caps: dict[str, float], folder: Path,
          l_max: dict[str, float] | None = None) -> Sized:
    """Lengths of rppd segments {name: (w, ohm)} and sides of square cap_cmim {name: farad} from the fits,
    snapped to the grid and checked in one run in folder. The design records the check run's values."""
    chosen_r = {}
    for name, (w, ohm) in resistors.items():
        if w not in fits.rppd:
            raise CalibrationError(f"{name}: no rppd fit at w = {w:g} m")
        l = snap(fits.rppd[w].length(ohm))
        limit = (l_max or {}).get(name)
        if limit is not None and l > limit + GRID_M / 2:
            raise CalibrationError(f"{name}: {ohm:g} ohm needs l = {l:g} m, more than {limit:g} m")
        if l < RPPD_L_MIN:
            raise CalibrationError(f"{name}: {ohm:g} ohm needs l = {l:g} m, shorter than a segment can be")
        chosen_r[name] = (w, l)
    chosen_c = {name: (snap(fits.cmim.side(farad)),) * 2 for name, farad in caps.items()}

    # the snapped sizes in a run of their own
    got = simulate(Path(folder), chosen_r, chosen_c)
    out_r, out_c = {}, {}
    for name, (w, l) in chosen_r.items():
        ohm, line = got[f"r_{name}"], fits.rppd[w]
        if abs(ohm / line.ohm(l) - 1) > CHECK_REL:
            raise CalibrationError(f"{name}: rppd w = {w:g} l = {l:g} m simulates {ohm:.8g} ohm, the fit says "
                                   f"{line.ohm(l):.8g}: not linear in l")
        wanted = resistors[name][1]
        if abs(ohm - wanted) > line.ohm_per_m * GRID_M / 2 * (1 + 1e-6):
            raise CalibrationError(f"{name}: {ohm:.8g} ohm against {wanted:.8g} wanted, more than half a grid step")
        out_r[name] = {"w": w, "l": l, "ohm": ohm}
    for name, (w, l) in chosen_c.items():
        farad, cmim = got[f"c_{name}"], fits.cmim
        if abs(farad / cmim.farad(w) - 1) > CHECK_REL:
            raise CalibrationError(f"{name}: cap_cmim {w:g} m square simulates {farad:.8g} F, the fit says "
                                   f"{cmim.farad(w):.8g}")
        step = (2 * cmim.farad_per_m2 * w + 4 * cmim.farad_per_m) * GRID_M / 2
        if abs(farad - caps[name]) > step * (1 + 1e-6):
            raise CalibrationError(f"{name}: {farad:.8g} F against {caps[name]:.8g} wanted, more than half a grid step")
        out_c[name] = {"w": w, "l": l, "farad": farad}
    return Sized(resistors=out_r, caps=out_c, fits=fits)


def size(resistors: dict[str, tuple[float, float]], caps: dict[str, float], folder: Path | None = None,
         l_max: dict[str, float] | None = None) -> Sized:
    """fit, then place: two ngspice runs, in folder/fit and folder/check (a temporary folder if none)."""
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="boxbiq-passives-") as temp:
            return size(resistors, caps, Path(temp), l_max)
    fits = fit({w for w, _ in resistors.values()}, Path(folder) / "fit")
    return place(fits, resistors, caps, Path(folder) / "check", l_max)
