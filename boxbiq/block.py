"""lp1m's own elements: rppd strings, cap_cmim banks, the VDD/2 divider and the bias mirror."""

from __future__ import annotations

import math
import tempfile
from pathlib import Path

from boxbiq import passives
from boxbiq.design import VCM_SEGMENT_L_MAX, Block

RPPD_W = 2e-6
VCM_W = 1e-6
VCM_OHM = 165e3             # a side, so that the divider draws about 10 uA at 3.3 V
STRINGS = {"rin": "Rin", "r12": "R12", "r21": "R21", "rq": "Rq"}
BIAS = {"mn": {"kind": "nmos", "w": 8e-6, "l": 2e-6, "ng": 2},
        "mp": {"kind": "pmos", "w": 16e-6, "l": 2e-6, "ng": 4}}
# Wiring of the cap array in parallel with each bank, one half: the virtual ground's tracks and stubs
# against the bank's own bottom plates. It raises C1 and C2 by about 1.4% and would pull f0 down by as
# much, so the compensation counts it. The figures are the mean of the two halves in signoff's extraction
# of lp1m, and `make check-wiring` fails when the extraction moves more than WIRING_TOL away from them.
BANK_WIRING_F = {"C1": 145.5e-15, "C2": 146.7e-15}
WIRING_TOL = 0.10
# Wiring on each OTA output, the larger side's total in signoff's extraction of lp1m (o1p, o1n: 431.7 and
# 453.3 fF; OUTP, OUTN: 527.9 and 528.8 fF; doc/lp1m.md, Sign-off of the layout). The sizing loads each
# position with it.
OTA_OUTPUT_WIRING_F = {"ota1": 453.3e-15, "ota2": 528.8e-15}


def with_bank_wiring(values: dict[str, float], c_unit_f: float, units) -> dict[str, float]:
    """Normalised values whose C1 and C2 carry the array's wiring in parallel with each bank."""
    out = dict(values)
    for name, wiring in BANK_WIRING_F.items():
        out[name] = values[name] * (1 + wiring / (units.counts[name] * c_unit_f))
    return out


def make(units, compensated: dict[str, float], generated_by: str, folder: Path | None = None) -> tuple[Block, passives.Fits]:
    """The block section for the unit counts and the compensated SI values; two ngspice runs."""
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="boxbiq-block-") as temp:
            return make(units, compensated, generated_by, Path(temp))
    fits = passives.fit((RPPD_W, VCM_W), Path(folder) / "fit")

    # the divider in the fewest segments no longer than VCM_SEGMENT_L_MAX
    vcm_segments = math.ceil(VCM_OHM / fits.rppd[VCM_W].ohm(VCM_SEGMENT_L_MAX))
    resistors = {key: (RPPD_W, compensated[name] / units.counts[name]) for key, name in STRINGS.items()}
    resistors["replica"] = (RPPD_W, units.r_unit_ohm)
    resistors["vcm"] = (VCM_W, VCM_OHM / vcm_segments)
    sized = passives.place(fits, resistors, {"cap_unit": units.c_unit_f}, Path(folder) / "check",
                           l_max={"vcm": VCM_SEGMENT_L_MAX})

    res = {key: {"segments": units.counts[name], **sized.resistors[key]} for key, name in STRINGS.items()}
    cap_unit = sized.caps["cap_unit"]
    block = Block(generated_by=generated_by, res=res, replica=sized.resistors["replica"], cap_unit=cap_unit,
                  cap={"c1": {"units": units.counts["C1"]}, "c2": {"units": units.counts["C2"]}},
                  r0c0_s=sized.resistors["replica"]["ohm"] * cap_unit["farad"],
                  vcm={"segments": vcm_segments, **sized.resistors["vcm"]}, bias=BIAS)
    return block, fits
