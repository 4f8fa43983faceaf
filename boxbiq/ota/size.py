"""ota_fd sized from gm/ID tables."""

from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

K_B = 1.380649e-23

# Layout rules the generator relies on (SI)
L_MIN, L_MAX = 0.45e-6, 4e-6
W_FINGER_MIN, W_FINGER_MAX = 1e-6, 10e-6
NG_MAX = 64
FINGER_GRID = 10e-9
RPPD_W = (1e-6, 2e-6)
RPPD_L_MIN, RPPD_L_MAX = 1e-6, 120e-6
CMIM_SIDE_MIN, CMIM_SIDE_MAX = 5e-6, 30e-6
CMIM_GRID = 50e-9

# Design choices of the hand sizing (doc section 2)
GM_ID_INPUT = 15.0        # input pair, near weak inversion
INPUT_AREA_MIN = 36e-12   # W L of each input device, for 1/f noise
L_INPUT = 0.5e-6
GM_ID_MIRROR_N = 8.0      # IBIAS diode and its copy
L_MIRROR_N = 2e-6
GM_ID_SOURCE_P = 10.0     # PMOS bias diode, unit of the PMOS sources
L_SOURCE_P = 1e-6
GM_ID_LOAD_N = 8.0        # first-stage loads
L_LOAD_N = 2e-6           # long for 1/f noise
GM_ID_SECOND = 10.0
L_SECOND = 0.5e-6
L_CMFB_P = 1e-6
CMFB_TAILS_A = (30e-6, 20e-6, 40e-6)          # tried in this order
# error pair, tried in this order: wider for headroom, then narrower for the CM margin
GM_ID_CMFB = tuple(8.0 + 0.5 * k for k in range(17)) + (7.5, 7.0, 6.5, 6.0)
RZ_GM6 = 0.65             # rz gm6 of the first build, before rz is placed on the second pole
RZ_GM6_MAX = 6.0
CS_OVER_CGG9 = 3.0        # cs / (Cgg9/2) of the sense lead-lag, so cs/(cs + Cgg9/2) >= 0.75
RS_W, RS_L = 1e-6, 120e-6  # CM sense: the most rppd one segment allows, light DM load
C_DRAIN_W = 0.8e-9        # F/m of drain junction and overlap: the tables carry no Cdd (the note's ~0.1 pF)
PM_AIM_DEG = 62.5
PM_RANGE_DEG = (60.0, 65.0)
# CM margin the prediction must reach, for 60 deg on the extracted block. The CM loop of OTA2 in the extracted
# lp1m read 6.8 to 9.0 deg below this prediction at tt, ss_hot and sf_hot over two sizings (review B8), so 9 deg
# are added.
PM_CM_MIN_DEG = 69.0
HEADROOM_V = 0.1
OUT_SWING_V = 0.25        # 1 Vppd at the output, each side
NOISE_F_HZ = 10e3
FLICKER_REF_HZ = 1.0      # sid_flicker_w taken at 1 Hz (PSD x f constant) unless the tables say flicker_ref_hz
I2_RANGE_A = (10e-6, 2e-3)
# the thd row's test tone, and what the output stage may lose to it
THD_F_HZ = 100e3
OUT_PEAK_V = 0.25         # 1 Vppd differential, each side
M_MAX = 0.8               # the output stage's current swing over its bias at that tone (class A)

# kit models: cornerRES.lib, resistors_mod.lib (rppd), cornerCAP.lib, capacitors_mod.lib (cap_cmim)
RPPD_RSH = {"tt": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_TC1, RPPD_TC2, RPPD_TC1_HEAD = 170e-6, 0.4e-6, -950e-6
RPPD_HEAD = 35e-6         # Ohm m at each end (rzspec / w)
RPPD_DW = 6e-9
CMIM_AREA = {"tt": 1.5e-3, "bcs": 0.9 * 1.5e-3, "wcs": 1.1 * 1.5e-3}  # F/m2
CMIM_PERIM = 40e-12       # F/m


class SizingError(ValueError):
    """No sizing within the rules: the message names the figure or the device."""


class TableError(SizingError):
    """The tables refused a query (outside the table): not a design choice to try round."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd: float
    res: str
    cap: str


# The sign-off corners of lp1m that carry these process corners (temperature and supply that hurt them most).
# sf and fs take each kind from its own table: sf is slow NMOS (ss) with fast PMOS (ff); the limits file names
# sf_hot the corner of the common-mode loop and headroom, so the sizing checks its rules there too.
CORNERS = {
    "tt": Corner("tt", "tt", 27.0, 3.3, "tt", "tt"),
    "ss": Corner("ss", "ss", 125.0, 3.0, "bcs", "bcs"),
    "ff": Corner("ff", "ff", -40.0, 3.6, "wcs", "wcs"),
    "sf": Corner("sf", "sf", 125.0, 3.0, "wcs", "bcs"),
    "fs": Corner("fs", "fs", -40.0, 3.6, "bcs", "wcs"),
}
MIXED = {"sf": {"nmos": "ss", "pmos": "ff"}, "fs": {"nmos": "ff", "pmos": "ss"}}


def table_process(corner: "Corner", kind: str) -> str:
    """The tables' process corner for a device kind at this corner."""
    return MIXED.get(corner.process, {}).get(kind, corner.process)


@dataclass
class Budget:
    gb_hz: float = 60e6            # GB = gm1 / (2 pi Cc) at tt
    cc_f: float = 1.0e-12          # Miller capacitor at tt
    block_idd_a: float = 1.5e-3    # whole block, all from VDD
    idd_margin: float = 0.30       # at the corner that draws most
    n_ota: int = 2
    ibias_a: float = 10e-6         # into IBIAS, shared
    vcm_divider_a: float = 10e-6
    cmfb_tail_max_a: float = 40e-6
    i2_min_a: float = 0.0          # second-stage current the output's load needs (class A), at tt


LOADS = {
    "c_load_f": "capacitance on each output to ground (F), 0 where there is no load but wiring",
    "r_diff_ohm": "resistance between the outputs (Ohm)",
    "c_fb_f": "feedback capacitor from each output to the opposite input (F), C1",
    "r_fb_ohm": "feedback resistor in parallel with it (Ohm), Rq; null for a lossless integrator",
    "r_in_ohm": "resistance from each input to the sources that drive it, all in parallel (Ohm), Rin",
}
LOADS_OPTIONAL = {"c_wire_f": 0.0}

# figure: (worse is "min" or "max")
WORST_OF = {"gb_hz": "min", "ugf_ol_hz": "min", "ugf_dm_hz": "min", "pm_deg": "min", "pm_cm_deg": "min", "idd_a": "max",
            "vn_in_10k_v_rthz": "max", "vn_in_white_v_rthz": "max", "headroom_v": "min"}


@dataclass
class CornerFigures:
    gb_hz: float               # gm1 / (2 pi Cc)
    ugf_ol_hz: float           # open loop with the output loads only (ota_char's gbw_mhz)
    ugf_dm_hz: float           # DM loop in the filter's loading
    pm_deg: float
    ugf_cm_hz: float
    pm_cm_deg: float
    idd_a: float               # one OTA, the IBIAS branch included
    vn_in_10k_v_rthz: float    # differential, input-referred
    vn_in_white_v_rthz: float
    headroom_v: float          # the least Vds - Vdsat (minus swing at the output) of any device
    headroom_device: str
    p2_hz: float               # the note's closed forms
    zero_hz: float             # > 0: right half plane
    pm_hand_deg: float
    lg_100k_db: float = 0.0    # DM loop gain at THD_F_HZ
    i_load_pk_a: float = 0.0   # peak current each side's loads draw at THD_F_HZ and OUT_PEAK_V
    i2_a: float = 0.0          # second-stage current at this corner
    hd3_in_v: float = 0.0      # the output stage's third harmonic referred to the input, each side (hd3_in)
    devices: dict = field(repr=False, default_factory=dict)


@dataclass
class Sizing:
    cell: str
    bias: dict
    mos: dict
    res: dict
    cap: dict
    corners: dict
    worst: dict
    design: dict
    checked: dict = field(default_factory=dict, repr=False)   # every corner's figures, the asked ones and the rest

    def to_toml(self, source: str = "boxbiq.ota.size") -> str:
        """A sizing file (TOML), in the structure that boxbiq.netlist reads (tests/cases/sizing/hand_sizing.toml)."""
        lines = [f"# ota_fd sizing from gm/ID tables, written by {source}.", "# Units SI.", "",
                 f'cell = "{self.cell}"', "", "[bias]", f"ibias = {self.bias['ibias']:.6g}", "", "[mos]"]
        for name, dev in self.mos.items():
            lines.append(f'{name} = {{ kind = "{dev["kind"]}", w = {dev["w"]:.6g}, l = {dev["l"]:.6g}, ng = {dev["ng"]} }}')
        for table in ("res", "cap"):
            lines += ["", f"[{table}]"]
            for name, dev in getattr(self, table).items():
                lines.append(f"{name} = {{ w = {dev['w']:.6g}, l = {dev['l']:.6g} }}")
        return "\n".join(lines) + "\n"


def worst_corner(values: dict, sense: str) -> str:
    """The corner whose value is worst: the least for "min", the greatest for "max"."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense {sense!r} is neither min nor max")
    if not values:
        raise ValueError("no corners")
    pick = min if sense == "min" else max
    return pick(values, key=lambda name: values[name])


# ---- passives ----

def rppd_ohm(w: float, l: float, corner: Corner) -> float:
    dt = corner.temp_c - 27.0
    body = RPPD_RSH[corner.res] * l / (w + RPPD_DW) * (1 + RPPD_TC1 * dt + RPPD_TC2 * dt * dt)
    return body + 2 * RPPD_HEAD / w * (1 + RPPD_TC1_HEAD * dt)


def cmim_f(w: float, l: float, corner: Corner) -> float:
    return CMIM_AREA[corner.cap] * w * l + CMIM_PERIM * 2 * (w + l)


def _cmim_side(c_f: float, what: str) -> float:
    a, b = CMIM_AREA["tt"], 4 * CMIM_PERIM
    side = (-b + math.sqrt(b * b + 4 * a * c_f)) / (2 * a)
    side = max(CMIM_SIDE_MIN, round(side / CMIM_GRID) * CMIM_GRID)
    if side > CMIM_SIDE_MAX:
        raise SizingError(f"{what}: {c_f * 1e12:.3g} pF needs a cap_cmim side of {side * 1e6:.1f} um, "
                          f"more than {CMIM_SIDE_MAX * 1e6:g} um")
    return round(side, 12)


def _rppd_length(r_ohm: float, w: float, what: str) -> float:
    tt = CORNERS["tt"]
    l = (r_ohm - 2 * RPPD_HEAD / w) * (w + RPPD_DW) / RPPD_RSH[tt.res]
    l = round(l / CMIM_GRID) * CMIM_GRID
    if not RPPD_L_MIN <= l <= RPPD_L_MAX:
        raise SizingError(f"{what}: {r_ohm:.4g} Ohm needs rppd l = {l * 1e6:.2f} um at w = {w * 1e6:g} um, "
                          f"outside {RPPD_L_MIN * 1e6:g} .. {RPPD_L_MAX * 1e6:g} um")
    return round(l, 12)


# ---- tables ----

class _Table:
    """The tables' lookup() with a memory, and every refusal turned into a SizingError that says where."""

    def __init__(self, tables):
        self.tables = tables
        self.memo = {}

    def q(self, what: str, kind: str, corner: Corner, quantity: str, l: float, vds: float, vsb: float = 0.0,
          vgs: float | None = None, gm_id: float | None = None) -> float:
        key = (kind, corner.name, quantity, l, round(vds, 9), round(vsb, 9),
               None if vgs is None else round(vgs, 12), gm_id)
        if key in self.memo:
            return self.memo[key]
        try:
            value = float(self.tables.lookup(kind, table_process(corner, kind), corner.temp_c, quantity, l, vds, vsb=vsb,
                                             vgs=vgs, gm_id=gm_id))
        except LookupError as error:
            at = f"vgs {vgs:.3f} V" if vgs is not None else f"gm/ID {gm_id:g} /V"
            raise TableError(f"{what}: the tables refuse {quantity} of {kind} at {corner.name} "
                              f"({corner.process}, {corner.temp_c:g} C), l {l * 1e6:g} um, vds {vds:.3f} V, "
                              f"vsb {vsb:.3f} V, {at}: {error}") from error
        if not math.isfinite(value):
            raise SizingError(f"{what}: the tables give {value} for {quantity} at {corner.name}")
        self.memo[key] = value
        return value

    def vgs_at(self, what, kind, corner, l, vds, vsb, id_w, guess=1.0) -> float:
        """The Vgs that gives the current density id_w (A/m): walk from a guess until the sign changes (steps
        shortened near the table's edge, so that a root inside the table is found), then Brent."""
        def f(v):
            return math.log(self.q(what, kind, corner, "id_w", l, vds, vsb, vgs=v) / id_w)
        v0, f0 = guess, f(guess)
        if f0 == 0:
            return v0
        sense = 1.0 if f0 < 0 else -1.0   # ID/W grows with Vgs
        step = 0.05
        for _ in range(200):
            v1 = v0 + sense * step
            try:
                f1 = f(v1) if v1 > 0 else None
            except TableError:
                f1 = None
            if f1 is None:
                step /= 2
                if step < 1e-4:
                    f(v0 + sense * 2e-4)   # raises the table's own refusal
                    break
                continue
            if (f1 >= 0) != (f0 >= 0):
                lo, hi = sorted((v0, v1))
                return brentq(f, lo, hi, xtol=1e-7)
            v0, f0, step = v1, f1, step * 1.5
        raise SizingError(f"{what}: no Vgs gives {id_w:.3g} A/m at {corner.name} "
                          f"(l {l * 1e6:g} um, vds {vds:.3f} V, vsb {vsb:.3f} V)")


def _pick_l(tables, want: float, what: str) -> float:
    allowed = [l for l in tables.l_values if L_MIN - 1e-12 <= l <= L_MAX + 1e-12]
    if not allowed:
        raise SizingError(f"{what}: the tables hold no L from {L_MIN * 1e6:g} to {L_MAX * 1e6:g} um")
    return min(allowed, key=lambda l: (abs(math.log(l / want)), l))


# Matched pairs: each side gets an even number of finger pairs, so that the two share a centroid in one row.
PAIRED = ("m12", "m34", "m56", "m78", "m910", "m1112")


def _mos(name: str, kind: str, w: float, l: float) -> dict:
    """Even fingers of 1 to 10 um (a multiple of 4 for a matched pair); a device narrower than its fewest
    fingers of 1 um is widened to them."""
    step = 4 if name in PAIRED else 2
    w = max(w, step * W_FINGER_MIN)
    ng = step
    while w / ng > W_FINGER_MAX:
        ng += step
    if ng > NG_MAX:
        raise SizingError(f"{name}: w = {w * 1e6:.1f} um needs more than {NG_MAX} fingers")
    finger = max(W_FINGER_MIN, round(w / ng / FINGER_GRID) * FINGER_GRID)
    return {"kind": kind, "w": round(finger * ng, 12), "l": l, "ng": ng}


# ---- operating point and small signal at one corner ----

@dataclass
class _Dev:
    id_a: float
    vgs: float
    vds: float
    vsb: float
    gm: float
    gds: float
    cgg: float
    gm_id: float
    sid_white: float
    sid_flicker_1hz: float
    margin_v: float


def _device(tab: _Table, name, dev, corner, id_a, vds, vsb, guess=1.0, swing=0.0) -> _Dev:
    if vds < 0.05:
        raise SizingError(f"headroom_v: {name} has {vds:.3f} V across it at {corner.name} "
                          f"({corner.vdd:g} V): out of saturation")
    kind, w, l = dev["kind"], dev["w"], dev["l"]
    vgs = tab.vgs_at(name, kind, corner, l, vds, vsb, id_a / w, guess)

    def q(quantity):
        return tab.q(name, kind, corner, quantity, l, vds, vsb, vgs=vgs)

    gm_id = q("gm_id")
    return _Dev(id_a, vgs, vds, vsb, gm_id * id_a, q("gds_w") * w, q("cgg_w") * w, gm_id,
                q("sid_white_w") * w, q("sid_flicker_w") * w, vds - swing - 2.0 / gm_id)


def _operating_point(tab: _Table, sizes: dict, corner: Corner, ibias: float) -> dict:
    mos = sizes["mos"]
    vdd = corner.vdd
    vcm = vdd / 2
    ops = {}
    # IBIAS diode, then its copy into the PMOS diode (the copy's Vds is VDD - Vsg3)
    v = 0.9
    for _ in range(4):
        b1 = _device(tab, "mb1", mos["mb1"], corner, ibias, v, 0.0, v)
        v = b1.vgs
    ops["mb1"] = b1
    i_b2, vsg3 = ibias, 0.9
    for _ in range(3):
        for _ in range(3):
            b3 = _device(tab, "mb3", mos["mb3"], corner, i_b2, vsg3, 0.0, vsg3)
            vsg3 = b3.vgs
        i_b2 = mos["mb2"]["w"] * tab.q("mb2", "nmos", corner, "id_w", mos["mb2"]["l"], vdd - vsg3, 0.0, vgs=b1.vgs)
    ops["mb3"] = b3

    def source(name, vsd):
        dev = mos[name]
        return dev["w"] * tab.q(name, dev["kind"], corner, "id_w", dev["l"], vsd, 0.0, vgs=vsg3)

    # second stage: m78 sets I2, m56 then sets the first-stage node x at Vgs5
    i2 = source("m78", vdd - vcm)
    m56 = _device(tab, "m56", mos["m56"], corner, i2, vcm, 0.0, 0.9, OUT_SWING_V)
    vx = m56.vgs
    # first stage: the tail's Vsd depends on Vsg1 and back
    vsg1, i_t = 0.9, source("mt", 0.6)
    for _ in range(4):
        vtail = vcm + vsg1
        i_t = source("mt", vdd - vtail)
        m12 = _device(tab, "m12", mos["m12"], corner, i_t / 2, vtail - vx, vdd - vtail, vsg1)
        vsg1 = m12.vgs
    vtail = vcm + vsg1
    ops["mt"] = _device(tab, "mt", mos["mt"], corner, i_t, vdd - vtail, 0.0, vsg3)
    ops["m12"] = m12
    ops["m34"] = _device(tab, "m34", mos["m34"], corner, i_t / 2, vx, 0.0, 0.9)
    ops["m56"] = m56
    ops["m78"] = _device(tab, "m78", mos["m78"], corner, i2, vdd - vcm, 0.0, vsg3, OUT_SWING_V)
    # CMFB: the tail, the error pair on VCM, the diodes
    m1112 = None
    vgs11, vsg9, i_ct = 0.8, 1.0, source("mct", 0.5)
    for _ in range(4):
        vctail = vcm + vsg9
        i_ct = source("mct", vdd - vctail)
        m1112 = _device(tab, "m1112", mos["m1112"], corner, i_ct / 2, vgs11, 0.0, vgs11)
        vgs11 = m1112.vgs
        m910 = _device(tab, "m910", mos["m910"], corner, i_ct / 2, vctail - vgs11, vdd - vctail, vsg9)
        vsg9 = m910.vgs
    vctail = vcm + vsg9
    ops["mct"] = _device(tab, "mct", mos["mct"], corner, i_ct, vdd - vctail, 0.0, vsg3)
    ops["m910"] = m910
    ops["m1112"] = m1112
    ops["mb2"] = _device(tab, "mb2", mos["mb2"], corner, i_b2, vdd - vsg3, 0.0, b1.vgs)
    ops["_idd"] = ibias + i_b2 + i_t + 2 * i2 + i_ct
    return ops


def _freqs():
    return np.logspace(0, 11, 2201)


def _transimpedance(s, gx, cx, gz, cc, gm6, y_out):
    """v(out) per unit current into node x: nodes x, z (rz to x, Cc to out), out."""
    n = len(s)
    y = np.zeros((n, 3, 3), complex)
    y[:, 0, 0] = gx + s * cx + gz
    y[:, 0, 1] = -gz
    y[:, 1, 0] = -gz
    y[:, 1, 1] = gz + s * cc
    y[:, 1, 2] = -s * cc
    y[:, 2, 0] = gm6
    y[:, 2, 1] = -s * cc
    y[:, 2, 2] = y_out + s * cc
    rhs = np.zeros((n, 3, 1), complex)
    rhs[:, 0, 0] = 1.0
    return np.linalg.solve(y, rhs)[:, 2, 0]


def crossing(f: np.ndarray, loop: np.ndarray) -> tuple[float, float] | None:
    """(unity-gain frequency, phase margin in deg) where |T| falls through 1 for the last time; None if it never
    does, or if T is not a negative-feedback loop where it is largest (a capacitive feedback starts below 1 and
    rises, so the lowest frequency is no reference)."""
    mag = np.abs(loop)
    peak = int(np.argmax(mag))
    if mag[peak] <= 1.0 or loop[peak].real <= 0:
        return None
    falls = np.nonzero((mag[:-1] >= 1.0) & (mag[1:] < 1.0))[0]
    if len(falls) == 0:
        return None
    k = int(falls[-1]) + 1
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * round(phase[peak] / 360.0)
    t = math.log(mag[k - 1]) / (math.log(mag[k - 1]) - math.log(mag[k]))
    fu = math.exp(math.log(f[k - 1]) + t * (math.log(f[k]) - math.log(f[k - 1])))
    return float(fu), float(180.0 + phase[k - 1] + t * (phase[k] - phase[k - 1]))


def _figures(tab, sizes, corner, loads, ibias, cc_scale=1.0) -> CornerFigures:
    ops = _operating_point(tab, sizes, corner, ibias)
    mos, res, cap = sizes["mos"], sizes["res"], sizes["cap"]
    m12, m34, m56, m78, m910, m1112 = (ops[k] for k in ("m12", "m34", "m56", "m78", "m910", "m1112"))
    cc = cc_scale * cmim_f(cap["cc"]["w"], cap["cc"]["l"], corner)
    cs = cmim_f(cap["cs"]["w"], cap["cs"]["l"], corner)
    rz = rppd_ohm(res["rz"]["w"], res["rz"]["l"], corner)
    rs = rppd_ohm(res["rs"]["w"], res["rs"]["l"], corner)
    f = _freqs()
    s = 2j * math.pi * f
    gx = m12.gds + m34.gds
    cx = m56.cgg + C_DRAIN_W * (mos["m12"]["w"] + mos["m34"]["w"])
    c_out = loads["c_load_f"] + loads["c_wire_f"] + C_DRAIN_W * (mos["m56"]["w"] + mos["m78"]["w"])
    g_out = m56.gds + m78.gds
    g_fb = 0.0 if loads["r_fb_ohm"] is None else 1 / loads["r_fb_ohm"]
    y_fb = g_fb + s * loads["c_fb_f"]
    y_in = 1 / loads["r_in_ohm"] + s * m12.cgg
    y_fb_load = y_fb * y_in / (y_fb + y_in)
    beta = y_fb / (y_fb + y_in)
    # DM: R_diff is R/2 to the midpoint, the sense node cms is a virtual ground
    y_dm = g_out + 2 / loads["r_diff_ohm"] + 1 / rs + s * (c_out + cs)
    z_ol = _transimpedance(s, gx, cx, 1 / rz, cc, m56.gm, y_dm)
    z_dm = _transimpedance(s, gx, cx, 1 / rz, cc, m56.gm, y_dm + y_fb_load)
    ol = crossing(f, -m12.gm * z_ol)
    dm = crossing(f, -m12.gm * z_dm * beta)
    # CM: the output sees the sense branch rs || cs in series with half of m9's gate
    y_rs = 1 / rs + s * cs
    c_g9 = m910.cgg / 2
    h_sense = y_rs / (y_rs + s * c_g9)
    y_cm = g_out + s * c_out + y_fb_load + y_rs * s * c_g9 / (y_rs + s * c_g9)
    z_cm = _transimpedance(s, gx, cx, 1 / rz, cc, m56.gm, y_cm)
    c_cmfb = 2 * m34.cgg + m1112.cgg + C_DRAIN_W * (mos["m910"]["w"] + mos["m1112"]["w"])
    y_cmfb = m1112.gm + m1112.gds + m910.gds + s * c_cmfb
    cm = crossing(f, -z_cm * m34.gm * m910.gm / (2 * y_cmfb) * h_sense)
    # the thd row's tone: the loop gain and what the output stage must drive
    s1 = np.array([2j * math.pi * THD_F_HZ])
    y_fb1 = g_fb + s1 * loads["c_fb_f"]
    y_in1 = 1 / loads["r_in_ohm"] + s1 * m12.cgg
    y_load1 = y_fb1 * y_in1 / (y_fb1 + y_in1)
    y_dm1 = g_out + 2 / loads["r_diff_ohm"] + 1 / rs + s1 * (c_out + cs)
    lg_100k = abs(m12.gm * _transimpedance(s1, gx, cx, 1 / rz, cc, m56.gm, y_dm1 + y_load1)[0] * (y_fb1 / (y_fb1 + y_in1))[0])
    i_load = OUT_PEAK_V * abs((2 / loads["r_diff_ohm"] + 1 / rs + s1 * c_out + y_load1)[0])
    for name, got in (("ugf_ol_hz", ol), ("pm_deg", dm), ("pm_cm_deg", cm)):
        if got is None:
            raise SizingError(f"{name}: the loop gain never falls through 1 at {corner.name}")
    # noise, differential at the input: both sides' pair and load
    white = 2 * (m12.sid_white + m34.sid_white) / m12.gm ** 2
    f_ref = getattr(tab.tables, "flicker_ref_hz", FLICKER_REF_HZ)
    flicker = 2 * (m12.sid_flicker_1hz + m34.sid_flicker_1hz) * f_ref / NOISE_F_HZ / m12.gm ** 2
    # the note's closed forms
    gl = g_out + 2 / loads["r_diff_ohm"] + 1 / rs
    p2 = (m56.gm + gl) / (2 * math.pi * (c_out + cs + cx))
    zero = 1 / (2 * math.pi * cc * (1 / m56.gm - rz))
    fu = dm[0]
    pm_hand = float(90 - math.degrees(math.atan(fu / p2)) - math.degrees(math.atan(fu / zero)))
    devices = {k: v for k, v in ops.items() if not k.startswith("_")}
    least = min(devices, key=lambda k: devices[k].margin_v)
    return CornerFigures(gb_hz=m12.gm / (2 * math.pi * cc), ugf_ol_hz=ol[0], ugf_dm_hz=dm[0], pm_deg=dm[1],
                         ugf_cm_hz=cm[0], pm_cm_deg=cm[1], idd_a=ops["_idd"],
                         vn_in_10k_v_rthz=math.sqrt(white + flicker), vn_in_white_v_rthz=math.sqrt(white),
                         headroom_v=devices[least].margin_v, headroom_device=least, p2_hz=p2, zero_hz=zero,
                         pm_hand_deg=pm_hand, lg_100k_db=20 * math.log10(lg_100k), i_load_pk_a=i_load,
                         i2_a=m56.id_a, hd3_in_v=hd3_in(i_load, m56.id_a, m56.gm_id, m12.gm / (2 * math.pi * cc)),
                         devices={k: asdict(v) for k, v in devices.items()})


def hd3_in(i_load_pk: float, i2: float, gm_id6: float, gb_hz: float) -> float:
    """Third harmonic (V, each side) at the OTA's input that the loop needs so that the class-A output stage
    delivers a sine of i_load_pk on i2.

    The stage's gate must swing ln(1 + m sin)/(gm/ID) for m = i_load_pk/i2 (the exponential law, the worse
    of weak and strong inversion), whose third harmonic is m^3/12/(gm/ID). The Miller first stage gives
    GB/f of gain at the harmonic f = 3 THD_F_HZ. The even orders cancel between the two sides."""
    if not (i_load_pk > 0 and i2 > 0 and gm_id6 > 0 and gb_hz > 0):
        raise SizingError(f"thd: load current {i_load_pk:g} A, stage current {i2:g} A, gm/ID {gm_id6:g}, "
                          f"GB {gb_hz:g} Hz")
    m = i_load_pk / i2
    return m ** 3 / 12 / gm_id6 * 3 * THD_F_HZ / gb_hz


# ---- the sizing ----

def _check_loads(loads) -> dict:
    if not isinstance(loads, dict):
        raise SizingError(f"loads: a dict of {', '.join(LOADS)} is needed, not {type(loads).__name__}")
    missing = [key for key in LOADS if key not in loads]
    if missing:
        raise SizingError("loads: missing " + "; ".join(f"{key} ({LOADS[key]})" for key in missing))
    out = dict(LOADS_OPTIONAL)
    for key in list(LOADS) + list(LOADS_OPTIONAL):
        if key not in loads:
            continue
        value = loads[key]
        if key == "r_fb_ohm" and value is None:
            out[key] = None
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SizingError(f"loads.{key}: {value!r} is not a finite number >= 0")
        if key in LOADS and key != "c_load_f" and value == 0:
            raise SizingError(f"loads.{key}: zero ({LOADS[key]})")
        out[key] = float(value)
    return out


def _build(tab, tables, budget, loads, i2, i_ct, gm_id9, nodes, rz_gm6=RZ_GM6) -> dict:
    """The sizes for a second-stage current i2 and a CMFB (tail i_ct, error pair at gm_id9), at tt."""
    tt = CORNERS["tt"]
    vdd, vcm = tt.vdd, tt.vdd / 2
    side = _cmim_side(budget.cc_f, "cc")
    cc = cmim_f(side, side, tt)
    gm1 = 2 * math.pi * budget.gb_hz * cc
    i1 = gm1 / GM_ID_INPUT
    mos = {}
    # input pair at gm/ID 15; if that is under 36 um2, widened to it, deeper in weak inversion, at less current
    vtail = vcm + nodes["vsg1"]
    vsd1, vsb1 = vtail - nodes["vx"], vdd - vtail
    l1 = _pick_l(tables, L_INPUT, "m12")

    def gm_w(g):
        return g * tab.q("m12", "pmos", tt, "id_w", l1, vsd1, vsb1, gm_id=g)

    w1 = i1 / tab.q("m12", "pmos", tt, "id_w", l1, vsd1, vsb1, gm_id=GM_ID_INPUT)
    if w1 * l1 < INPUT_AREA_MIN:
        w1 = INPUT_AREA_MIN / l1
        g_lo, g_hi = GM_ID_INPUT, GM_ID_INPUT
        while w1 * gm_w(g_hi) > gm1:
            g_lo, g_hi = g_hi, g_hi + 1.0
        gm_id1 = brentq(lambda g: math.log(w1 * gm_w(g) / gm1), g_lo, g_hi, xtol=1e-6) if g_hi > g_lo else g_hi
        i1 = gm1 / gm_id1
    mos["m12"] = _mos("m12", "pmos", w1, l1)
    if mos["m12"]["w"] * l1 < INPUT_AREA_MIN:
        mos["m12"] = _mos("m12", "pmos", w1 + mos["m12"]["ng"] * FINGER_GRID, l1)
    # bias chain
    ibias = budget.ibias_a
    l_b = _pick_l(tables, L_MIRROR_N, "mb1")
    w_b = ibias / tab.q("mb1", "nmos", tt, "id_w", l_b, nodes["vgs_b1"], 0.0, gm_id=GM_ID_MIRROR_N)
    mos["mb1"] = _mos("mb1", "nmos", w_b, l_b)
    mos["mb2"] = dict(mos["mb1"])
    l_p = _pick_l(tables, L_SOURCE_P, "mb3")
    w_u = ibias / tab.q("mb3", "pmos", tt, "id_w", l_p, nodes["vsg3"], 0.0, gm_id=GM_ID_SOURCE_P)
    mos["mb3"] = _mos("mb3", "pmos", w_u, l_p)
    w_u = mos["mb3"]["w"]
    # the tail's copy is off by its Vsd against the diode's: nodes["k_mt"], measured at tt, takes that out
    mos["mt"] = _mos("mt", "pmos", w_u * 2 * i1 / ibias / nodes["k_mt"], l_p)
    # first-stage loads
    l_3 = _pick_l(tables, L_LOAD_N, "m34")
    w3 = i1 / tab.q("m34", "nmos", tt, "id_w", l_3, nodes["vx"], 0.0, gm_id=GM_ID_LOAD_N)
    mos["m34"] = _mos("m34", "nmos", w3, l_3)
    # second stage
    l_6 = _pick_l(tables, L_SECOND, "m56")
    w6 = i2 / tab.q("m56", "nmos", tt, "id_w", l_6, vcm, 0.0, gm_id=GM_ID_SECOND)
    mos["m56"] = _mos("m56", "nmos", w6, l_6)
    mos["m78"] = _mos("m78", "pmos", w_u * i2 / ibias, l_p)
    # CMFB
    mos["mct"] = _mos("mct", "pmos", w_u * i_ct / ibias, l_p)
    l_9 = _pick_l(tables, L_CMFB_P, "m910")
    vctail = vcm + nodes["vsg9"]
    w9 = (i_ct / 2) / tab.q("m910", "pmos", tt, "id_w", l_9, vctail - nodes["vgs11"], vdd - vctail, gm_id=gm_id9)
    mos["m910"] = _mos("m910", "pmos", w9, l_9)
    mos["m1112"] = _mos("m1112", "nmos", mos["m34"]["w"] * (i_ct / 2) / i1, l_3)
    # passives: rz from gm6 at tt, cs from m9's gate
    gm6 = GM_ID_SECOND * i2
    rz_w = RPPD_W[1]
    res = {"rz": {"w": rz_w, "l": _rppd_length(rz_gm6 / gm6, rz_w, "rz")}, "rs": {"w": RS_W, "l": RS_L}}
    cgg9 = mos["m910"]["w"] * tab.q("m910", "pmos", tt, "cgg_w", l_9, vctail - nodes["vgs11"], vdd - vctail,
                                   gm_id=gm_id9)
    cs_side = _cmim_side(CS_OVER_CGG9 * cgg9 / 2, "cs")
    cap = {"cc": {"w": side, "l": side}, "cs": {"w": cs_side, "l": cs_side}}
    order = ("mb1", "mb2", "mb3", "mt", "m12", "m34", "m56", "m78", "mct", "m910", "m1112")
    return {"mos": {k: mos[k] for k in order}, "res": res, "cap": cap,
            "design": {"gm1_s": gm1, "i1_a": i1, "i2_a": i2, "gm6_s": gm6, "i_ct_a": i_ct, "gm_id9": gm_id9,
                       "cc_f": cc, "rz_gm6": rz_gm6}}


def size(tables, loads, corners=("tt", "ss", "ff"), budget: Budget | None = None) -> Sizing:
    """Size ota_fd from gm/ID tables for the loads and budget.gb_hz; predictions at the corners asked.

    The rules are checked at all of tt, ss, ff (headroom needs ss at 3.0 V, the current ff) whatever is asked."""
    budget = budget or Budget()
    loads = _check_loads(loads)
    asked = tuple(corners)
    unknown = [c for c in asked if c not in CORNERS]
    if unknown or not asked:
        raise SizingError(f"corners: {', '.join(unknown) or 'none'} given; known: {', '.join(CORNERS)}")
    if not 0 < budget.cmfb_tail_max_a <= 40e-6:
        raise SizingError("cmfb_tail_max_a: the CMFB amplifier may take 40 uA at most")
    tab = _Table(tables)
    checked = tuple(CORNERS)
    tt = CORNERS["tt"]
    budget = replace(budget, i2_min_a=max(budget.i2_min_a, class_a_floor(loads)))
    tails = [i for i in CMFB_TAILS_A if i <= budget.cmfb_tail_max_a] or [budget.cmfb_tail_max_a]
    nodes = {"vsg1": 0.9, "vx": 0.9, "vgs_b1": 0.9, "vsg3": 0.9, "vsg9": 1.0, "vgs11": 0.9, "k_mt": 1.0}

    def evaluate(built, names=checked, cc_scale=1.0):
        return {c: _figures(tab, built, CORNERS[c], loads, budget.ibias_a, cc_scale) for c in names}

    def settle(built):
        """Node voltages at tt from the built sizes, for the next build."""
        ops = _operating_point(tab, built, tt, budget.ibias_a)
        nodes.update(vsg1=ops["m12"].vgs, vx=ops["m56"].vgs, vgs_b1=ops["mb1"].vgs, vsg3=ops["mb3"].vgs,
                     vsg9=ops["m910"].vgs, vgs11=ops["m1112"].vgs,
                     k_mt=nodes["k_mt"] * ops["mt"].id_a / (2 * built["design"]["i1_a"]))

    rz_gm6 = [RZ_GM6]
    floor = [False]     # the second stage is at the least current the solver may take

    def build(i2, i_ct, gm_id9):
        return _build(tab, tables, budget, loads, i2, i_ct, gm_id9, nodes, rz_gm6[0])

    def place_rz(i2, i_ct, gm_id9):
        """rz with its zero in the left half plane on the second pole at that corner's gm6, taken at the corner
        that asks most, so that the zero stays in the left half plane at every corner (rppd spreads by about
        10% over them)."""
        built = build(i2, i_ct, gm_id9)
        figures = evaluate(built)
        rz_w, rz_l = built["res"]["rz"]["w"], built["res"]["rz"]["l"]
        asks = {}
        for name, f in figures.items():
            here = CORNERS[name]
            cc = cmim_f(built["cap"]["cc"]["w"], built["cap"]["cc"]["l"], here)
            rz_here = 1 / f.devices["m56"]["gm"] + 1 / (2 * math.pi * f.p2_hz * cc)
            # drawn at tt: the rppd's own spread to that corner taken out
            asks[name] = rz_here * rppd_ohm(rz_w, rz_l, tt) / rppd_ohm(rz_w, rz_l, here)
        rz_gm6[0] = min(max(max(asks.values()) * built["design"]["gm6_s"], RZ_GM6), RZ_GM6_MAX)

    def worst_pm(i2, i_ct, gm_id9):
        built = build(i2, i_ct, gm_id9)
        return min(f.pm_deg for f in evaluate(built).values()), built

    def solve_i2(aim, i_ct, gm_id9):
        lo, hi = I2_RANGE_A
        # the least for which rz = rz_gm6/gm6 still fits one rppd of 2 um by the longest l
        lo = max(lo, 1.02 * rz_gm6[0] / (rppd_ohm(RPPD_W[1], RPPD_L_MAX, tt) * GM_ID_SECOND), budget.i2_min_a)
        # the most m78 can carry in NG_MAX fingers of 10 um
        w_u = build(lo, i_ct, gm_id9)["mos"]["mb3"]["w"]
        hi = min(hi, 0.98 * budget.ibias_a * NG_MAX * W_FINGER_MAX / w_u)
        # and the most for which rz = rz_gm6/gm6 is still one rppd of 2 x 1 um or longer
        hi = min(hi, 0.98 * rz_gm6[0] / (rppd_ohm(RPPD_W[1], RPPD_L_MIN, tt) * GM_ID_SECOND))
        pm_hi, _ = worst_pm(hi, i_ct, gm_id9)
        if pm_hi < aim:
            raise SizingError(f"pm_deg: {pm_hi:.1f} deg at the worst corner even with {hi * 1e3:g} mA in the "
                              f"second stage; {aim:g} deg is aimed at")
        # the load's own current may already give more margin than the aim
        pm_lo, _ = worst_pm(lo, i_ct, gm_id9)
        floor[0] = pm_lo >= aim
        if floor[0]:
            return lo
        for _ in range(40):
            mid = math.sqrt(lo * hi)
            pm, _ = worst_pm(mid, i_ct, gm_id9)
            lo, hi = (mid, hi) if pm < aim else (lo, mid)
            if hi / lo < 1.002:
                break
        return hi

    # first pass with the first CMFB choice, to settle the node voltages
    cmfb = (tails[0], GM_ID_CMFB[0])
    first = build(50e-6, *cmfb)
    settle(first)
    settle(build(solve_i2(PM_AIM_DEG, *cmfb), *cmfb))
    for _ in range(2):   # the CMFB loads the output through the sense network; the DM sizing sees cs
        i2 = solve_i2(PM_AIM_DEG, *cmfb)
        place_rz(i2, *cmfb)
        i2 = solve_i2(PM_AIM_DEG, *cmfb)
        cmfb, why = _pick_cmfb(tails, lambda i_ct, g9: evaluate(build(i2, i_ct, g9)))
        if cmfb is None:
            raise SizingError(why)
    i2 = solve_i2(PM_AIM_DEG, *cmfb)
    built = build(i2, *cmfb)
    settle(built)
    built = build(i2, *cmfb)
    figures = evaluate(built)
    pm_worst = worst_corner({c: f.pm_deg for c, f in figures.items()}, "min")

    # Cc halved at the worst corner is measured for the fault miller_half only; it never steers the sizing
    half = _figures(tab, built, CORNERS[pm_worst], loads, budget.ibias_a, cc_scale=0.5).pm_deg
    _check_rules(built, figures, budget, at_floor=floor[0])
    shown = {c: figures[c] for c in asked}
    worst = {name: worst_corner({c: getattr(f, name) for c, f in shown.items()}, sense)
             for name, sense in WORST_OF.items()}
    design = dict(built["design"])
    draw = worst_corner({c: f.idd_a for c, f in figures.items()}, "max")
    design.update(pm_aim_deg=PM_AIM_DEG, i2_floor=floor[0], pm_half_cc_deg=half, pm_half_cc_corner=pm_worst,
                  block_idd_a=_block_idd(figures[draw].idd_a, budget), block_idd_corner=draw)
    return Sizing(cell="ota_fd", bias={"ibias": budget.ibias_a}, mos=built["mos"], res=built["res"],
                  cap=built["cap"], corners=shown, worst=worst, design=design, checked=figures)


def class_a_floor(loads: dict) -> float:
    """The second-stage current that keeps the swing at the thd row's tone within M_MAX of it, at tt, from the
    loads and the sense resistor alone (the devices' own capacitance left out)."""
    s = 2j * math.pi * THD_F_HZ
    g_fb = 0.0 if loads["r_fb_ohm"] is None else 1 / loads["r_fb_ohm"]
    y_fb, y_in = g_fb + s * loads["c_fb_f"], 1 / loads["r_in_ohm"]
    y = (2 / loads["r_diff_ohm"] + 1 / rppd_ohm(RS_W, RS_L, CORNERS["tt"]) + s * (loads["c_load_f"] + loads["c_wire_f"])
         + y_fb * y_in / (y_fb + y_in))
    return OUT_PEAK_V * abs(y) / M_MAX


def _block_idd(idd_ota: float, budget: Budget) -> float:
    return budget.n_ota * idd_ota * (1 + budget.idd_margin) + budget.ibias_a + budget.vcm_divider_a


def _pick_cmfb(tails, evaluate):
    """The first CMFB (tail, gm/ID of the error pair) with its margin and headroom at every corner."""
    why = []
    for i_ct in tails:
        for gm_id9 in GM_ID_CMFB:
            try:
                figures = evaluate(i_ct, gm_id9)
            except TableError:
                raise
            except SizingError as error:
                why.append(f"{i_ct * 1e6:g} uA, gm/ID {gm_id9:g}: {error}")
                continue
            pm = min(f.pm_cm_deg for f in figures.values())
            room = min(min(f.devices[d]["margin_v"] for d in ("mct", "m910", "m1112")) for f in figures.values())
            if pm >= PM_CM_MIN_DEG and room >= HEADROOM_V:
                return (i_ct, gm_id9), ""
            why.append(f"{i_ct * 1e6:g} uA, gm/ID {gm_id9:g}: pm_cm_deg {pm:.1f}, headroom {room:.3f} V")
    return None, ("pm_cm_deg: no CMFB tail up to 40 uA and error pair gives >= "
                  f"{PM_CM_MIN_DEG:g} deg and {HEADROOM_V:g} V of headroom at every corner ({'; '.join(why)})")


def _check_rules(built: dict, figures: dict, budget: Budget, at_floor: bool = False) -> None:
    for name, dev in built["mos"].items():
        finger = dev["w"] / dev["ng"]
        if dev["ng"] % 2 or not W_FINGER_MIN - 1e-12 <= finger <= W_FINGER_MAX + 1e-12 \
                or not L_MIN - 1e-12 <= dev["l"] <= L_MAX + 1e-12:
            raise SizingError(f"{name}: w {dev['w']:.3g}, l {dev['l']:.3g}, ng {dev['ng']} break the layout rules")
    m12 = built["mos"]["m12"]
    if m12["w"] * m12["l"] < INPUT_AREA_MIN - 1e-18:
        raise SizingError(f"m12: W L = {m12['w'] * m12['l'] * 1e12:.1f} um2 < 36 um2")
    if built["design"]["i_ct_a"] > budget.cmfb_tail_max_a + 1e-12:
        raise SizingError("cmfb: the tail takes more than the budget's CMFB current")
    for c, f in figures.items():
        if f.headroom_v < HEADROOM_V:
            raise SizingError(f"headroom_v: {f.headroom_device} has {f.headroom_v:.3f} V above Vdsat at {c} "
                              f"({CORNERS[c].vdd:g} V), less than {HEADROOM_V:g} V")
    pm = {c: f.pm_deg for c, f in figures.items()}
    low = worst_corner(pm, "min")
    # a second stage held at the load's current may have more margin than the range, never less
    if not PM_RANGE_DEG[0] - 0.05 <= pm[low] <= (math.inf if at_floor else PM_RANGE_DEG[1] + 0.05):
        raise SizingError(f"pm_deg: {pm[low]:.1f} deg at {low}, outside {PM_RANGE_DEG[0]:g} to {PM_RANGE_DEG[1]:g}")
    draw = worst_corner({c: f.idd_a for c, f in figures.items()}, "max")
    block = _block_idd(figures[draw].idd_a, budget)
    if block > budget.block_idd_a:
        raise SizingError(
            f"idd_a: GB {budget.gb_hz / 1e6:.3g} MHz (gb_hz) with Cc {built['design']['cc_f'] * 1e12:.2f} pF needs "
            f"{figures[draw].idd_a * 1e3:.3f} mA per OTA at {draw}; {budget.n_ota} OTAs with "
            f"{budget.idd_margin * 100:g} % margin, IBIAS and the VCM divider make {block * 1e3:.3f} mA, more "
            f"than the budget's {budget.block_idd_a * 1e3:.3f} mA")
