"""boxbiq.passives against the kit's own numbers, and its failures: no ngspice, an ngspice error, too little
printed, a length past its limit."""

import os
import re
from pathlib import Path

import pytest

from boxbiq import passives

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def kit_text(file: str, section: str | None = None, subckt: str | None = None) -> str:
    """A kit model file, or one .LIB section or one subcircuit of it."""
    text = (KIT / file).read_text()
    if section is not None:
        text = re.search(rf"(?ms)^\.LIB {section}$(.*?)^\.ENDL", text).group(1)
    if subckt is not None:
        text = re.search(rf"(?ms)^\.subckt {subckt}\b(.*?)^\.ends", text).group(1)
    return text


def kit_param(file: str, name: str, section: str | None = None, subckt: str | None = None) -> float:
    """A number that the kit's model file sets."""
    return float(re.search(rf"(?i)\b{name}\s*=\s*([-+0-9.eE]+)", kit_text(file, section, subckt)).group(1))


def rppd_by_sheet(w: float, l: float) -> float:
    """The kit's sheet resistance over its effective width, and its head of rzspec / w at each end."""
    sheet = kit_param("cornerRES.lib", "rsh_rppd", "res_typ")
    head = kit_param("resistors_mod.lib", "rzspec", subckt="rppd")
    widen = float(re.search(r"weff=w\+([0-9.e-]+)", kit_text("resistors_mod.lib", subckt="rppd")).group(1))
    return sheet * l / (w + widen) + 2 * head / w


def cmim_by_area(side: float) -> float:
    area = kit_param("cornerCAP.lib", "cap_carea", "cap_typ")
    edge = kit_param("capacitors_mod.lib", "CJSW")
    return area * (side * 1e6) ** 2 + edge * 4 * side * 1e6


def test_known_sizes_give_the_kits_values(tmp_path):
    got = passives.simulate(tmp_path, {"a": (2e-6, 13.86e-6), "b": (1e-6, 106.77e-6)}, {"u": (28.81e-6, 28.81e-6)})
    print(f"rppd 2 x 13.86 um: {got['r_a']:.6g} ohm against {rppd_by_sheet(2e-6, 13.86e-6):.6g} ohm by sheet")
    assert got["r_a"] == pytest.approx(rppd_by_sheet(2e-6, 13.86e-6), rel=0.01)
    assert got["r_b"] == pytest.approx(rppd_by_sheet(1e-6, 106.77e-6), rel=0.01)
    print(f"cap_cmim 28.81 um square: {got['c_u']:.6g} F against {cmim_by_area(28.81e-6):.6g} F by area")
    assert got["c_u"] == pytest.approx(cmim_by_area(28.81e-6), rel=0.01)


def test_fit_gives_the_kits_sheet_and_head(tmp_path):
    fits = passives.fit([2e-6], tmp_path)
    line = fits.rppd[2e-6]
    sheet = kit_param("cornerRES.lib", "rsh_rppd", "res_typ")
    print(f"sheet {line.sheet_ohm:.5g} ohm/sq, head {line.head_ohm:.5g} ohm, "
          f"cap {fits.cmim.farad_per_m2 * 1e3:.5g} fF/um2")
    assert line.sheet_ohm == pytest.approx(sheet, rel=0.01)
    assert line.head_ohm == pytest.approx(2 * kit_param("resistors_mod.lib", "rzspec", subckt="rppd") / 2e-6, rel=0.01)
    assert fits.cmim.farad_per_m2 * 1e-12 == pytest.approx(kit_param("cornerCAP.lib", "cap_carea", "cap_typ"), rel=0.01)


def test_size_snaps_and_checks(tmp_path):
    sized = passives.size({"seg": (2e-6, 1826.24)}, {"unit": 1.25e-12}, tmp_path)
    seg, unit = sized.resistors["seg"], sized.caps["unit"]
    assert seg["l"] == pytest.approx(13.86e-6, abs=1e-12) and f"{seg['l']!r}" == "1.386e-05"
    assert seg["ohm"] == pytest.approx(1826.24, abs=0.7)
    assert unit["w"] == unit["l"] == pytest.approx(28.81e-6, abs=1e-12)
    assert unit["farad"] == pytest.approx(1.25e-12, rel=1e-3)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["check", "fit"]


def test_length_limit(tmp_path):
    fits = passives.fit([1e-6], tmp_path / "fit")
    ohm = fits.rppd[1e-6].ohm(120e-6)
    at = passives.place(fits, {"vcm": (1e-6, ohm)}, {}, tmp_path / "at", l_max={"vcm": 120e-6})
    assert at.resistors["vcm"]["l"] == pytest.approx(120e-6, abs=1e-12)
    past = fits.rppd[1e-6].ohm(120.01e-6)
    with pytest.raises(passives.CalibrationError, match="more than 0.00012 m"):
        passives.place(fits, {"vcm": (1e-6, past)}, {}, tmp_path / "past", l_max={"vcm": 120e-6})


def test_no_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(passives.CalibrationError, match="ngspice is not on PATH"):
        passives.simulate(tmp_path / "run", {"a": (2e-6, 10e-6)}, {})


def test_no_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(passives.CalibrationError, match="kit files missing"):
        passives.simulate(tmp_path / "run", {"a": (2e-6, 10e-6)}, {})
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(passives.CalibrationError, match="PDK_ROOT is not set"):
        passives.simulate(tmp_path / "run", {"a": (2e-6, 10e-6)}, {})


def test_ngspice_error_fails(tmp_path, monkeypatch):
    plain = passives.deck
    monkeypatch.setattr(passives, "deck", lambda *a: plain(*a).replace(".control", "Xbad r_a 0 nokit_device\n.control"))
    with pytest.raises(passives.CalibrationError, match="ngspice exited"):
        passives.simulate(tmp_path, {"a": (2e-6, 10e-6)}, {})


def test_a_figure_not_printed_fails(tmp_path, monkeypatch):
    plain = passives.deck
    monkeypatch.setattr(passives, "deck", lambda *a: plain(*a).replace("print r_b", ""))
    with pytest.raises(passives.CalibrationError, match="r_b = None"):
        passives.simulate(tmp_path, {"a": (2e-6, 10e-6), "b": (2e-6, 20e-6)}, {})


def test_committed_block_is_reproduced(tmp_path):
    """designs/lp1m.json's block from its own units and compensated values, without the gm/ID tables."""
    from boxbiq import block, design
    committed = design.load(Path(__file__).parents[1] / "designs" / "lp1m.json")
    made, _ = block.make(committed.units, committed.scaled.compensated, committed.block.generated_by, tmp_path)
    want, got = committed.block.model_dump(), made.model_dump()

    def flat(tree, where="block"):
        if isinstance(tree, dict):
            for key, value in tree.items():
                yield from flat(value, f"{where}.{key}")
        else:
            yield where, tree
    got_flat = dict(flat(got))
    for key, value in flat(want):
        if isinstance(value, float):
            assert got_flat[key] == pytest.approx(value, rel=1e-9), key
        else:
            assert got_flat[key] == value, key
    assert set(got_flat) == set(dict(flat(want)))


def test_block_without_ngspice_fails(tmp_path, monkeypatch):
    from boxbiq import block, design
    committed = design.load(Path(__file__).parents[1] / "designs" / "lp1m.json")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(passives.CalibrationError, match="ngspice is not on PATH"):
        block.make(committed.units, committed.scaled.compensated, "test", tmp_path / "runs")
