"""Each topology's compensated design, built of one-pole controlled-source op-amps in ngspice, has its fitted
dominant pair within 0.2% of the solver's (w0 = 1, the Q asked); its uncompensated design shows the drift."""

import pytest

from boxbiq import scale
from boxbiq.compensate import compensate
from boxbiq.confirm import confirm

LP1M_START = scale.tow_thomas_from_counts(scale.tow_thomas_counts(0.707), 1e6)[0]

CASES = [
    # topology, diff, q, gbn, design, start
    ("tow-thomas", True, 0.707, 60, None, LP1M_START),
    ("tow-thomas", False, 0.707, 60, None, None),
    ("mfb", False, 0.6, 35, "B", None),
    ("sallen-key", False, 0.9, 50, None, None),
]


@pytest.mark.parametrize("topology, diff, q, gbn, design, start", CASES,
                         ids=[f"{c[0]}{'-diff' if c[1] else ''}" for c in CASES])
def test_compensated_pair_in_ngspice(topology, diff, q, gbn, design, start):
    result = compensate(topology, "lp", q, gbn, diff=diff, design=design, start=start)
    got = confirm(topology, "lp", result.compensated, gbn, diff=diff)
    assert got["f0"] == pytest.approx(1.0, rel=2e-3)
    assert got["q"] == pytest.approx(q, rel=2e-3)
    drift = confirm(topology, "lp", result.ideal, gbn, diff=diff)
    print(f"\n{topology}{' diff' if diff else ''} at GBn {gbn}: uncompensated f0 {100 * (drift['f0'] - 1):+.3f}%, "
          f"Q {100 * (drift['q'] / q - 1):+.3f}%; compensated f0 {100 * (got['f0'] - 1):+.4f}%, "
          f"Q {100 * (got['q'] / q - 1):+.4f}%")
    assert abs(drift["f0"] - 1) > 5e-3, "the uncompensated design should drift in f0"


def test_lp1m_uncompensated_drift_is_the_plans():
    """The plan: about -2.5% in f0 for the Tow-Thomas at GBn 60 without compensation."""
    drift = confirm("tow-thomas", "lp", LP1M_START, 60, diff=True)
    assert drift["f0"] - 1 == pytest.approx(-0.025, abs=0.003)


def test_dc_gain_is_r12_over_rin():
    """|H(0)| = R12/Rin: Rin at twice R12 reads -6.02 dB, which catches R12 and R21 swapped in the deck."""
    values = dict(LP1M_START, Rin=2 * LP1M_START["R12"])
    got = confirm("tow-thomas", "lp", values, 1e6, diff=True)
    assert got["gain_fit_db"] == pytest.approx(-6.0206, abs=0.01)
