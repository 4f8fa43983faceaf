"""Layout input of the rules"""

import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rules"))

import layout_input  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rules"


def test_kit_layers_resolve():
    found = layout_input.resolve(["Activ", "pSD", "NWell", "GatPoly", "Metal1", "TopMetal2"])
    assert found == {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "GatPoly": (5, 0), "Metal1": (8, 0),
                     "TopMetal2": (134, 0)}


def test_a_layer_missing_from_the_map_fails():
    with pytest.raises(layout_input.RuleInputError, match="Activ.drawing is not in the layer map"):
        layout_input.resolve(["Metal1", "Activ"], CASES / "metal1_only.lyp")


def test_a_missing_map_fails(tmp_path):
    with pytest.raises(layout_input.RuleInputError, match="layer map"):
        layout_input.resolve(["Metal1"], tmp_path / "none.lyp")


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(layout_input.RuleInputError, match="no such GDS"):
        layout_input.read_gds(tmp_path / "lp1m.gds")
    with pytest.raises(layout_input.RuleInputError, match="not a readable GDS"):
        layout_input.read_gds(CASES / "garbled_gds.txt", "garbled_gds")


def test_another_top_cell_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("other")
    path = tmp_path / "lp1m.gds"
    layout.write(str(path))
    with pytest.raises(layout_input.RuleInputError, match="expected \\['lp1m'\\]"):
        layout_input.read_gds(path)
    read, top = layout_input.read_gds(path, "other")
    assert top.name == "other"
