"""gm/ID tables of the kit's 3.3 V MOSFETs (sg13_hv_nmos, sg13_hv_pmos), swept in ngspice, and their lookup.

    python -m boxbiq.ota.gmid OUT_DIR [--jobs N] [--grid GRID.json] [--no-progress]

One ngspice run a (device, corner, temperature), each in OUT_DIR/runs/<table>/, one thread, seed fixed; the
runs share the cores through a process pool. A run holds one instance per (L, VSB), all on one gate and one
drain source; it sweeps VGS in a DC sweep at each VDS of the grid and saves the PSP operating-point values of
every instance. Each run gives OUT_DIR/<table>.npz (np.savez_compressed, float32, axes l, vgs, vds, vsb);
OUT_DIR/manifest.json (grid, units, the kit files' digests, the ngspice version, the tables' digests) is
written last, only when every run succeeded.

Device: W = 10 um in ng = 2 fingers of 5 um, the kit's models only (cornerMOShv.lib, sections mos_tt, mos_ss,
mos_ff), pre-layout subcircuit as the kit gives it. At a fixed current density, ID/W, gm/W, gds/W, cgg/W and
the noise densities per W hold for other W at the same finger width (5 um); gm/ID, gm*ro and fT do not depend
on W. For the PMOS every voltage and current is a magnitude: vgs = VSG, vds = VSD, vsb = VBS, id = ISD.

Per bias point (SI): id (A), gm, gds, gmb (S), cgg (F), vth, vdsat (V), and the drain-current noise densities
sid_white (thermal, A^2/Hz) and the flicker density at 1 kHz and 10 kHz (A^2/Hz), from the PSP 103.6
operating-point outputs (OSDI): sid_white is PSP's sid; the flicker density is PSP's sfl (its value at 1 Hz)
over f^EF. PSP's own sqrtsff takes EF as 1, which the hv PMOS is not (.noise gives 1.152), so each run finds EF
from a .noise run of its instances at 1 and 10 kHz and checks that sfl / 1e3^EF + sid gives .noise's 1 kHz
figure within 1 %. cgg is PSP's cgg + cgsol + cgdol plus the gate-bulk overlap the operating-point outputs
leave out; that last part does not move with bias (0.27 fF at L 0.45 um to 2.6 fF at L 5 um, NMOS tt), so
each run measures it once per instance as the 1 MHz AC gate current at |VGS| = |VDS| = 1 V minus the three.

Lookup: Tables.load(folder), then tables.lookup(kind, corner, temp, quantity, l, vds, vsb=0.0, vgs=None,
gm_id=None): linear interpolation on the axes (log l, vgs, vds, vsb), in log of the quantity where it spans
decades, between neighbouring (l, vds, vsb) at equal overdrive vgs - vth (Tables._eval says why); a query
outside the table fails (no extrapolation). Given gm_id, the lookup inverts gm/ID along vgs on
its branch from the peak towards strong inversion.
"""

from __future__ import annotations

import argparse
import concurrent.futures as cf
import datetime as dt
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import zipfile
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

FORMAT = 1
KINDS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CORNERS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
TEMPS_C = (-40.0, 27.0, 125.0)
W_M = 10e-6
NG = 2
FINGER_W_M = W_M / NG
SEED = 1
TIMEOUT_S = 600
# |VGS| = |VDS| = 1 V for the gate-bulk overlap measurement; 1 MHz keeps the gate current capacitive
CGBO_BIAS_V = 1.0
CGBO_F_HZ = 1e6
# kit range of the hv devices: L 0.45 (NMOS) .. 10 um, 3.3 V
L_KIT_M = (0.45e-6, 10e-6)
V_MAX = 3.3

KIT_SUBDIR = "ihp-sg13g2/libs.tech/ngspice"
KIT_FILES = (".spiceinit", "models/cornerMOShv.lib", "models/sg13g2_moshv_mod.lib",
             "models/sg13g2_moshv_parm.lib", "osdi/psp103.osdi")

OPVARS = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "sid", "sfl", "vth", "vdss")
STORED = ("id", "gm", "gds", "gmb", "cgg", "vth", "vdsat", "sid_white", "sid_flicker_1khz", "sid_flicker_10khz")
STORED_UNITS = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "vth": "V", "vdsat": "V",
                "sid_white": "A^2/Hz", "sid_flicker_1khz": "A^2/Hz", "sid_flicker_10khz": "A^2/Hz"}
AXES = ("l", "vgs", "vds", "vsb")
VTH_REF_VGS_V = 1.0
AXIS_UNITS = {"l": "m", "vgs": "V", "vds": "V", "vsb": "V"}

# lookup quantities: per W in SI per metre of W
QUANTITY_UNITS = {
    "id_w": "A/m", "gm_w": "S/m", "gds_w": "S/m", "gmb_w": "S/m", "cgg_w": "F/m",
    "gm_id": "1/V", "gm_ro": "1", "ft": "Hz", "vth": "V", "vdsat": "V",
    "sid_white_w": "A^2/Hz/m", "sid_flicker_w": "A^2/Hz/m (at 1 kHz)", "sid_flicker_10khz_w": "A^2/Hz/m",
    "vgs": "V",
}
# interpolated in log: they span decades along vgs
LOG_QUANTITIES = {"id_w", "gm_w", "gds_w", "gmb_w", "gm_ro", "ft", "sid_white_w", "sid_flicker_w",
                  "sid_flicker_10khz_w"}

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?\d+)?)\s*$")


class GmidError(Exception):
    """Base of the gm/ID errors."""


class SweepError(GmidError):
    """A run failed, ngspice reported an error, or a vector or figure is missing."""


class TableError(GmidError):
    """A table folder is missing, incomplete or garbled."""


class TableRangeError(GmidError, ValueError):
    """A query outside the table, or of a corner, temperature, device or quantity it does not hold."""


# ------------------------------------------------------------------------------------------------- grid

@dataclass(frozen=True)
class Grid:
    l_m: tuple
    vgs_v: tuple          # (start, stop, step): ngspice's DC sweep
    vds_v: tuple
    vsb_v: tuple
    kinds: tuple = tuple(KINDS)
    corners: tuple = tuple(CORNERS)
    temps_c: tuple = TEMPS_C

    def vgs_values(self) -> np.ndarray:
        start, stop, step = self.vgs_v
        n = int(round((stop - start) / step)) + 1
        return np.round(start + step * np.arange(n), 9)

    def check(self) -> None:
        def increasing(name, values):
            if len(values) < 1 or any(not math.isfinite(v) for v in values):
                raise SweepError(f"grid {name} = {values!r}: no points or a non-finite one")
            if any(b <= a for a, b in zip(values, values[1:])):
                raise SweepError(f"grid {name} = {values!r} is not strictly increasing")
        increasing("l_m", self.l_m)
        increasing("vds_v", self.vds_v)
        increasing("vsb_v", self.vsb_v)
        if not (L_KIT_M[0] - 1e-12 <= self.l_m[0] and self.l_m[-1] <= L_KIT_M[1] + 1e-12):
            raise SweepError(f"grid l_m {self.l_m} leaves the kit's range {L_KIT_M} m")
        start, stop, step = self.vgs_v
        if not (step > 0 and 0 <= start < stop <= V_MAX + 1e-9):
            raise SweepError(f"grid vgs_v (start, stop, step) = {self.vgs_v!r} is not a sweep within 0 .. {V_MAX} V")
        if abs((stop - start) / step - round((stop - start) / step)) > 1e-6:
            raise SweepError(f"grid vgs_v: {stop} - {start} is not a whole number of {step} V steps")
        for name, values in (("vds_v", self.vds_v), ("vsb_v", self.vsb_v)):
            if values[0] < 0 or values[-1] > V_MAX + 1e-9:
                raise SweepError(f"grid {name} = {values!r} leaves 0 .. {V_MAX} V")
        if self.vds_v[0] <= 0:
            raise SweepError("grid vds_v starts at 0 V: gm/ID and gm*ro have no meaning there")
        for name, values, known in (("kinds", self.kinds, KINDS), ("corners", self.corners, CORNERS)):
            if not values or any(v not in known for v in values) or len(set(values)) != len(values):
                raise SweepError(f"grid {name} = {values!r}: each one of {tuple(known)}, once")
        if not self.temps_c or len(set(self.temps_c)) != len(self.temps_c):
            raise SweepError(f"grid temps_c = {self.temps_c!r}: at least one, each once")

    def to_json(self) -> dict:
        return {"l_m": list(self.l_m), "vgs_v": {"start": self.vgs_v[0], "stop": self.vgs_v[1], "step": self.vgs_v[2]},
                "vds_v": list(self.vds_v), "vsb_v": list(self.vsb_v), "kinds": list(self.kinds),
                "corners": list(self.corners), "temps_c": list(self.temps_c)}

    @classmethod
    def from_json(cls, data: dict) -> "Grid":
        try:
            vgs = data["vgs_v"]
            grid = cls(l_m=tuple(float(v) for v in data["l_m"]),
                       vgs_v=(float(vgs["start"]), float(vgs["stop"]), float(vgs["step"])),
                       vds_v=tuple(float(v) for v in data["vds_v"]), vsb_v=tuple(float(v) for v in data["vsb_v"]),
                       kinds=tuple(data.get("kinds", KINDS)), corners=tuple(data.get("corners", CORNERS)),
                       temps_c=tuple(float(t) for t in data.get("temps_c", TEMPS_C)))
        except (KeyError, TypeError, ValueError) as exc:
            raise SweepError(f"grid JSON: {exc!r}; keys l_m, vgs_v {{start, stop, step}}, vds_v, vsb_v "
                             "[, kinds, corners, temps_c]") from None
        grid.check()
        return grid


# 13 x 133 x 18 x 7 points a table, 18 tables: about a minute of one core each 4 tables
FULL_GRID = Grid(
    l_m=tuple(x * 1e-6 for x in (0.45, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0)),
    vgs_v=(0.0, 3.3, 0.025),
    vds_v=(0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3.0, 3.3),
    vsb_v=(0.0, 0.3, 0.6, 0.9, 1.2, 1.6, 2.0),
)


def table_name(kind: str, corner: str, temp_c: float) -> str:
    t = int(round(temp_c))
    if abs(t - temp_c) > 1e-9:
        raise SweepError(f"temperature {temp_c} C is not a whole degree")
    return f"{kind}_{corner}_{'m' if t < 0 else ''}{abs(t)}c"


# ------------------------------------------------------------------------------------------------- kit

def kit_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set: the kit's models are under $PDK_ROOT/" + KIT_SUBDIR)
    folder = Path(root) / KIT_SUBDIR
    missing = [f for f in KIT_FILES if not (folder / f).is_file()]
    if missing:
        raise SweepError(f"kit files missing under {folder}: {', '.join(missing)}")
    return folder


def sha256(path: Path) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def kit_digests(folder: Path) -> dict:
    return {f: sha256(folder / f) for f in KIT_FILES}


def ngspice_version() -> str:
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SweepError("ngspice is not on PATH")
    done = subprocess.run([ngspice, "-v"], capture_output=True, text=True, timeout=60)
    for line in (done.stdout + done.stderr).splitlines():
        m = re.search(r"ngspice-\S+", line)
        if m:
            return line.strip(" *")
    raise SweepError(f"ngspice -v gave no version: {done.stdout!r} {done.stderr!r}")


# ------------------------------------------------------------------------------------------------- deck

def _inst(i: int, j: int) -> str:
    return f"l{i}b{j}"


def _opvar(kind: str, inst: str, var: str) -> str:
    return f"@n.x{inst}.n{KINDS[kind]}[{var}]"


def deck(kind: str, corner: str, temp_c: float, grid: Grid, kit: Path) -> str:
    """The ngspice deck of one run: one instance per (L, VSB) on gate source vg and drain source vd."""
    sign = 1 if kind == "nmos" else -1
    dev = KINDS[kind]
    lines = [f"gmid sweep: {dev} at {CORNERS[corner]}, {temp_c:g} C, W {W_M * 1e6:g} um in {NG} fingers",
             "* made by boxbiq/ota/gmid.py; source at 0, PMOS voltages negative; one 0 V source in each gate",
             f".lib {kit / 'models' / 'cornerMOShv.lib'} {CORNERS[corner]}",
             f".temp {temp_c:g}",
             "Vg g 0 0",
             f"Vd d 0 {sign * grid.vds_v[0]:g}"]
    for j, vsb in enumerate(grid.vsb_v):
        lines.append(f"Vb{j} b{j} 0 {-sign * vsb:g}")
    lines.append("* the drain-current noise of all instances as a voltage, for the flicker exponent")
    lines.append("Hd nout 0 Vd 1")
    insts = []
    for i, l in enumerate(grid.l_m):
        for j in range(len(grid.vsb_v)):
            inst = _inst(i, j)
            insts.append(inst)
            lines.append(f"Vg_{inst} g g_{inst} 0")
            lines.append(f"X{inst} d g_{inst} 0 b{j} {dev} w={W_M:.6g} l={l:.6g} ng={NG}")
    saves = [_opvar(kind, inst, v) for inst in insts for v in OPVARS] + [f"i(vg_{inst})" for inst in insts]
    start, stop, step = grid.vgs_v
    lines += [".control", "set num_threads=1", f"set rndseed={SEED}", "set filetype=binary"]
    lines += ["save " + " ".join(saves[k:k + 40]) for k in range(0, len(saves), 40)]
    for k, vds in enumerate(grid.vds_v):
        lines += [f"alter vd dc = {sign * vds:g}",
                  f"dc vg {sign * start:g} {sign * stop:g} {sign * step:g}",
                  f"write vds{k:02d}.raw", "destroy all"]
    # gate-bulk overlap: PSP's cgg + cgsol + cgdol against the AC gate current
    lines += ["* gate-bulk overlap the PSP outputs leave out: 1 MHz gate current against cgg + cgsol + cgdol",
              f"alter vd dc = {sign * CGBO_BIAS_V:g}", f"alter vg dc = {sign * CGBO_BIAS_V:g}", "alter vg ac = 1",
              "op"]
    for inst in insts:
        lines += [f"let cop_{inst} = " + " + ".join(_opvar(kind, inst, v) for v in ("cgg", "cgsol", "cgdol")),
                  f"print cop_{inst}",
                  f"let sfl_{inst} = {_opvar(kind, inst, 'sfl')}", f"print sfl_{inst}",
                  f"let sid_{inst} = {_opvar(kind, inst, 'sid')}", f"print sid_{inst}"]
    lines += [f"ac lin 1 {CGBO_F_HZ:g} {CGBO_F_HZ:g}"]
    for inst in insts:
        lines += [f"let cac_{inst} = imag(i(vg_{inst}))/(2*pi*{CGBO_F_HZ:g})", f"print cac_{inst}"]
    # PSP's sqrtsff takes the flicker exponent as 1; .noise has the model's own
    lines += ["* flicker exponent: drain-current noise of all instances at 1 and 10 kHz",
              "save onoise_spectrum", "noise v(nout) vg dec 1 1k 10k", "setplot noise1",
              "let snoise_1khz = onoise_spectrum[0]^2", "let snoise_10khz = onoise_spectrum[1]^2",
              "print snoise_1khz snoise_10khz"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_raw(path: Path) -> tuple[list[str], np.ndarray]:
    """Names and data (points x variables) of a binary ngspice raw file of one real plot."""
    try:
        buf = path.read_bytes()
    except OSError as exc:
        raise SweepError(f"no raw file {path}: {exc.strerror}") from None
    pos = buf.find(b"Binary:\n")
    if pos < 0:
        raise SweepError(f"{path}: not a binary raw file")
    header = buf[:pos].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_vars = False
    for line in header:
        if in_vars:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                names.append(parts[1])
                continue
            in_vars = False
        if line.startswith("Variables:"):
            in_vars = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        n_vars = int(fields["No. Variables"])
        n_points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SweepError(f"{path}: header without variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise SweepError(f"{path}: a complex plot, a DC sweep expected")
    if len(names) != n_vars:
        raise SweepError(f"{path}: {len(names)} variable names, header says {n_vars}")
    data = np.frombuffer(buf, dtype="<f8", offset=pos + len(b"Binary:\n"))
    if data.size != n_vars * n_points:
        raise SweepError(f"{path}: {data.size} numbers, expected {n_vars} x {n_points}")
    # ngspice wraps some saved device values in i() or v(): i(@n.x1.nm[ids])
    names = [re.sub(r"^[iv]\((@.*)\)$", r"\1", n.lower()) for n in names]
    return names, data.reshape(n_points, n_vars)


def run_ngspice(folder: Path, deck_text: str, kit: Path, timeout_s: float | None = None) -> str:
    """One ngspice run in folder with the kit's .spiceinit beside the deck; its log. Any error raises, and so
    does a run past timeout_s (default TIMEOUT_S)."""
    timeout_s = TIMEOUT_S if timeout_s is None else timeout_s
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SweepError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "sweep.sp").write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parents[2]), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_s, env=env)
    except subprocess.TimeoutExpired:
        raise SweepError(f"ngspice ran past {timeout_s:g} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "sweep.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise SweepError(f"ngspice exited {done.returncode} in {folder}; errors: {errors[:5]}; log's end:\n"
                         + "\n".join(log.splitlines()[-10:]))
    return log


def figures(log: str) -> dict[str, float]:
    out = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def run_one(job: dict) -> dict:
    """One (device, corner, temperature): the deck, ngspice, the raw files into OUT_DIR/<table>.npz."""
    t0 = time.perf_counter()
    kind, corner, temp_c = job["kind"], job["corner"], job["temp_c"]
    grid = Grid.from_json(job["grid"])
    kit = Path(job["kit"])
    out_dir = Path(job["out_dir"])
    name = table_name(kind, corner, temp_c)
    folder = out_dir / "runs" / name
    if folder.exists():
        shutil.rmtree(folder)
    log = run_ngspice(folder, deck(kind, corner, temp_c, grid, kit), kit)
    printed = figures(log)

    vgs = grid.vgs_values()
    n_l, n_vgs, n_vds, n_vsb = len(grid.l_m), len(vgs), len(grid.vds_v), len(grid.vsb_v)
    raw = {v: np.empty((n_l, n_vgs, n_vds, n_vsb)) for v in OPVARS}
    sign = 1 if kind == "nmos" else -1
    for k in range(n_vds):
        path = folder / f"vds{k:02d}.raw"
        names, data = read_raw(path)
        index = {n: c for c, n in enumerate(names)}
        sweep = data[:, 0]
        if sweep.size != n_vgs or np.max(np.abs(sign * sweep - vgs)) > 1e-6:
            raise SweepError(f"{path}: VGS sweep of {sweep.size} points {sweep[:3]}..., expected {n_vgs} from "
                             f"{vgs[0]} to {vgs[-1]} V")
        for i in range(n_l):
            for j in range(n_vsb):
                for v in OPVARS:
                    vec = _opvar(kind, _inst(i, j), v).lower()
                    if vec not in index:
                        raise SweepError(f"{path}: vector {vec} missing")
                    raw[v][i, :, k, j] = data[:, index[vec]]
        path.unlink()  # the table keeps it; raw files of 20 MB a run stay out of build/

    cgbo = np.empty((n_l, n_vsb))
    for i in range(n_l):
        for j in range(n_vsb):
            inst = _inst(i, j)
            if f"cop_{inst}" not in printed or f"cac_{inst}" not in printed:
                raise SweepError(f"{folder}: ngspice printed no cop_{inst} or cac_{inst}")
            cac, cop = printed[f"cac_{inst}"], printed[f"cop_{inst}"]
            cgbo[i, j] = cac - cop
            # a few percent of cgg; a large or negative one means the AC figure is not a gate capacitance
            if not (-1e-3 * cac <= cgbo[i, j] <= 0.2 * cac):
                raise SweepError(f"{folder}: {inst}: AC gate capacitance {cac:.4g} F against PSP's "
                                 f"{cop:.4g} F: the gate-bulk overlap is out of place")

    ef = flicker_ef(printed, [_inst(i, j) for i in range(n_l) for j in range(n_vsb)], folder)
    s_1k = raw["sfl"] / 1e3 ** ef
    s_10k = raw["sfl"] / 1e4 ** ef
    table = {
        "id": raw["ids"], "gm": raw["gm"], "gds": raw["gds"], "gmb": raw["gmb"],
        "cgg": raw["cgg"] + raw["cgsol"] + raw["cgdol"] + cgbo[:, None, None, :],
        "vth": raw["vth"], "vdsat": raw["vdss"],
        "sid_white": raw["sid"], "sid_flicker_1khz": s_1k, "sid_flicker_10khz": s_10k,
    }
    for q, arr in table.items():
        if not np.all(np.isfinite(arr)):
            raise SweepError(f"{folder}: {int(np.sum(~np.isfinite(arr)))} non-finite values of {q}")
    note = np.array(f"made by boxbiq/ota/gmid.py; {KINDS[kind]} {CORNERS[corner]} {temp_c:g} C; axes {AXES}")
    target = out_dir / f"{name}.npz"
    partial = out_dir / f"{name}.partial.npz"
    stored = {q: table[q].astype(np.float32) for q in STORED}
    np.savez_compressed(partial, note=note, **stored)
    partial.replace(target)
    # The file's digest follows the zlib build that compressed it; the data's digest does not.
    data = hashlib.sha256(str(note).encode())
    for q in STORED:
        data.update(q.encode())
        data.update(np.ascontiguousarray(stored[q]).tobytes())
    return {"name": name, "kind": kind, "corner": corner, "temp_c": temp_c, "file": target.name,
            "sha256": sha256(target), "data_sha256": data.hexdigest(), "flicker_ef": round(ef, 5),
            "wall_s": round(time.perf_counter() - t0, 2),
            "cgbo_f": [float(cgbo.min()), float(cgbo.max())]}


def flicker_ef(printed: dict, insts: list, folder: Path) -> float:
    """The flicker exponent EF of the run's model from .noise at 1 and 10 kHz against PSP's sfl (1 Hz) and
    sid of the instances; the 1 kHz figure must then agree with sum(sfl) / 1e3^EF + sum(sid) within 1 %."""
    try:
        sfl = sum(printed[f"sfl_{i}"] for i in insts)
        sid = sum(printed[f"sid_{i}"] for i in insts)
        s1k, s10k = printed["snoise_1khz"], printed["snoise_10khz"]
    except KeyError as exc:
        raise SweepError(f"{folder}: ngspice printed no {exc.args[0]}") from None
    fl1k, fl10k = s1k - sid, s10k - sid
    if not (sfl > 0 and fl1k > 0 and fl10k > 0 and fl1k > 10 * sid):
        raise SweepError(f"{folder}: the drain noise at 1 kHz ({s1k:.4g}) and 10 kHz ({s10k:.4g} A^2/Hz) is not "
                         f"flicker noise above the white {sid:.4g} A^2/Hz: no flicker exponent")
    ef = math.log10(fl1k / fl10k)
    predicted = sfl / 1e3 ** ef + sid
    if not (0.5 < ef < 2) or abs(predicted / s1k - 1) > 0.01:
        raise SweepError(f"{folder}: flicker exponent {ef:.4g}; PSP's sfl predicts {predicted:.4g} A^2/Hz at "
                         f"1 kHz, .noise gives {s1k:.4g}")
    return ef


# ------------------------------------------------------------------------------------------------- sweep

def sweep(out_dir: str | Path, grid: Grid = FULL_GRID, jobs: int | None = None, progress: bool = True,
          command: str | None = None) -> dict:
    """All runs of grid into out_dir, then its manifest; the manifest. Any failed run raises SweepError and
    leaves no manifest."""
    t0 = time.perf_counter()
    grid.check()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    manifest_path = out_dir / "manifest.json"
    manifest_path.unlink(missing_ok=True)
    kit = kit_dir()
    version = ngspice_version()
    digests = kit_digests(kit)
    jobs = max(1, jobs or os.cpu_count() or 1)
    work = [{"kind": k, "corner": c, "temp_c": t, "grid": grid.to_json(), "kit": str(kit), "out_dir": str(out_dir)}
            for k in grid.kinds for c in grid.corners for t in grid.temps_c]
    names = [table_name(w["kind"], w["corner"], w["temp_c"]) for w in work]
    if len(set(names)) != len(names):
        raise SweepError(f"two temperatures of the grid give one table name: {grid.temps_c}")

    from rich.progress import (BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn,
                               TimeRemainingColumn)
    results = {}
    bar = Progress(TextColumn("gm/ID sweep"), BarColumn(), MofNCompleteColumn(), TimeElapsedColumn(),
                   TimeRemainingColumn(), TextColumn("{task.fields[last]}"), disable=not progress, transient=False)
    with bar, cf.ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
        task = bar.add_task("sweep", total=len(work), last="")
        futures = {pool.submit(run_one, w): n for w, n in zip(work, names)}
        try:
            for fut in cf.as_completed(futures):
                res = fut.result()
                results[res["name"]] = res
                bar.update(task, advance=1, last=f"{res['name']} {res['wall_s']:.1f} s")
        except Exception as exc:
            for f in futures:
                f.cancel()
            pool.shutdown(wait=True, cancel_futures=True)
            if isinstance(exc, GmidError):
                raise
            raise SweepError(f"a run failed: {exc!r}") from exc

    wall_s = time.perf_counter() - t0
    manifest = {
        "format": FORMAT,
        "note": "gm/ID tables made by boxbiq/ota/gmid.py; see its docstring for what each quantity is",
        "command": command or f"python -m boxbiq.ota.gmid {out_dir}",
        "date": dt.datetime.now(dt.timezone.utc).isoformat(timespec="seconds"),
        "wall_s": round(wall_s, 1), "jobs": jobs, "seed": SEED,
        "devices": {k: KINDS[k] for k in grid.kinds}, "corners": {c: CORNERS[c] for c in grid.corners},
        "temps_c": list(grid.temps_c),
        "w_m": W_M, "ng": NG, "finger_w_m": FINGER_W_M,
        "pmos": "magnitudes: vgs = VSG, vds = VSD, vsb = VBS, id = ISD",
        "axes": list(AXES), "axis_units": AXIS_UNITS,
        "grid": {"l": list(grid.l_m), "vgs": [float(v) for v in grid.vgs_values()], "vds": list(grid.vds_v),
                 "vsb": list(grid.vsb_v)},
        "stored": list(STORED), "units": STORED_UNITS, "dtype": "float32",
        "noise": "sid_white: PSP sid; sid_flicker_1khz, sid_flicker_10khz: PSP sfl (1 Hz) / f^EF, EF of each "
                 "table (flicker_ef) from .noise of the run at 1 and 10 kHz",
        "cgg": "PSP cgg + cgsol + cgdol + gate-bulk overlap (1 MHz AC gate current at |VGS| = |VDS| = 1 V "
               "minus the three, once per instance)",
        "kit": {"root": str(kit), "files": digests}, "ngspice": version,
        "tables": {n: {k: results[n][k] for k in ("kind", "corner", "temp_c", "file", "sha256", "data_sha256",
                                                 "flicker_ef")}
                   for n in names},
        "run_wall_s": {n: results[n]["wall_s"] for n in names},
    }
    partial = out_dir / "manifest.partial.json"
    partial.write_text(json.dumps(manifest, indent=1) + "\n")
    partial.replace(manifest_path)
    return manifest


# ------------------------------------------------------------------------------------------------- lookup

class Tables:
    """The gm/ID tables of one folder. Load with Tables.load(folder)."""

    # the frequency at which "sid_flicker_w" is tabulated; boxbiq.ota.size scales the flicker density from it
    flicker_ref_hz = 1e3

    def __init__(self, folder: Path, manifest: dict):
        self.folder = folder
        self.manifest = manifest
        grid = manifest["grid"]
        self.l_values = np.array(grid["l"], dtype=float)
        self.vgs_values = np.array(grid["vgs"], dtype=float)
        self.vds_values = np.array(grid["vds"], dtype=float)
        self.vsb_values = np.array(grid["vsb"], dtype=float)
        self.kinds = tuple(manifest["devices"])
        self.corners = tuple(manifest["corners"])
        self.temps = tuple(float(t) for t in manifest["temps_c"])
        self.w_m = float(manifest["w_m"])
        self._axes = (np.log(self.l_values), self.vgs_values, self.vds_values, self.vsb_values)
        self._shape = tuple(len(a) for a in self._axes)
        self._tables = {}
        self._interp = {}
        self.space = {}   # (table, quantity) -> "log" or "linear", as interpolated

    @classmethod
    def load(cls, folder: str | Path) -> "Tables":
        folder = Path(folder)
        path = folder / "manifest.json"
        if not path.is_file():
            raise TableError(f"no gm/ID tables in {folder}: {path.name} missing "
                             f"(make them with python -m boxbiq.ota.gmid {folder})")
        try:
            manifest = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
            raise TableError(f"{path} is garbled: {exc}") from None
        try:
            if manifest["format"] != FORMAT:
                raise TableError(f"{path}: format {manifest['format']!r}, this lookup reads {FORMAT}")
            grid = manifest["grid"]
            axes = [np.array(grid[a], dtype=float) for a in AXES]
            for a, values in zip(AXES, axes):
                if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)) \
                        or np.any(np.diff(values) <= 0) or (a == "l" and values[0] <= 0):
                    raise TableError(f"{path}: grid {a} is not a strictly increasing list of finite numbers")
            tables = manifest["tables"]
            for key in ("devices", "corners", "temps_c", "w_m"):
                manifest[key]
            if not isinstance(tables, dict) or not tables:
                raise TableError(f"{path}: no tables listed")
            for name, entry in tables.items():
                for key in ("kind", "corner", "temp_c", "file", "sha256"):
                    entry[key]
        except (KeyError, TypeError, ValueError) as exc:
            raise TableError(f"{path} is garbled: missing or bad {exc}") from None
        for name, entry in tables.items():
            file = folder / entry["file"]
            if not file.is_file():
                raise TableError(f"gm/ID table {file} is missing (listed in {path})")
            if sha256(file) != entry["sha256"]:
                raise TableError(f"gm/ID table {file} is garbled: its digest is not the manifest's")
        tables_obj = cls(folder, manifest)
        for name in tables:
            tables_obj._check_table(name)    # a table that does not parse fails here, not at the first lookup
        return tables_obj

    # -- tables and quantities

    def _name(self, kind: str, corner: str, temp: float) -> str:
        kind = {v: k for k, v in KINDS.items()}.get(kind, kind)
        if kind not in self.kinds:
            raise TableRangeError(f"device {kind!r}: the tables hold {self.kinds} (or {tuple(KINDS.values())})")
        if corner not in self.corners:
            raise TableRangeError(f"corner {corner!r}: the tables hold {self.corners}")
        match = [t for t in self.temps if abs(float(temp) - t) < 1e-9]
        if not match:
            raise TableRangeError(f"temperature {temp} C: the tables hold {self.temps} C (no interpolation)")
        for name, entry in self.manifest["tables"].items():
            if entry["kind"] == kind and entry["corner"] == corner and abs(entry["temp_c"] - match[0]) < 1e-9:
                return name
        raise TableRangeError(f"no table of {kind} {corner} {temp} C in {self.folder}")

    def _check_table(self, name: str) -> None:
        """Every stored quantity is in the file with the grid's shape; only the headers are read."""
        file = self.folder / self.manifest["tables"][name]["file"]
        try:
            with zipfile.ZipFile(file) as archive:
                members = set(archive.namelist())
                for q in STORED:
                    if f"{q}.npy" not in members:
                        raise TableError(f"gm/ID table {file} is garbled: no {q}")
                    with archive.open(f"{q}.npy") as member:
                        version = np.lib.format.read_magic(member)
                        header = {(1, 0): np.lib.format.read_array_header_1_0,
                                  (2, 0): np.lib.format.read_array_header_2_0}.get(version)
                        if header is None:
                            raise TableError(f"gm/ID table {file}: {q} in .npy format {version}, not read here")
                        shape, _, dtype = header(member)
                    if tuple(shape) != self._shape or dtype.kind != "f":
                        raise TableError(f"gm/ID table {file} is garbled: {q} is {dtype} {tuple(shape)}, "
                                         f"the grid {self._shape}")
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as exc:
            raise TableError(f"gm/ID table {file} is garbled: {exc}") from None

    def _table(self, name: str) -> dict:
        if name not in self._tables:
            file = self.folder / self.manifest["tables"][name]["file"]
            try:
                with np.load(file, allow_pickle=False) as npz:
                    stored = {q: npz[q] for q in STORED}
            except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as exc:
                raise TableError(f"gm/ID table {file} is garbled: {exc}") from None
            for q, arr in stored.items():
                if arr.shape != self._shape:
                    raise TableError(f"gm/ID table {file}: {q} has shape {arr.shape}, the grid {self._shape}")
                if not np.all(np.isfinite(arr)):
                    raise TableError(f"gm/ID table {file}: {q} holds non-finite values")
            self._tables[name] = stored
        return self._tables[name]

    def _values(self, name: str, quantity: str) -> np.ndarray:
        s = {q: a.astype(float) for q, a in self._table(name).items()}
        w = self.w_m
        with np.errstate(divide="ignore", invalid="ignore"):
            derived = {
                "id_w": lambda: s["id"] / w, "gm_w": lambda: s["gm"] / w, "gds_w": lambda: s["gds"] / w,
                "gmb_w": lambda: s["gmb"] / w, "cgg_w": lambda: s["cgg"] / w,
                "gm_id": lambda: s["gm"] / s["id"], "gm_ro": lambda: s["gm"] / s["gds"],
                "ft": lambda: s["gm"] / (2 * math.pi * s["cgg"]), "vth": lambda: s["vth"],
                "vdsat": lambda: s["vdsat"], "sid_white_w": lambda: s["sid_white"] / w,
                "sid_flicker_w": lambda: s["sid_flicker_1khz"] / w,
                "sid_flicker_10khz_w": lambda: s["sid_flicker_10khz"] / w,
            }[quantity]()
        return derived

    def _prepared(self, name: str, quantity: str) -> tuple[np.ndarray, bool]:
        """The table of quantity in its interpolation space (log for LOG_QUANTITIES)."""
        key = (name, quantity)
        if key not in self._interp:
            values = self._values(name, quantity)
            if not np.all(np.isfinite(values)):
                raise TableError(f"{name}: {quantity} is not finite everywhere (a zero id, gds or cgg)")
            log = quantity in LOG_QUANTITIES
            if log:
                # deep below threshold the PMOS gm dips to -1e-11 S and flicker leaves float32's range:
                # read there as a floor 30 decades under the table's largest value
                floor = 1e-30 * float(np.max(np.abs(values)))
                values = np.log(np.maximum(values, floor if floor > 0 else 1e-300))
            self.space[key] = "log" if log else "linear"
            self._interp[key] = (values, log)
        return self._interp[key]

    def _vth_ref(self, name: str) -> np.ndarray:
        """vth of each (l, vds, vsb) at vgs = VTH_REF_VGS_V (PSP's vth moves a little with vgs): the overdrive
        reference; a fixed vgs keeps a patch of the grid reading as the full table does."""
        key = (name, "vth_ref")
        if key not in self._interp:
            vth = self._table(name)["vth"].astype(float)
            at = float(np.clip(VTH_REF_VGS_V, self.vgs_values[0], self.vgs_values[-1]))
            self._interp[key] = sum(w * vth[:, k] for k, w in self._bracket(self.vgs_values, at))
        return self._interp[key]

    @staticmethod
    def _bracket(values: np.ndarray, x: float) -> list[tuple[int, float]]:
        """(index, weight) of the grid points around x; the axis coordinate is values' own."""
        if values.size == 1:
            return [(0, 1.0)]
        k = int(np.clip(np.searchsorted(values, x, side="right") - 1, 0, values.size - 2))
        w = (x - values[k]) / (values[k + 1] - values[k])
        return [(k, 1.0 - w), (k + 1, w)]

    def _eval(self, name: str, quantity: str, l: float, vgs: np.ndarray, vds: float, vsb: float) -> np.ndarray:
        """quantity at (l, vgs, vds, vsb), vgs an array. Multilinear in (log l, vds, vsb) between the eight
        neighbouring (l, vds, vsb) curves, each read along vgs at the query's overdrive vgs - vth: at fixed
        vgs the body effect moves the hv PMOS by 0.11 V a 0.3 V step of vsb, four vgs steps, and plain
        multilinear interpolation there missed id by 12 % and fT by 11 % (the gm/ID tables note, section 3).
        Where an overdrive-shifted vgs would leave the table (near 0 or 3.3 V) that point is read unshifted."""
        values, log = self._prepared(name, quantity)
        vth = self._vth_ref(name)
        vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
        corners = [(i, j, k, wi * wj * wk)
                   for i, wi in self._bracket(self._axes[0], math.log(l))
                   for j, wj in self._bracket(self.vds_values, vds)
                   for k, wk in self._bracket(self.vsb_values, vsb)]
        corners = [c for c in corners if c[3] != 0.0] or corners[:1]
        vth_q = sum(w * vth[i, j, k] for i, j, k, w in corners)
        lo, hi = self.vgs_values[0], self.vgs_values[-1]
        shifted = [vgs + (vth[i, j, k] - vth_q) for i, j, k, _ in corners]
        inside = np.all([(v >= lo - 1e-12) & (v <= hi + 1e-12) for v in shifted], axis=0)
        out = np.zeros_like(vgs)
        for (i, j, k, w), v in zip(corners, shifted):
            at = np.where(inside, np.clip(v, lo, hi), vgs)
            out += w * (np.interp(at, self.vgs_values, values[i, :, j, k]) if self.vgs_values.size > 1
                        else values[i, 0, j, k])
        return np.exp(out) if log else out

    def _check(self, axis: str, value: float, values: np.ndarray) -> float:
        value = float(value)
        lo, hi = values[0], values[-1]
        tol = 1e-9 * max(abs(lo), abs(hi), 1e-6 if axis == "l" else 1.0)
        unit = "m (l is in metres)" if axis == "l" else "V"
        if not math.isfinite(value) or value < lo - tol or value > hi + tol:
            raise TableRangeError(f"{axis} = {value:g} is outside the table, {lo:g} .. {hi:g} {unit}; "
                                  "no extrapolation")
        return min(max(value, lo), hi)

    # -- the lookup

    def lookup(self, kind: str, corner: str, temp: float, quantity: str, l: float, vds: float, vsb: float = 0.0,
               vgs: float | None = None, gm_id: float | None = None) -> float:
        """quantity (QUANTITY_UNITS, SI) of kind at corner, temp (C), l (m), vds, vsb (V) and either vgs (V) or
        gm_id (1/V). For the PMOS every voltage is a magnitude. "vgs" as quantity needs gm_id."""
        if quantity not in QUANTITY_UNITS:
            raise TableRangeError(f"quantity {quantity!r}: one of {tuple(QUANTITY_UNITS)}")
        if (vgs is None) == (gm_id is None):
            raise TableRangeError("give vgs or gm_id, one of them")
        if quantity == "vgs" and gm_id is None:
            raise TableRangeError("quantity 'vgs' is looked up from gm_id")
        name = self._name(kind, corner, temp)
        l = self._check("l", l, self.l_values)
        vds = self._check("vds", vds, self.vds_values)
        vsb = self._check("vsb", vsb, self.vsb_values)
        if gm_id is not None:
            vgs = self._vgs_for(name, l, vds, vsb, float(gm_id))
            if quantity == "vgs":
                return vgs
        vgs = self._check("vgs", vgs, self.vgs_values)
        return float(self._eval(name, quantity, l, np.array([vgs]), vds, vsb)[0])

    def _vgs_for(self, name: str, l: float, vds: float, vsb: float, gm_id: float) -> float:
        """vgs of gm_id on the branch from the gm/ID peak towards strong inversion."""
        if not math.isfinite(gm_id):
            raise TableRangeError(f"gm_id = {gm_id} is not a finite number")
        vgs = self.vgs_values
        curve = self._eval(name, "gm_id", l, vgs, vds, vsb)
        k0 = int(np.argmax(curve))
        k1 = k0
        while k1 + 1 < vgs.size and curve[k1 + 1] < curve[k1]:
            k1 += 1
        hi, lo = curve[k0], curve[k1]
        if not (lo <= gm_id <= hi):
            raise TableRangeError(
                f"gm_id = {gm_id:g} 1/V is outside {lo:.4g} .. {hi:.4g} 1/V, the monotonic branch of gm/ID at "
                f"l = {l:g} m, vds = {vds:g} V, vsb = {vsb:g} V (vgs {vgs[k0]:g} .. {vgs[k1]:g} V); "
                "no extrapolation")
        if k1 == k0:
            return float(vgs[k0])
        # the grid point pair around gm_id, then the root of the lookup itself between them (the overdrive
        # shift puts its kinks off the grid points)
        k = k0 + int(np.searchsorted(-curve[k0:k1 + 1], -gm_id, side="left"))
        if k == k0 or curve[k] == gm_id:
            return float(vgs[k])
        from scipy.optimize import brentq

        def miss(v):
            return float(self._eval(name, "gm_id", l, np.array([v]), vds, vsb)[0]) - gm_id
        return float(brentq(miss, vgs[k - 1], vgs[k], xtol=1e-9))


# ------------------------------------------------------------------------------------------------- CLI

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m boxbiq.ota.gmid", description=__doc__.split("\n\n")[0])
    parser.add_argument("out_dir", type=Path)
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs (default: cores)")
    parser.add_argument("--grid", type=Path, help="grid JSON instead of the full grid (small sweeps, tests)")
    parser.add_argument("--no-progress", action="store_true")
    args = parser.parse_args(argv)
    command = "python -m boxbiq.ota.gmid " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        grid = FULL_GRID
        if args.grid:
            try:
                grid = Grid.from_json(json.loads(args.grid.read_text()))
            except (OSError, json.JSONDecodeError) as exc:
                raise SweepError(f"grid {args.grid}: {exc}") from None
        if args.jobs is not None and args.jobs < 1:
            raise SweepError(f"--jobs {args.jobs}: at least 1")
        manifest = sweep(args.out_dir, grid, jobs=args.jobs, progress=not args.no_progress, command=command)
    except GmidError as exc:
        print(f"gmid: {exc}", file=sys.stderr)
        return 1
    n = len(manifest["tables"])
    points = math.prod(len(v) for v in manifest["grid"].values())
    print(f"tables = {n}")
    print(f"points_per_table = {points}")
    print(f"jobs = {manifest['jobs']}")
    print(f"wall_s = {manifest['wall_s']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
