"""GB and current of one OTA position from the rows it sets."""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from typing import Callable

from boxbiq.ota.size import M_MAX, Budget, Sizing, SizingError, size

# Miller capacitors tried for each position; GB follows from the floors for each
CC_CANDIDATES_F = (0.5e-12, 0.75e-12, 1.0e-12)
GBN_START = 20.0          # GB over f0 of the first try; every floor only raises it
STEPS_MAX = 8
STEP_GROWTH_MAX = 3.0
REFINE_STEPS = 4          # halvings of the last GB step in log, back down towards the floor


@dataclass
class Floors:
    """What the position must hold, as functions of a sizing's per-corner figures."""
    drift: Callable[[dict], dict]       # {corner: GB} -> {corner: (f0 shift %, Q shift %)}
    f0_allow_pct: float
    q_allow_pct: float
    noise: Callable[[dict], dict]       # {corner: figures} -> {corner: this OTA's output noise, V^2}
    noise_allow_v2: dict                # {corner: V^2}
    thd: Callable[[dict], dict]         # {corner: figures} -> {corner: this OTA's THD, dBc}
    thd_max_dbc: float


@dataclass
class Trial:
    cc_f: float
    gb_hz: float
    i2_min_a: float
    needs: dict                          # floor: factor by which it asks for more (<= 1 holds)
    idd_a: float = math.nan             # at the corner that draws most
    refused: str = ""


@dataclass
class Choice:
    sizing: Sizing
    cc_f: float
    gb_hz: float
    idd_a: float
    decided_by: str
    trials: list = field(default_factory=list)


def needs(sized: Sizing, floors: Floors) -> dict:
    """Each floor's factor: above 1 it asks for that much more GB (or second-stage current, class_a)."""
    figures = sized.checked
    drift = floors.drift({c: f.gb_hz for c, f in figures.items()})
    f0_worst = max(abs(f0) for f0, _ in drift.values())
    q_worst = max(abs(q) for _, q in drift.values())
    noise = floors.noise(figures)
    thd = floors.thd(figures)
    return {
        "drift": max(f0_worst / floors.f0_allow_pct, q_worst / floors.q_allow_pct),
        "noise": max(noise[c] / floors.noise_allow_v2[c] for c in noise),
        "thd": 10 ** ((max(thd.values()) - floors.thd_max_dbc) / 20),
        "class_a": max(f.i_load_pk_a / f.i2_a for f in figures.values()) / M_MAX,
    }


def least_current(trials: list) -> Trial | None:
    """The held trial that draws least; equal currents go to the smaller Cc."""
    held = [t for t in trials if not t.refused and all(v <= 1 for v in t.needs.values())]
    return min(held, key=lambda t: (t.idd_a, t.cc_f)) if held else None


def choose(tables, loads, floors: Floors, f0_hz: float, corners=("tt", "ss", "ff", "sf", "fs"),
           budget: Budget | None = None, cc_candidates=CC_CANDIDATES_F, echo=lambda line: None) -> Choice:
    """The least current that holds every floor, over the Cc candidates; each sizing places its margin at 60 to
    65 deg where the second stage's current is free, and above where a floor holds that current."""
    budget = budget or Budget()
    trials, kept = [], {}

    def attempt(cc, gb, i2_min):
        trial = Trial(cc, gb, i2_min, {})
        trials.append(trial)
        try:
            sized = size(tables, loads, corners, replace(budget, gb_hz=gb, cc_f=cc, i2_min_a=i2_min))
            trial.needs = needs(sized, floors)
        except SizingError as error:
            trial.refused = str(error)
            echo(f"Cc {cc * 1e12:.2f} pF, GB {gb / 1e6:.1f} MHz: refused: {error}")
            return trial, None
        trial.idd_a = max(f.idd_a for f in sized.checked.values())
        echo(f"Cc {cc * 1e12:.2f} pF, GB {gb / 1e6:.1f} MHz, second stage {sized.design['i2_a'] * 1e6:.1f} uA: "
             f"{trial.idd_a * 1e3:.4f} mA; " + ", ".join(f"{k} {v:.3f}" for k, v in trial.needs.items()))
        return trial, sized

    for cc in cc_candidates:
        gb, i2_min, decided = GBN_START * f0_hz, budget.i2_min_a, "none (the least GB tried)"
        gb_short = None        # the highest GB that a floor other than class A found short
        for _ in range(STEPS_MAX):
            trial, sized = attempt(cc, gb, i2_min)
            if sized is None:
                break
            if all(v <= 1 for v in trial.needs.values()):
                kept[id(trial)] = (sized, decided)
                # back down towards the floor that decided
                for _ in range(REFINE_STEPS if gb_short else 0):
                    mid = math.sqrt(gb_short * gb)
                    trial, sized = attempt(cc, mid, i2_min)
                    if sized is not None and all(v <= 1 for v in trial.needs.values()):
                        kept[id(trial)] = (sized, decided)
                        gb = mid
                    else:
                        gb_short = mid
                break
            if trial.needs["class_a"] > 1:
                i2_min = sized.design["i2_a"] * trial.needs["class_a"] * 1.02
                decided = "class_a"
            raise_by = {k: v for k, v in trial.needs.items() if k != "class_a" and v > 1}
            if raise_by:
                decided = max(raise_by, key=raise_by.get)
                gb_short = gb
                gb *= min(raise_by[decided] * 1.02, STEP_GROWTH_MAX)
        else:
            trials[-1].refused = trials[-1].refused or f"no sizing held every floor in {STEPS_MAX} steps"
    best = least_current(trials)
    if best is None:
        last = "; ".join(f"Cc {t.cc_f * 1e12:.2f} pF: {t.refused or 'floors ' + str({k: round(v, 3) for k, v in t.needs.items()})}"
                         for t in trials if t.refused)
        raise SizingError(f"no Cc of {', '.join(f'{c * 1e12:g}' for c in cc_candidates)} pF holds every floor ({last})")
    sized, decided = kept[id(best)]
    return Choice(sizing=sized, cc_f=best.cc_f, gb_hz=best.gb_hz, idd_a=best.idd_a, decided_by=decided, trials=trials)
