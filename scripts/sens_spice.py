#!/usr/bin/env python3
"""ngspice against boxbiq.sens: the Tow-Thomas bandpass (single-ended, Q 2), the MFB bandpass (Q 2) and the
Sallen-Key bandpass (K = 3, Q 2), single op-amps and composites, each op-amp a VCVS of gain A at A = 1e2, 1e3,
1e4; one "name = number" a line: the ngspice error, the predicted one, their relative difference (or, where the
study's error is nil, ngspice's own against STILL_SPICE), and the slopes of both.

    PYTHONPATH=. .venv/bin/python scripts/sens_spice.py
"""

import sys

from boxbiq import sens
from boxbiq.theory import mfb, sallen_key, tow_thomas

CASES = (("tow-thomas", tow_thomas), ("mfb", mfb), ("sallen-key", sallen_key))
STILL_SPICE = 1e-12      # what ngspice and the fit may read where the study's error is nil


def main():
    worst_err, worst_slope, worst_still = 0.0, 0.0, 0.0
    for topology, mod in CASES:
        values = mod.ideal("bp", 2.0)
        for composite in (False, True):
            got = sens.confirm_spice(topology, "bp", values, composite=composite)
            tag = f"{topology.replace('-', '_')}_bp_{'composite' if composite else 'single'}"
            for a, dw0, dw0_p, dq, dq_p in zip(got.gains, got.dw0, got.dw0_pred, got.dq, got.dq_pred):
                for name, e, p in (("dw0", dw0, dw0_p), ("dq", dq, dq_p)):
                    print(f"{tag}_a{a:.0e}_{name}_spice = {e:.6e}".replace("e+0", "e"))
                    print(f"{tag}_a{a:.0e}_{name}_pred = {p:.6e}".replace("e+0", "e"))
                    # hold a figure that does not move to STILL_SPICE: it has no relative error
                    if abs(p) < sens.STILL:
                        worst_still = max(worst_still, abs(e))
                        continue
                    worst_err = max(worst_err, abs(e / p - 1))
                    print(f"{tag}_a{a:.0e}_{name}_diff_rel = {e / p - 1:.2e}".replace("e+0", "e"))
            for name, s, p in (("w0", got.slope_w0, got.slope_w0_pred), ("q", got.slope_q, got.slope_q_pred)):
                if s is None:
                    print(f"{tag}_slope_{name} = none")
                    continue
                worst_slope = max(worst_slope, abs(s - p))
                print(f"{tag}_slope_{name}_spice = {s:.6f}")
                print(f"{tag}_slope_{name}_pred = {p:.6f}")
            print(f"{tag}_fit_rms_max = {max(got.fit_rms):.1e}")
    print(f"worst_error_diff_rel = {worst_err:.2e}")
    print(f"worst_slope_diff = {worst_slope:.2e}")
    print(f"worst_still_spice = {worst_still:.2e}")
    return 0 if worst_err <= sens.ERROR_TOL and worst_slope <= sens.SLOPE_TOL and worst_still <= STILL_SPICE else 1


if __name__ == "__main__":
    sys.exit(main())
