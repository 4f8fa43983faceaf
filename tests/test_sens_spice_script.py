"""scripts/sens_spice.py's judging: each bound with a case just past it, the worst in both orders, and garbled
figures, on made-up SpiceCheck records (no ngspice here; the script's own run is in doc/complement-sens.md)."""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from boxbiq import sens

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sens_spice", ROOT / "scripts" / "sens_spice.py")
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)


def record(dw0=(1e-3, 1e-4), dw0_pred=(1e-3, 1e-4), dq=(2e-3, 2e-4), dq_pred=(2e-3, 2e-4), slopes=(1.0, 1.0, 1.0, 1.0)):
    s_w0, s_w0_p, s_q, s_q_p = slopes
    return SimpleNamespace(gains=(100.0, 1000.0), dw0=dw0, dw0_pred=dw0_pred, dq=dq, dq_pred=dq_pred,
                           slope_w0=s_w0, slope_w0_pred=s_w0_p, slope_q=s_q, slope_q_pred=s_q_p, fit_rms=(1e-9, 2e-9))


def verdict(*records):
    _, err, slope, still = script.judge((f"case{i}", r) for i, r in enumerate(records))
    return err, slope, still, script.passes(err, slope, still)


@pytest.mark.parametrize("over,ok", [(0.99, True), (1.01, False)])
def test_error_bound(over, ok):
    e = 1e-3 * (1 + over * sens.ERROR_TOL)
    err, _, _, passed = verdict(record(dw0=(e, 1e-4)))
    assert err == pytest.approx(over * sens.ERROR_TOL) and passed is ok


@pytest.mark.parametrize("over,ok", [(0.99, True), (1.01, False)])
def test_slope_bound(over, ok):
    _, slope, _, passed = verdict(record(slopes=(1.0, 1.0, 2.0 + over * sens.SLOPE_TOL, 2.0)))
    assert slope == pytest.approx(over * sens.SLOPE_TOL) and passed is ok


@pytest.mark.parametrize("over,ok", [(0.99, True), (1.01, False)])
def test_still_bound(over, ok):
    """A figure the study holds still (|pred| < sens.STILL): ngspice's own reading against STILL_SPICE."""
    r = record(dw0=(over * script.STILL_SPICE, 0.0), dw0_pred=(0.0, 0.0), slopes=(None, None, 1.0, 1.0))
    _, _, still, passed = verdict(r)
    assert still == pytest.approx(over * script.STILL_SPICE) and passed is ok


@pytest.mark.parametrize("first,second", [(0.2, 0.01), (0.01, 0.2)])
def test_worst_in_both_orders(first, second):
    a = record(dq=(2e-3 * (1 + first), 2e-4), slopes=(1.0, 1.0 + first, 1.0, 1.0))
    b = record(dq=(2e-3 * (1 + second), 2e-4), slopes=(1.0, 1.0 + second, 1.0, 1.0))
    err, slope, _, passed = verdict(a, b)
    assert err == pytest.approx(0.2) and slope == pytest.approx(0.2) and not passed


@pytest.mark.parametrize("bad", [
    dict(dw0=(float("nan"), 1e-4)),
    dict(dq_pred=(2e-3, float("inf"))),
    dict(dq=("2e-3", 2e-4)),
    dict(dw0=(1e-3,)),                                   # a gain without its figure
    dict(slopes=(None, 1.0, 1.0, 1.0)),                  # the study's w0 moves, ngspice's has no slope
    dict(slopes=(1.0, 1.0, float("nan"), 1.0)),
], ids=["nan", "inf", "text", "short", "one_sided_slope", "nan_slope"])
def test_garbled_fails(bad):
    with pytest.raises((script.Garbled, ValueError)):
        verdict(record(**bad))


def test_main_fails_on_garbled(monkeypatch, capsys):
    monkeypatch.setattr(script, "checks", lambda: iter([("bad", record(dw0=(float("nan"), 1e-4)))]))
    assert script.main() == 1 and "not a finite number" in capsys.readouterr().err
