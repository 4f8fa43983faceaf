#!/usr/bin/env python3
"""ngspice against boxbiq.sens: the Tow-Thomas bandpass (single-ended, Q 2), the MFB bandpass (Q 2) and the
Sallen-Key bandpass (K = 3, Q 2), single op-amps and composites, each op-amp a VCVS of gain A at A = 1e2, 1e3,
1e4; one "name = number" a line: the ngspice error, the predicted one, their relative difference (or, where the
study's error is nil, ngspice's own against STILL_SPICE), and the slopes of both. Exit 1 when a worst figure
passes its bound or a figure is not a finite number.

    PYTHONPATH=. .venv/bin/python scripts/sens_spice.py
"""

import math
import sys

from boxbiq import sens
from boxbiq.theory import mfb, sallen_key, tow_thomas

CASES = (("tow-thomas", tow_thomas), ("mfb", mfb), ("sallen-key", sallen_key))
STILL_SPICE = 1e-12      # what ngspice and the fit may read where the study's error is nil


class Garbled(ValueError):
    """A figure that is not a finite number, or a slope on one side only."""


def _finite(tag, x):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise Garbled(f"{tag}: {x!r} is not a finite number")
    return float(x)


def judge(checks):
    """(lines, worst_err, worst_slope, worst_still) over (tag, SpiceCheck) pairs; Garbled for a figure that is
    not a finite number or a slope that one side has and the other has not."""
    lines = []
    worst_err = worst_slope = worst_still = 0.0
    for tag, got in checks:
        for a, dw0, dw0_p, dq, dq_p in zip(got.gains, got.dw0, got.dw0_pred, got.dq, got.dq_pred, strict=True):
            for name, e, p in (("dw0", dw0, dw0_p), ("dq", dq, dq_p)):
                label = f"{tag}_a{a:.0e}_{name}".replace("e+0", "e")
                e, p = _finite(f"{label}_spice", e), _finite(f"{label}_pred", p)
                lines.append(f"{label}_spice = {e:.6e}")
                lines.append(f"{label}_pred = {p:.6e}")
                # hold a figure that does not move to STILL_SPICE: it has no relative error
                if abs(p) < sens.STILL:
                    worst_still = max(worst_still, abs(e))
                    continue
                worst_err = max(worst_err, abs(e / p - 1))
                lines.append(f"{label}_diff_rel = {e / p - 1:.2e}")
        for name, s, p in (("w0", got.slope_w0, got.slope_w0_pred), ("q", got.slope_q, got.slope_q_pred)):
            if s is None and p is None:
                lines.append(f"{tag}_slope_{name} = none")
                continue
            if s is None or p is None:
                raise Garbled(f"{tag}: slope of {name} is {s!r} from ngspice and {p!r} from the study")
            s, p = _finite(f"{tag}_slope_{name}_spice", s), _finite(f"{tag}_slope_{name}_pred", p)
            worst_slope = max(worst_slope, abs(s - p))
            lines.append(f"{tag}_slope_{name}_spice = {s:.6f}")
            lines.append(f"{tag}_slope_{name}_pred = {p:.6f}")
        lines.append(f"{tag}_fit_rms_max = {max(got.fit_rms):.1e}")
    return lines, worst_err, worst_slope, worst_still


def passes(worst_err, worst_slope, worst_still) -> bool:
    return worst_err <= sens.ERROR_TOL and worst_slope <= sens.SLOPE_TOL and worst_still <= STILL_SPICE


def checks():
    for topology, mod in CASES:
        values = mod.ideal("bp", 2.0)
        for composite in (False, True):
            got = sens.confirm_spice(topology, "bp", values, composite=composite)
            yield f"{topology.replace('-', '_')}_bp_{'composite' if composite else 'single'}", got


def main():
    try:
        lines, worst_err, worst_slope, worst_still = judge(checks())
    except Garbled as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"worst_error_diff_rel = {worst_err:.2e}")
    print(f"worst_slope_diff = {worst_slope:.2e}")
    print(f"worst_still_spice = {worst_still:.2e}")
    return 0 if passes(worst_err, worst_slope, worst_still) else 1


if __name__ == "__main__":
    sys.exit(main())
