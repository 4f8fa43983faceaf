"""The ota_char benches' values in the bench include, and the decks that read them."""

import json
import re
from pathlib import Path

import pytest

from boxbiq.netlist import SizingError, render_bench_include

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "tests" / "cases" / "design" / "lp1m_two.json"
DECKS = {"ota1": ROOT / "benches" / "ota_char1.sp", "ota2": ROOT / "benches" / "ota_char2.sp"}
CONTROL = ROOT / "benches" / "ota_char_control.inc"


def params(text):
    return {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith(".param ")}


def changed(tmp_path, edit):
    design = json.loads(DESIGN.read_text())
    edit(design)
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    return path


def test_include_holds_the_compensated_elements_load_and_wiring():
    design = json.loads(DESIGN.read_text())
    compensated = design["scaled"]["compensated"]
    got = params(render_bench_include(DESIGN))
    print(got)
    want = {f"ota_{name.lower()}": compensated[name] for name in ("Rin", "R12", "Rq", "C1", "R21", "C2")}
    want |= {"ota_cload": design["loads"]["c_load_f"], "ota_rload": design["loads"]["r_diff_ohm"],
             "ota1_cwire": design["ota"]["ota1"]["filter_loads"]["c_wire_f"],
             "ota2_cwire": design["ota"]["ota2"]["filter_loads"]["c_wire_f"]}
    for name, value in want.items():
        assert got[name] == pytest.approx(value, rel=1e-11), name


def test_each_position_takes_its_own_wiring(tmp_path):
    def more_wiring(design):
        design["ota"]["ota2"]["filter_loads"]["c_wire_f"] = 0.7e-12
    got = params(render_bench_include(changed(tmp_path, more_wiring)))
    assert (got["ota1_cwire"], got["ota2_cwire"]) == (0.45e-12, 0.7e-12)


@pytest.mark.parametrize("position", ["ota1", "ota2"])
@pytest.mark.parametrize("value", ["missing", None, -1e-15, float("nan"), float("inf")])
def test_wiring_that_is_not_a_capacitance_is_refused(position, value, tmp_path):
    def edit(design):
        loads = design["ota"][position]["filter_loads"]
        if value == "missing":
            del loads["c_wire_f"]
        else:
            loads["c_wire_f"] = value
    path = changed(tmp_path, edit)
    with pytest.raises(SizingError, match=rf"ota\.{position}\.filter_loads\.c_wire_f"):
        render_bench_include(path)


@pytest.mark.parametrize("edit, says", [
    (lambda design: design["scaled"]["compensated"].pop("C2"), "scaled.compensated: no C2"),
    (lambda design: design["scaled"].update(compensated=None), "scaled.compensated: none"),
    (lambda design: design.update(loads=None), "loads: none"),
    (lambda design: design.update(ota=None), "no OTA sizing"),
])
def test_a_design_without_what_the_benches_read_is_refused(edit, says, tmp_path):
    with pytest.raises(SizingError, match=re.escape(says)):
        render_bench_include(changed(tmp_path, edit))


@pytest.mark.parametrize("position", ["ota1", "ota2"])
def test_every_value_a_deck_reads_is_in_the_include(position):
    deck = DECKS[position].read_text()
    defined = set(params(render_bench_include(DESIGN))) | set(params(deck)) | {"vdd"}
    read = set(re.findall(r"\{(\w+)", deck))
    print(position, sorted(read))
    assert read <= defined, read - defined
    assert f"{position}_cwire" in read and ({"ota1_cwire", "ota2_cwire"} - {f"{position}_cwire"}).isdisjoint(read)


@pytest.mark.parametrize("position", ["ota1", "ota2"])
def test_the_dut_and_the_open_loop_instance_are_the_positions_cell(position):
    deck = DECKS[position].read_text()
    cells = {line.split()[0]: line.split()[-1] for line in deck.splitlines() if line.startswith("X")}
    assert cells["Xdut"] == cells["Xol"] == f"lp1m_{position}"
    assert deck.splitlines()[0].startswith(f"ota_char{position[-1]}: ")
    assert ".include benches/ota_char_control.inc" in deck


def test_the_shared_control_block_prints_the_rows_figures():
    text = CONTROL.read_text()
    assert text.count(".control") == 1 and text.count(".endc") == 1
    for figure in ("idd_ma", "gbw_mhz", "dc_gain_db", "pm_dm_deg", "pm_cm_deg", "ugf_dm_mhz", "ugf_cm_mhz"):
        assert re.search(rf"(?m)^print .*\b{figure}\b", text), figure

