"""benches/thd.sp and its post-script in ngspice with stand-ins for lp1m: a behavioural cubic of known HD3
(the second method), linear stages for the measurement's floor, and a stage that has not settled."""

from __future__ import annotations

import math
import os
from pathlib import Path

import pytest

from boxbiq.ota import gmid
from test_ac_figures import ideal_values, stand_in
from test_thd_figures import run_post

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "thd.sp"
CASES = ROOT / "tests" / "cases" / "thd"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# differential input amplitude of the deck, V
AMPLITUDE_V = 0.5
# the second method's agreement, and the floor that a linear stage must read below
AGREE_DB = 0.5
FLOOR_MAX_DBC = -100


def run_deck(folder: Path, subcircuit: str, params: dict | None = None, vdd=3.3, at: dict | None = None):
    """benches/thd.sp with a stand-in lp1m, assembled as signoff does, then the post-script; at overrides the
    deck's own .params, as `signoff sim --at` does."""
    lines = DECK.read_text().splitlines()
    assert lines[-1].strip() == ".end"
    head = [lines[0], f".param vdd={vdd:g}"]
    head += [f".param {name}={value!r}" for name, value in (params or {}).items()]
    tail = [f".param {name}={value!r}" for name, value in (at or {}).items()]
    gmid.run_ngspice(folder, "\n".join(head + [subcircuit] + lines[1:-1] + tail + [".end"]) + "\n", KIT)
    return run_post(folder)


def cubic_hd_dbc(a: float, b: float, c: float = 0.0) -> tuple[float, float]:
    """HD2 and HD3 of y = a x + c x^2 + b x^3 for x = A sin, exactly: against the fundamental a A + 3 b A^3/4."""
    fundamental = a * AMPLITUDE_V + 3 * b * AMPLITUDE_V ** 3 / 4
    hd2 = abs(c) * AMPLITUDE_V ** 2 / 2 / fundamental
    hd3 = abs(b) * AMPLITUDE_V ** 3 / 4 / fundamental
    return (20 * math.log10(hd2) if hd2 else None), 20 * math.log10(hd3)


# ---- second method: a behavioural cubic of known HD3 ----

@pytest.mark.parametrize("a, b", [(1.0, 5e-3), (1.0, 0.05), (0.8, -4e-3)])
def test_cubic_hd3(a, b, tmp_path):
    expected = cubic_hd_dbc(a, b)[1]
    approximate = 20 * math.log10(abs(b) * AMPLITUDE_V ** 2 / (4 * a))
    code, figures, err = run_deck(tmp_path / "run", (CASES / "cubic.sp").read_text(),
                                  dict(cubic_a=a, cubic_b=b, square_c=0.0))
    assert code == 0, err
    print(f"a {a:g} b {b:g}: hd3_dbc {figures['hd3_dbc']:.4f}, exact {expected:.4f}, b A^2/(4a) {approximate:.4f}, "
          f"thd_dbc {figures['thd_dbc']:.4f}")
    assert figures["hd3_dbc"] == pytest.approx(expected, abs=AGREE_DB)
    assert figures["thd_dbc"] == pytest.approx(expected, abs=AGREE_DB)
    assert figures["fund_vpk"] == pytest.approx(a * AMPLITUDE_V + 3 * b * AMPLITUDE_V ** 3 / 4, rel=1e-4)
    assert figures["hd2_dbc"] < -200


def test_cubic_with_a_finer_step(tmp_path):
    # the 0.0007 dB left at 10 ns is the interpolation between time points
    expected = cubic_hd_dbc(1.0, 5e-3)[1]
    code, figures, err = run_deck(tmp_path / "run", (CASES / "cubic.sp").read_text(),
                                  dict(cubic_a=1.0, cubic_b=5e-3, square_c=0.0), at=dict(tran_tmax=2e-9))
    assert code == 0, err
    print(f"tran_tmax 2 ns: hd3_dbc {figures['hd3_dbc']:.5f}, exact {expected:.5f}")
    assert figures["hd3_dbc"] == pytest.approx(expected, abs=1e-4)


def test_square_and_cubic(tmp_path):
    # HD2 about -72 dBc and HD3 about -70 dBc together; the THD is their power sum
    a, b, c = 1.0, 5e-3, 1e-3
    hd2, hd3 = cubic_hd_dbc(a, b, c)
    code, figures, err = run_deck(tmp_path / "run", (CASES / "cubic.sp").read_text(),
                                  dict(cubic_a=a, cubic_b=b, square_c=c))
    assert code == 0, err
    print(f"hd2_dbc {figures['hd2_dbc']:.4f} exact {hd2:.4f}, hd3_dbc {figures['hd3_dbc']:.4f} exact {hd3:.4f}")
    assert figures["hd2_dbc"] == pytest.approx(hd2, abs=AGREE_DB)
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=AGREE_DB)
    thd = 10 * math.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10))
    assert figures["thd_dbc"] == pytest.approx(thd, abs=AGREE_DB)


# ---- the measurement's floor: linear stages through the same deck and post-script ----

def test_floor_resistor_divider(tmp_path):
    code, figures, err = run_deck(tmp_path / "run", (CASES / "divider.sp").read_text())
    assert code == 0, err
    print(f"divider: thd_dbc {figures['thd_dbc']:.1f}, source_thd_dbc {figures['source_thd_dbc']:.1f}, "
          f"gain_db {figures['gain_db']:.4f}")
    assert figures["thd_dbc"] < FLOOR_MAX_DBC
    assert figures["source_thd_dbc"] < FLOOR_MAX_DBC


def test_floor_linear_tow_thomas(tmp_path):
    """The Tow-Thomas with one-pole OTAs of the ac tests: the filter's poles, no nonlinearity."""
    code, figures, err = run_deck(tmp_path / "run", stand_in(ideal_values()))
    assert code == 0, err
    print(f"Tow-Thomas: thd_dbc {figures['thd_dbc']:.1f}, hd3_dbc {figures['hd3_dbc']:.1f}, "
          f"repeat_ppm {figures['repeat_ppm']:.3g}, gain_db {figures['gain_db']:.4f}")
    assert figures["thd_dbc"] < FLOOR_MAX_DBC


# ---- runs that must give no figure ----

def test_unsettled_stage_fails(tmp_path):
    code, figures, err = run_deck(tmp_path / "run", (CASES / "slow_pole.sp").read_text())
    assert code == 2 and figures == {}
    assert "not settled" in err


def test_deck_without_a_block_fails(tmp_path):
    with pytest.raises(gmid.SweepError):
        run_deck(tmp_path / "run", "")
    code, figures, err = run_post(tmp_path / "run")
    assert code == 2 and figures == {} and "no such file" in err
