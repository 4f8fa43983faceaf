"""Single-device figures of an ota_fd sizing."""

from __future__ import annotations

import argparse
import math
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boxbiq.netlist import SizingError, load_sizing  # noqa: E402
from boxbiq.ota.gmid import (KINDS, SEED, SweepError, _opvar, figures, kit_dir, ngspice_version,  # noqa: E402
                             read_raw, run_ngspice)

DEFAULT_SIZING = ROOT / "tests" / "cases" / "sizing" / "hand_sizing.toml"
LIMITS = ROOT / "signoff" / "lp1m.limits.toml"
MOS_CORNERS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
RES_CORNERS = {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}
CAP_CORNERS = {"typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}
TIMEOUT_S = 120.0
FD_STEP_V = 5e-3          # finite difference of Id over Vgs: +-5 mV
GM_FD_TOL = 0.02          # PSP's gm against the finite difference
ID_TOL = 1e-3             # drain current of the figure run against the target
AC_F_HZ = 1e6
RELTOL = 1e-6
R_TEST_V = 10e-3          # across each rppd (in the circuit rz and rs carry no DC)
PSP_VARS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss")


@dataclass(frozen=True)
class Op:
    """Drain current (A) and terminal nodes of one device. With source on a rail the bulk is there too and the
    gate is solved for; with source None the gate and bulk are on nodes and the source is solved for. A drain
    of "gate" is a diode."""
    id: float
    drain: str
    source: str | None = None
    gate: str | None = None
    bulk: str | None = None
    about: str = ""


# Operating point of ota_fd at its target currents. Node voltages are from VSS. VCM = VDD/2 is placed on the
# inputs, on the sense node cms and on the outputs, where the CMFB holds the output common mode.
OPERATING_POINT = {
    "mb1": Op(10e-6, drain="gate", source="vss", about="IBIAS diode"),
    "mb2": Op(10e-6, drain="pb", source="vss", about="copy of IBIAS into the PMOS bias diode"),
    "mb3": Op(10e-6, drain="gate", source="vdd", about="PMOS bias diode"),
    "mt": Op(50e-6, drain="tail", source="vdd", about="input tail, 5 units"),
    "m12": Op(25e-6, drain="xp", gate="vcm", bulk="vdd", about="input pair, source on tail, bulk at VDD"),
    "m34": Op(25e-6, drain="xp", source="vss", about="first-stage load, drain on xp = Vgs of m56"),
    "m56": Op(125e-6, drain="vcm", source="vss", about="second stage, drain at the output CM"),
    "m78": Op(125e-6, drain="vcm", source="vdd", about="second-stage source, drain at the output CM"),
    "mct": Op(30e-6, drain="ctail", source="vdd", about="CMFB tail, 3 units"),
    "m910": Op(15e-6, drain="cmfb", gate="vcm", bulk="vdd", about="CMFB pair, source on ctail, bulk at VDD"),
    "m1112": Op(15e-6, drain="gate", source="vss", about="CMFB diode"),
}
# Internal nodes as base + sign * |Vgs| of one device (for m12 and m910 that is their own source node)
NODE_RULES = {
    "pb": ("vdd", -1, "mb3"),
    "xp": ("vss", +1, "m56"),
    "cmfb": ("vss", +1, "m1112"),
    "tail": ("vcm", +1, "m12"),
    "ctail": ("vcm", +1, "m910"),
}
NAME = re.compile(r"^[a-z][a-z0-9_]{0,31}$")
EPILOG = """\
Each transistor is simulated alone at the drain current and terminal voltages it has in the circuit, then
held there for .op, two 1 MHz AC runs (Cgg, Cdd) and a +-5 mV sweep of Vgs. PMOS figures are magnitudes
(Vsg, Vsd, Vbs). gm/Id fd is the finite difference of Id over Vgs, and the run fails when it differs from
PSP's gm/Id by more than 2 %. Cgg,i is PSP's intrinsic cgg without the overlaps. A variant sits at the nodes
of the sizing and sets none itself. Any ngspice error, missing vector or failed check exits 1.

example: device_figures.py --signoff-corner ss_hot --variant m12_40=m12:w=40e-6,l=1e-6,ng=4"""


class FigureError(Exception):
    """A bad option, variant or operating point."""


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    w: float
    l: float
    ng: int
    op: Op
    variant: bool = False     # a --variant: sets no node


@dataclass(frozen=True)
class Passive:
    name: str
    kind: str        # "rppd" or "cap_cmim"
    w: float
    l: float


@dataclass(frozen=True)
class Corner:
    mos: str
    temp_c: float
    vdd: float
    res: str
    cap: str

    @property
    def vcm(self) -> float:
        return self.vdd / 2


# ------------------------------------------------------------------------------------------------- devices

def devices(sizing: dict, variants: list[str]) -> tuple[list[Mos], list[Passive]]:
    mos = []
    for name, dev in sizing["mos"].items():
        if name not in OPERATING_POINT:
            raise FigureError(f"device {name}: no operating point in this script's table")
        mos.append(Mos(name, dev["kind"], float(dev["w"]), float(dev["l"]), int(dev["ng"]), OPERATING_POINT[name]))
    passives = [Passive(name, "rppd", float(d["w"]), float(d["l"])) for name, d in sizing["res"].items()]
    passives += [Passive(name, "cap_cmim", float(d["w"]), float(d["l"])) for name, d in sizing["cap"].items()]
    for text in variants:
        added = variant(text, mos, passives)
        (mos if isinstance(added, Mos) else passives).append(added)
    for m in mos:
        rail_kind = {"vss": "nmos", "vdd": "pmos", None: "pmos"}[m.op.source]
        if m.kind != rail_kind:
            raise FigureError(f"device {m.name}: a {m.kind} where the circuit has a {rail_kind}")
    return mos, passives


def variant(text: str, mos: list[Mos], passives: list[Passive]):
    """NAME=ROLE:key=value,...: a copy of ROLE with the keys replaced."""
    m = re.match(r"^([^=]+)=([^:]+)(?::(.*))?$", text)
    if not m:
        raise FigureError(f"--variant {text!r}: NAME=ROLE:key=value,...")
    name, role, rest = m.group(1), m.group(2), m.group(3) or ""
    taken = {d.name for d in mos} | {p.name for p in passives}
    if not NAME.match(name) or name in taken:
        raise FigureError(f"--variant {text!r}: name {name!r} is taken or not [a-z][a-z0-9_]*")
    keys = {}
    for item in filter(None, rest.split(",")):
        key, _, value = item.partition("=")
        try:
            keys[key.strip()] = float(value)
        except ValueError:
            raise FigureError(f"--variant {text!r}: {item!r} is not key=number") from None
    base = {d.name: d for d in mos}.get(role) or {p.name: p for p in passives}.get(role)
    if base is None:
        raise FigureError(f"--variant {text!r}: no device {role!r} in the sizing")
    allowed = {"w", "l", "ng", "id"} if isinstance(base, Mos) else {"w", "l"}
    if set(keys) - allowed:
        raise FigureError(f"--variant {text!r}: keys {sorted(set(keys) - allowed)}; {role} takes {sorted(allowed)}")
    if any(not (math.isfinite(v) and v > 0) for v in keys.values()):
        raise FigureError(f"--variant {text!r}: every value positive")
    if isinstance(base, Mos):
        ng = keys.get("ng", base.ng)
        if ng != int(ng):
            raise FigureError(f"--variant {text!r}: ng is a whole number")
        return Mos(name, base.kind, keys.get("w", base.w), keys.get("l", base.l), int(ng),
                   replace(base.op, id=keys.get("id", base.op.id)), variant=True)
    return Passive(name, base.kind, keys.get("w", base.w), keys.get("l", base.l))


# ------------------------------------------------------------------------------------------------- decks

def _head(title: str, corner: Corner, kit: Path) -> list[str]:
    models = kit / "models"
    return [f"device_figures: {title}; {MOS_CORNERS[corner.mos]}, {corner.temp_c:g} C",
            "* made by scripts/device_figures.py",
            f".lib {models / 'cornerMOShv.lib'} {MOS_CORNERS[corner.mos]}",
            f".lib {models / 'cornerRES.lib'} {RES_CORNERS[corner.res]}",
            f".lib {models / 'cornerCAP.lib'} {CAP_CORNERS[corner.cap]}",
            f".temp {corner.temp_c:g}",
            "* tight reltol: at the default 1e-3 a floating source node near 2.8 V stopped 2 mV short,",
            "* which is 2 % of a PMOS drain current",
            f".option reltol={RELTOL:g} vntol=1e-9"]


def _control() -> list[str]:
    return [".control", "set num_threads=1", f"set rndseed={SEED}", "set filetype=binary"]


def _inst(m: Mos, d: str, g: str, s: str, b: str) -> str:
    return f"X{m.name} {d} {g} {s} {b} {KINDS[m.kind]} w={m.w:.6g} l={m.l:.6g} ng={m.ng}"


def bias_deck(stage: list[Mos], nodes: dict, corner: Corner, kit: Path) -> str:
    """Deck that feeds each device its target current at the source; the source voltage is the answer.

    A rail device keeps its gate at 0 V with source and bulk on a floating node, and its drain follows that node
    at the stated Vds, so one current source sets Vgs. A device with its source on an internal node (the two
    PMOS pairs) has gate, bulk and drain on fixed sources, so Vsg and Vsb settle together as in the circuit."""
    lines = _head("bias, source fed by the target current", corner, kit)
    saves = []
    for m in stage:
        n, op = m.name, m.op
        if op.source is not None:
            # place a rail device on a floating source
            up = m.kind == "nmos"
            lines.append(f"Vg_{n} g_{n} 0 0")
            lines.append(f"I_{n} s_{n} 0 DC {op.id:.9g}" if up else f"I_{n} 0 s_{n} DC {op.id:.9g}")
            if op.drain == "gate":
                lines.append(f"Vd_{n} d_{n} g_{n} 0")
            else:
                vds = abs(nodes[op.drain] - nodes[op.source])
                lines += [f"E_{n} e_{n} 0 s_{n} 0 1", f"Vd_{n} d_{n} e_{n} DC {vds if up else -vds:.9g}"]
            lines.append(_inst(m, f"d_{n}", f"g_{n}", f"s_{n}", f"s_{n}"))
            lines.append(f".nodeset v(s_{n})={-0.8 if up else 0.8}")
        else:
            # place a pair device between fixed gate, bulk and drain
            lines += [f"Vg_{n} g_{n} 0 DC {nodes[op.gate]:.9g}", f"Vb_{n} b_{n} 0 DC {nodes[op.bulk]:.9g}",
                      f"Vd_{n} d_{n} 0 DC {nodes[op.drain]:.9g}", f"I_{n} 0 s_{n} DC {op.id:.9g}",
                      _inst(m, f"d_{n}", f"g_{n}", f"s_{n}", f"b_{n}"),
                      f".nodeset v(s_{n})={nodes[op.gate] + 0.8:.9g}"]
        saves.append(f"v(s_{n})")
    lines += _control() + ["save " + " ".join(saves), "op", "write bias.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def figure_deck(mos: list[Mos], bias: dict, passives: list[Passive], corner: Corner, kit: Path) -> str:
    """Deck that holds each transistor at its bias (source at 0 V) and each passive on its own source."""
    lines = _head("figures at the bias found", corner, kit)
    saves = []
    for m in mos:
        n, b, sign = m.name, bias[m.name], (1 if m.kind == "nmos" else -1)
        lines += [f"Vg_{n} g_{n} 0 DC {sign * b['vgs']:.12g}", f"Vd_{n} d_{n} 0 DC {sign * b['vds']:.12g}",
                  f"Vb_{n} b_{n} 0 DC {-sign * b['vsb']:.12g}", _inst(m, f"d_{n}", f"g_{n}", "0", f"b_{n}")]
        saves += [_opvar_of(m, v) for v in PSP_VARS] + [f"i(vg_{n})", f"i(vd_{n})"]
    for p in passives:
        n = p.name
        if p.kind == "rppd":
            lines += [f"Vr_{n} r_{n} 0 DC {R_TEST_V:g}", f"X{n} r_{n} 0 0 rppd w={p.w:.6g} l={p.l:.6g} b=0"]
            saves.append(f"i(vr_{n})")
        else:
            lines += [f"Vc_{n} c_{n} 0 DC 0", f"X{n} c_{n} 0 cap_cmim w={p.w:.6g} l={p.l:.6g}"]
            saves.append(f"i(vc_{n})")
    caps = [p for p in passives if p.kind == "cap_cmim"]
    lines += _control()
    lines += ["save " + " ".join(saves[k:k + 40]) for k in range(0, len(saves), 40)]
    lines += ["op", "write op.raw"]
    # measure Cgg and the cap_cmim values
    lines += [f"alter vg_{m.name} ac = 1" for m in mos] + [f"alter vc_{p.name} ac = 1" for p in caps]
    lines += [f"ac lin 1 {AC_F_HZ:g} {AC_F_HZ:g}"]
    for m in mos:
        lines += [f"let cgg_{m.name} = -imag(i(vg_{m.name}))/(2*pi*{AC_F_HZ:g})", f"print cgg_{m.name}"]
    for p in caps:
        lines += [f"let c_{p.name} = -imag(i(vc_{p.name}))/(2*pi*{AC_F_HZ:g})", f"print c_{p.name}"]
    # measure Cdd
    lines += [f"alter vg_{m.name} ac = 0" for m in mos] + [f"alter vd_{m.name} ac = 1" for m in mos]
    lines += [f"alter vc_{p.name} ac = 0" for p in caps]
    lines += [f"ac lin 1 {AC_F_HZ:g} {AC_F_HZ:g}"]
    for m in mos:
        lines += [f"let cdd_{m.name} = -imag(i(vd_{m.name}))/(2*pi*{AC_F_HZ:g})", f"print cdd_{m.name}"]
    # sweep Vgs by +-5 mV for the finite-difference gm
    # The stop value lies half a step past the third point because ngspice dropped an end point that sat
    # exactly on it.
    lines += [f"alter vd_{m.name} ac = 0" for m in mos]
    for m in mos:
        sign, vgs = (1 if m.kind == "nmos" else -1), bias[m.name]["vgs"]
        lines += [f"dc vg_{m.name} {sign * (vgs - FD_STEP_V):.12g} {sign * (vgs + 1.5 * FD_STEP_V):.12g} "
                  f"{sign * FD_STEP_V:.12g}", f"write fd_{m.name}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _opvar_of(m: Mos, var: str) -> str:
    return _opvar(m.kind, m.name, var)


# ------------------------------------------------------------------------------------------------- runs

def _vector(names: list, data, path: Path, vec: str):
    vec = vec.lower()
    vec = re.sub(r"^[iv]\((@.*)\)$", r"\1", vec)
    if vec not in names:
        raise SweepError(f"{path}: vector {vec} missing")
    return data[:, names.index(vec)]


def find_bias(mos: list[Mos], corner: Corner, kit: Path, work: Path, timeout_s: float) -> tuple[dict, dict]:
    """Bias of every device ({name: vgs, vds, vsb, vs}) and the node voltages. Runs go in stages, because a
    device can only be biased once the device that sets its drain node has been."""
    nodes = {"vss": 0.0, "vdd": corner.vdd, "vcm": corner.vcm}
    own = {m.name for m in mos if not m.variant}
    bias = {}
    pending = list(mos)
    stage_no = 0
    while pending:
        ready = [m for m in pending if m.op.drain == "gate" or m.op.drain in nodes]
        if not ready:
            raise FigureError("operating point: no device can be biased; drains on "
                              + ", ".join(sorted({m.op.drain for m in pending})))
        stage_no += 1
        folder = work / f"bias{stage_no}"
        progress(f"bias stage {stage_no}: {' '.join(m.name for m in ready)}")
        run_ngspice(folder, bias_deck(ready, nodes, corner, kit), kit, timeout_s=timeout_s)
        names, data = read_raw(folder / "bias.raw")
        for m in ready:
            vs = float(_vector(names, data, folder / "bias.raw", f"v(s_{m.name})")[0])
            op = m.op
            if op.source is not None:
                vgs = -vs if m.kind == "nmos" else vs
                vds = vgs if op.drain == "gate" else abs(nodes[op.drain] - nodes[op.source])
                vsb = 0.0
            else:
                vgs = vs - nodes[op.gate]
                vds = vs - nodes[op.drain]
                vsb = nodes[op.bulk] - vs
            if not (0 < vgs < corner.vdd and 0 < vds <= corner.vdd and vsb >= 0):
                raise SweepError(f"{m.name}: bias |Vgs| {vgs:.4g} V, |Vds| {vds:.4g} V, |Vsb| {vsb:.4g} V is not "
                                 f"a device on in saturation's direction at VDD {corner.vdd:g} V")
            bias[m.name] = {"vgs": vgs, "vds": vds, "vsb": vsb, "vs": vs}
        pending = [m for m in pending if m not in ready]
        for node, (base, sign, dev) in NODE_RULES.items():
            if node not in nodes and dev in bias and dev in own:
                nodes[node] = nodes[base] + sign * bias[dev]["vgs"]
    return bias, nodes


def measure(mos: list[Mos], passives: list[Passive], bias: dict, corner: Corner, kit: Path, work: Path,
            timeout_s: float) -> tuple[dict, dict]:
    folder = work / "figures"
    progress("figures: .op, AC, finite difference")
    log = run_ngspice(folder, figure_deck(mos, bias, passives, corner, kit), kit, timeout_s=timeout_s)
    printed = figures(log)
    names, data = read_raw(folder / "op.raw")
    op_path = folder / "op.raw"

    def op(vec):
        return float(_vector(names, data, op_path, vec)[0])

    def printed_of(key):
        if key not in printed:
            raise SweepError(f"{folder}: ngspice printed no {key}")
        return printed[key]

    out = {}
    for m in mos:
        n, sign = m.name, (1 if m.kind == "nmos" else -1)
        psp = {v: op(_opvar_of(m, v)) for v in PSP_VARS}
        i_d = -sign * op(f"i(vd_{n})")
        if not abs(i_d / m.op.id - 1) <= ID_TOL:
            raise SweepError(f"{n}: drain current {i_d:.6g} A at the bias found, target {m.op.id:.6g} A")
        fd_path = folder / f"fd_{n}.raw"
        fd_names, fd_data = read_raw(fd_path)
        sweep = sign * fd_data[:, 0]
        ids = -sign * _vector(fd_names, fd_data, fd_path, f"i(vd_{n})")
        vgs = bias[n]["vgs"]
        if sweep.size != 3 or abs(sweep[0] - (vgs - FD_STEP_V)) > 1e-9 or abs(sweep[2] - (vgs + FD_STEP_V)) > 1e-9:
            raise SweepError(f"{fd_path}: Vgs points {sweep!r}, expected {vgs:.6g} V +- {FD_STEP_V:g} V")
        gm_fd = (ids[2] - ids[0]) / (sweep[2] - sweep[0])
        gm = psp["gm"]
        if not (gm > 0 and abs(gm_fd / gm - 1) <= GM_FD_TOL):
            raise SweepError(f"{n}: PSP's gm {gm:.5g} S against {gm_fd:.5g} S from the finite difference of Id")
        cgg = printed_of(f"cgg_{n}")
        cop = psp["cgg"] + psp["cgsol"] + psp["cgdol"]
        if not (cgg > 0 and -1e-3 * cgg <= cgg - cop <= 0.2 * cgg):
            raise SweepError(f"{n}: AC gate capacitance {cgg:.4g} F against PSP's {cop:.4g} F")
        cdd = printed_of(f"cdd_{n}")
        gds = psp["gds"]
        if not (cdd > 0 and gds > 0):
            raise SweepError(f"{n}: Cdd {cdd:.4g} F, gds {gds:.4g} S: not a device in saturation")
        out[n] = {"id": i_d, "vgs": vgs, "vds": bias[n]["vds"], "vsb": bias[n]["vsb"], "gm": gm,
                  "gm_id": gm / i_d, "gm_id_fd": gm_fd / ids[1], "gds": gds, "ro": 1 / gds, "cgg": cgg,
                  "cgg_i": psp["cgg"], "cdd": cdd, "vth": abs(psp["vth"]), "vdsat": abs(psp["vdss"])}
        for key, value in out[n].items():
            if not math.isfinite(value):
                raise SweepError(f"{n}: {key} = {value}")
    passive_out = {}
    for p in passives:
        if p.kind == "rppd":
            current = -op(f"i(vr_{p.name})")
            if not current > 0:
                raise SweepError(f"{p.name}: current {current:.4g} A at {R_TEST_V:g} V")
            passive_out[p.name] = ("R", R_TEST_V / current)
        else:
            c = printed_of(f"c_{p.name}")
            if not c > 0:
                raise SweepError(f"{p.name}: capacitance {c:.4g} F")
            passive_out[p.name] = ("C", c)
    return out, passive_out


# ------------------------------------------------------------------------------------------------- output

def table(mos: list[Mos], fig: dict, passives: list[Passive], pfig: dict, nodes: dict) -> str:
    head = ("device", "kind", "w/l/ng (um)", "Id (uA)", "Vgs (V)", "Vds (V)", "Vsb (V)", "gm (mS)", "gm/Id",
            "gm/Id fd", "gds (uS)", "ro (kOhm)", "Cgg (fF)", "Cgg,i (fF)", "Cdd (fF)", "Vth (V)", "Vdsat (V)")
    rows = [head]
    for m in mos:
        f = fig[m.name]
        rows.append((m.name, m.kind, f"{m.w * 1e6:g}/{m.l * 1e6:g}/{m.ng}", f"{f['id'] * 1e6:.2f}",
                     f"{f['vgs']:.3f}", f"{f['vds']:.3f}", f"{f['vsb']:.3f}", f"{f['gm'] * 1e3:.4f}",
                     f"{f['gm_id']:.2f}", f"{f['gm_id_fd']:.2f}", f"{f['gds'] * 1e6:.3f}", f"{f['ro'] * 1e-3:.1f}",
                     f"{f['cgg'] * 1e15:.1f}", f"{f['cgg_i'] * 1e15:.1f}", f"{f['cdd'] * 1e15:.1f}", f"{f['vth']:.3f}", f"{f['vdsat']:.3f}"))
    widths = [max(len(r[k]) for r in rows) for k in range(len(head))]
    lines = ["  ".join(c.rjust(w) if k > 2 else c.ljust(w) for k, (c, w) in enumerate(zip(r, widths))).rstrip()
             for r in rows]
    lines.insert(1, "-" * len(lines[0]))
    lines.append("")
    lines.append("nodes (V): " + ", ".join(f"{k} {v:.3f}" for k, v in nodes.items()))
    lines.append("")
    for p in passives:
        what, value = pfig[p.name]
        shown = f"{value * 1e-3:.4g} kOhm" if what == "R" else (
            f"{value * 1e12:.4g} pF" if value >= 1e-13 else f"{value * 1e15:.4g} fF")
        lines.append(f"{p.name:8s} {p.kind:9s} w {p.w * 1e6:g} x l {p.l * 1e6:g} um  {what} = {shown}")
    return "\n".join(lines)


def progress(text: str) -> None:
    print(f"device_figures: {text}", file=sys.stderr, flush=True)


def signoff_corner(name: str, limits: Path) -> Corner:
    try:
        data = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise FigureError(f"{limits}: {exc}") from None
    for c in data.get("corner", []):
        if c.get("name") == name:
            try:
                corner = Corner(c["process"], float(c["temp"]), float(c["vdd"]), c.get("res", "typ"),
                                c.get("cap", "typ"))
            except (KeyError, TypeError, ValueError) as exc:
                raise FigureError(f"{limits}: corner {name}: {exc!r}") from None
            if corner.mos not in MOS_CORNERS or corner.res not in RES_CORNERS or corner.cap not in CAP_CORNERS:
                raise FigureError(f"{limits}: corner {name}: {corner} names a corner this script does not know")
            return corner
    raise FigureError(f"{limits}: no corner {name!r}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="device_figures.py", description=__doc__, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("sizing", nargs="?", type=Path, default=DEFAULT_SIZING)
    parser.add_argument("--cell", help="the OTA of a design JSON: its cell (lp1m_ota1, lp1m_ota2) or position")
    parser.add_argument("--corner", choices=sorted(MOS_CORNERS), default="tt", help="MOS corner (default tt)")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature, C (default 27)")
    parser.add_argument("--vdd", type=float, default=3.3, help="supply, V (default 3.3); VCM = VDD/2")
    parser.add_argument("--res", choices=sorted(RES_CORNERS), default="typ", help="rppd corner (default typ)")
    parser.add_argument("--cap", choices=sorted(CAP_CORNERS), default="typ", help="cap_cmim corner (default typ)")
    parser.add_argument("--signoff-corner", metavar="NAME",
                        help=f"corner, temperature, VDD, res and cap of a corner of {LIMITS.relative_to(ROOT)} "
                             "instead of the five options above")
    parser.add_argument("--variant", action="append", default=[], metavar="NAME=ROLE:key=value,...",
                        help="add a device like ROLE with w, l, ng or id changed (a passive: w, l)")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help=f"seconds a run (default {TIMEOUT_S:g})")
    parser.add_argument("--keep", type=Path, metavar="DIR", help="keep the decks, logs and raw files in DIR")
    args = parser.parse_args(argv)
    try:
        if args.signoff_corner:
            corner = signoff_corner(args.signoff_corner, LIMITS)
        else:
            corner = Corner(args.corner, args.temp, args.vdd, args.res, args.cap)
        if not (0 < corner.vdd <= 3.6 and -55 <= corner.temp_c <= 175 and args.timeout > 0):
            raise FigureError(f"VDD {corner.vdd:g} V, {corner.temp_c:g} C or timeout {args.timeout:g} s out of range")
        sizing = load_sizing(args.sizing, args.cell)
        mos, passives = devices(sizing, args.variant)
        kit = kit_dir()
        version = ngspice_version()
        progress(f"{len(mos)} transistors, {len(passives)} passives at {MOS_CORNERS[corner.mos]}, "
                 f"{corner.temp_c:g} C, VDD {corner.vdd:g} V")
        with tempfile.TemporaryDirectory(prefix="device_figures.") as tmp:
            work = args.keep or Path(tmp)
            bias, nodes = find_bias(mos, corner, kit, work, args.timeout)
            fig, pfig = measure(mos, passives, bias, corner, kit, work, args.timeout)
    except (SizingError, SweepError, FigureError) as exc:
        print(f"device_figures: {exc}", file=sys.stderr)
        return 1
    shown = args.sizing.resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else args.sizing
    print(f"# {shown}: {MOS_CORNERS[corner.mos]}, {RES_CORNERS[corner.res]}, {CAP_CORNERS[corner.cap]}, "
          f"{corner.temp_c:g} C, VDD {corner.vdd:g} V, VCM {corner.vcm:g} V; {version}")
    print("# one device alone at the circuit's current and terminal voltages; magnitudes (PMOS: Vsg, Vsd, Vbs); "
          f"gm/Id fd from Id at Vgs +- {FD_STEP_V * 1e3:g} mV; Cgg, Cdd at {AC_F_HZ / 1e6:g} MHz")
    print(table(mos, fig, passives, pfig, nodes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
