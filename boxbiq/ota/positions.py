"""The Tow-Thomas lowpass's two OTA positions: their loads, the rows each sets, and what the filter predicts."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from boxbiq import noise
from boxbiq.block import OTA_OUTPUT_WIRING_F
from boxbiq.compensate import DESIGNS, _values, compensate, dominant_pair
from boxbiq.ota.choose import Floors
from boxbiq.ota.size import CORNERS, NOISE_F_HZ, OUT_PEAK_V, THD_F_HZ, SizingError, cmim_f, rppd_ohm
from boxbiq.theory import tow_thomas

POSITIONS = ("ota1", "ota2")
OPAMP = {"ota1": "E1", "ota2": "E2"}
# each row's allowance that the OTAs may spend: half of it for the drift, split evenly between the two
DRIFT_SHARE = 0.5
# the noise is aimed at this much of the row (rms)
NOISE_AIM = 0.8
# the thd row less this is aimed at by the two OTAs' output stages together, their harmonics adding in power
THD_MARGIN_DB = 10.0
# a unit rppd and cap_cmim, for the passives' spread over the corners
UNIT_RPPD = (2e-6, 14e-6)
UNIT_CMIM = (28.8e-6, 28.8e-6)


class LimitsError(ValueError):
    """A limits file or row that the floors need is missing or garbled."""


@dataclass
class Rows:
    f0_pct: float          # the f0 row's least |bound|, %
    q_low: float
    q_high: float
    noise_v: float         # V rms
    thd_dbc: float
    idd_a: float


def _row(spec: list, figure: str, path) -> dict:
    found = [r for r in spec if r.get("figure") == figure and not r.get("samples") and not r.get("stretch")]
    if len(found) != 1:
        raise LimitsError(f"{path}: {len(found)} rows of {figure} without samples, not one")
    return found[0]


def _bound(row: dict, key: str, path) -> float:
    value = row.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"{path}: row {row.get('name')!r} has no numeric {key}")
    return float(value)


def read_rows(path) -> Rows:
    """The rows that the OTAs set, from the specification's limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LimitsError(f"{path}: no such limits file") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LimitsError(f"{path}: unreadable: {error}") from None
    spec = data.get("spec")
    if not isinstance(spec, list):
        raise LimitsError(f"{path}: no [[spec]] rows")
    f0 = _row(spec, "ac.f0_err_pct", path)
    q = _row(spec, "ac.q", path)
    return Rows(f0_pct=min(abs(_bound(f0, "min", path)), abs(_bound(f0, "max", path))),
                q_low=_bound(q, "min", path), q_high=_bound(q, "max", path),
                noise_v=_bound(_row(spec, "noise.vn_uvrms", path), "max", path) * 1e-6,
                thd_dbc=_bound(_row(spec, "thd.thd_dbc", path), "max", path),
                idd_a=_bound(_row(spec, "op.idd_ma", path), "max", path) * 1e-3)


def loads(values: dict, bench_c_f: float, bench_r_ohm: float) -> dict:
    """Each position's loads in the closed filter, from the SI element values and the bench load.

    OTA1 drives R21 into OTA2's virtual ground and its own Rq and C1; Rin and R12 feed its input.
    OTA2 drives the bench load, R12 into OTA1's virtual ground and C2; R21 feeds its input."""
    rin, r12, r21, rq, c1, c2 = (values[k] for k in ("Rin", "R12", "R21", "Rq", "C1", "C2"))
    return {
        "ota1": {"c_load_f": 0.0, "c_wire_f": OTA_OUTPUT_WIRING_F["ota1"], "r_diff_ohm": 2 * r21, "c_fb_f": c1,
                 "r_fb_ohm": rq, "r_in_ohm": rin * r12 / (rin + r12)},
        "ota2": {"c_load_f": bench_c_f, "c_wire_f": OTA_OUTPUT_WIRING_F["ota2"],
                 "r_diff_ohm": 1 / (1 / bench_r_ohm + 1 / (2 * r12)), "c_fb_f": c2, "r_fb_ohm": None,
                 "r_in_ohm": r21},
    }


def _si(values: dict) -> dict:
    return {k.lower(): v for k, v in values.items()}


def at_corner(values: dict, corner: str) -> dict:
    """SI values with the unit rppd's and cap_cmim's spread at the corner."""
    tt, here = CORNERS["tt"], CORNERS[corner]
    r = rppd_ohm(*UNIT_RPPD, here) / rppd_ohm(*UNIT_RPPD, tt)
    c = cmim_f(*UNIT_CMIM, here) / cmim_f(*UNIT_CMIM, tt)
    return {k: v * (r if k.upper().startswith("R") else c) for k, v in values.items()}


class Filter:
    """The lowpass around the two positions: compensation, drift, noise and distortion."""

    def __init__(self, q: float, f0_hz: float, start: dict, values_si: dict, rows: Rows):
        self.q, self.f0_hz, self.start, self.values_si, self.rows = q, f0_hz, start, values_si, rows
        self._compensated = {}

    def compensated(self, gbn1: float, gbn2: float):
        key = (round(gbn1, 9), round(gbn2, 9))
        if key not in self._compensated:
            self._compensated[key] = compensate("tow-thomas", "lp", self.q, gbn1, diff=True, start=self.start,
                                                ratios={"E1": 1.0, "E2": gbn2 / gbn1})
        return self._compensated[key]

    def pair(self, values: dict, gbn: dict):
        return dominant_pair(tow_thomas.coefficients("lp", values, gbn, diff=True)[1])

    def drift(self, gb_tt: dict, gb_corners: dict) -> dict:
        """{corner: (f0 shift %, Q shift %)} of the compensated pair from its place at tt, for each position's
        GB over the corners (gb_corners: {position: {corner: GB}}; a position not given stays at its tt GB).
        The shift is taken from the pair the compensated values give at tt, not from the request, so that it
        measures the GB's drift alone; the compensation holds its own pair to the request."""
        result = self.compensated(gb_tt["ota1"] / self.f0_hz, gb_tt["ota2"] / self.f0_hz)
        at_tt = self.pair(result.compensated, {OPAMP[p]: gb_tt[p] / self.f0_hz for p in POSITIONS})
        names = set().union(*(set(v) for v in gb_corners.values()))
        out = {}
        for corner in sorted(names):
            gbn = {OPAMP[p]: gb_corners.get(p, {}).get(corner, gb_tt[p]) / self.f0_hz for p in POSITIONS}
            pair = self.pair(result.compensated, gbn)
            out[corner] = ((pair.w0 / at_tt.w0 - 1) * 100, (pair.q / at_tt.q - 1) * 100)
        return out

    def flip_shift(self, gb_tt: dict, gb_at: dict) -> tuple[float, float]:
        """(f0 shift %, Q shift %) of the compensation applied with its sign flipped (the fault gb_sign_flip)."""
        result = self.compensated(gb_tt["ota1"] / self.f0_hz, gb_tt["ota2"] / self.f0_hz)
        groups = DESIGNS[("tow-thomas", "lp")][result.design]
        u = np.log(np.array(result.steps[-1].scale))
        flipped = _values(result.ideal, groups, -u)
        pair = self.pair(flipped, {OPAMP[p]: gb_at[p] / self.f0_hz for p in POSITIONS})
        return (pair.w0 - 1) * 100, (pair.q / self.q - 1) * 100

    def noise_shares(self) -> dict:
        """Each position's share of the OTAs' noise power: with white noise falling as 1/gm1, the least sum
        of gm1 puts each share in proportion to the square root of its noise gain's band integral."""
        values = _si(self.values_si)
        roots = {p: math.sqrt(noise.ota_noise(values, p, 1.0, 0.0)) for p in POSITIONS}
        return {p: roots[p] / sum(roots.values()) for p in POSITIONS}

    def floors(self, position: str) -> Floors:
        """The floors of one position; for its drift the other position sits at this one's tt GB, since it is
        not sized yet."""
        rows, shares = self.rows, self.noise_shares()
        allow = {}
        for corner, here in CORNERS.items():
            values = at_corner(_si(self.values_si), corner)
            resistors = sum(noise.network_noise(values, celsius=here.temp_c).values())
            room = (NOISE_AIM * rows.noise_v) ** 2 - resistors
            if room <= 0:
                raise SizingError(f"noise: the filter's resistors alone make {noise.uvrms(resistors):.1f} uVrms at "
                                  f"{corner}, over {NOISE_AIM:g} of the row's {rows.noise_v * 1e6:g} uVrms")
            allow[corner] = room * shares[position]

        def drift(gb_corners):
            gb_tt = {p: gb_corners["tt"] for p in POSITIONS}
            return self.drift(gb_tt, {position: gb_corners})

        def ota_noise(figures):
            out = {}
            for corner, f in figures.items():
                white = f.vn_in_white_v_rthz ** 2
                flicker = max(f.vn_in_10k_v_rthz ** 2 - white, 0.0) * NOISE_F_HZ
                out[corner] = noise.ota_noise(at_corner(_si(self.values_si), corner), position, white, flicker)
            return out

        def thd(figures):
            out = {}
            for corner, f in figures.items():
                gain = abs(noise.ota_gains(at_corner(_si(self.values_si), corner), 3 * THD_F_HZ)[position])
                out[corner] = 20 * math.log10(gain * f.hd3_in_v / OUT_PEAK_V)
            return out

        q_room = min(self.q - rows.q_low, rows.q_high - self.q) / self.q * 100
        return Floors(drift=drift, f0_allow_pct=rows.f0_pct * DRIFT_SHARE / 2,
                      q_allow_pct=q_room * DRIFT_SHARE / 2, noise=ota_noise, noise_allow_v2=allow, thd=thd,
                      thd_max_dbc=rows.thd_dbc - THD_MARGIN_DB - 10 * math.log10(len(POSITIONS)))
