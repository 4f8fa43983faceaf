"""The ota_fd template renders each OTA cell from its own sizing, lp1m places both, and a sizing it can't trust
is refused."""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from boxbiq.netlist import SizingError, load_sizing, render

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
DESIGN = ROOT / "tests" / "cases" / "design" / "lp1m_two.json"     # two OTA sizings that differ
HAND = ROOT / "tests" / "cases" / "sizing" / "hand_sizing.toml"

# Each device of the template and the sizing group it takes its size from.
GROUP = {"MB1": "mb1", "MB2": "mb2", "MB3": "mb3", "MT": "mt", "M1": "m12", "M2": "m12", "M3": "m34", "M4": "m34",
         "M5": "m56", "M6": "m56", "M7": "m78", "M8": "m78", "MCT": "mct", "M9": "m910", "M10": "m910",
         "M11": "m1112", "M12": "m1112", "CC1": "cc", "CC2": "cc", "CS1": "cs", "CS2": "cs",
         "RZ1": "rz", "RZ2": "rz", "RS1": "rs", "RS2": "rs"}


def devices(text):
    """{name: (model, {param: value})} of every X line in the subcircuit."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=") for word in words if "=" in word)
            model = [word for word in words if "=" not in word][-1]
            found[words[0][1:]] = (model, {key: float(value) for key, value in params.items()})
    return found


@pytest.mark.parametrize("cell", ["lp1m_ota1", "lp1m_ota2"])
def test_renders_every_size_given(cell):
    sizing = load_sizing(DESIGN, cell)
    got = devices(render("ota_fd.spice.j2", sizing, str(DESIGN)))
    assert set(got) == set(GROUP)
    for name, group in GROUP.items():
        model, params = got[name]
        table = "mos" if group in sizing["mos"] else "res" if group in sizing["res"] else "cap"
        size = sizing[table][group]
        if table == "mos":
            assert model == f"sg13_hv_{size['kind']}"
            assert params["ng"] == size["ng"]
        else:
            assert model == {"res": "rppd", "cap": "cap_cmim"}[table]
        for key in ("w", "l"):
            assert params[key] == pytest.approx(size[key], rel=1e-6), (name, key)


@pytest.mark.parametrize("cell", ["lp1m_ota1", "lp1m_ota2"])
def test_ports_in_order_and_sense_pins_apart(cell):
    text = render("ota_fd.spice.j2", load_sizing(DESIGN, cell), str(DESIGN))
    assert re.search(rf"(?m)^\.subckt {cell} VDD VSS INP INN OUTP OUTN SNSP SNSN VCM IBIAS$", text)
    assert re.search(rf"(?m)^\.ends {cell}$", text)
    # The CMFB senses through its own pins, so that a bench can break the common-mode loop there.
    assert not re.search(r"(?m)^XRS\d (OUTP|OUTN) ", text)


def test_a_changed_size_moves_the_netlist(tmp_path):
    changed = tmp_path / "changed.toml"
    doubled = re.sub(r"(?m)^(m56\s*=.*?w = )([0-9.e+-]+)", lambda m: m[1] + repr(float(m[2]) * 2), HAND.read_text())
    changed.write_text(doubled)
    before = devices(render("ota_fd.spice.j2", load_sizing(HAND), "a"))["M5"][1]["w"]
    after = devices(render("ota_fd.spice.j2", load_sizing(changed), "b"))["M5"][1]["w"]
    assert after == pytest.approx(2 * before)


def test_shortest_gate_is_accepted():
    assert load_sizing(CASES / "edge_gate.toml")["mos"]["m12"]["l"] == 0.45e-6


@pytest.mark.parametrize("case, says", [
    ("garbled.toml", "not TOML"),
    ("missing_device.toml", "missing m12"),
    ("short_gate.toml", "mos.m12.l: 4.49e-07 is outside"),
    ("thin_finger.toml", "mos.m56.w: 1.16e-06 is outside"),
    ("ng_65.toml", "mos.m78.ng: 65 is not a whole number"),
    ("ng_text.toml", "mos.m12.ng: '12' is not a whole number"),
    ("narrow_rppd.toml", "res.rz.w: 4.9e-07 is outside"),
    ("small_cmim.toml", "cap.cs.l: 1.13e-06 is outside"),
    ("nan_cap.toml", "cap.cc.w: nan is not a finite number"),
    ("nokit.toml", "kit 'nokit'"),
    ("no_such_file.toml", "no such sizing file"),
])
def test_bad_sizing_is_refused(case, says):
    with pytest.raises(SizingError, match=re.escape(says)):
        load_sizing(CASES / case)


@pytest.mark.parametrize("case", ["garbled.toml", "nokit.toml", "no_such_file.toml"])
def test_command_fails_and_writes_nothing(case, tmp_path):
    out = tmp_path / "ota_fd.spice"
    done = subprocess.run([sys.executable, "-m", "boxbiq.netlist", str(CASES / case), str(out)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert done.stderr.startswith("error: ")
    assert not out.exists() and not list(tmp_path.iterdir())


@pytest.mark.parametrize("cell", ["lp1m_ota1", "lp1m_ota2"])
def test_input_pair_is_large_enough(cell):
    """Design review R9: each PMOS of the input pair at least 36 um2, for its 1/f noise from 10 kHz."""
    pair = load_sizing(DESIGN, cell)["mos"]["m12"]
    assert pair["kind"] == "pmos"
    assert pair["w"] * pair["l"] >= 36e-12


@pytest.mark.parametrize("case, says", [
    (ROOT / "tests" / "cases" / "design" / "tow_thomas_lp.json", "no OTA sizing"),   # synth only: ota is null
    (ROOT / "tests" / "cases" / "design" / "garbled.json", "not JSON"),
])
def test_design_json_without_a_sizing_is_refused(case, says):
    with pytest.raises(SizingError, match=says):
        load_sizing(case, "lp1m_ota1")


@pytest.mark.parametrize("position", ["ota1", "ota2"])
def test_design_json_sizing_is_checked_like_a_file(position, tmp_path):
    design = json.loads(DESIGN.read_text())
    design["ota"][position]["sizing"]["mos"]["m12"]["l"] = 0.449e-6
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(design))
    other = {"ota1": "ota2", "ota2": "ota1"}[position]
    with pytest.raises(SizingError, match=rf"ota\.{position}\.sizing: mos\.m12\.l"):
        load_sizing(bad, position)
    assert load_sizing(bad, other)["mos"]["m12"]["l"] == 0.5e-6


# ---------------------------------------------------------------- one cell a position

def test_each_cell_renders_its_own_positions_sizing():
    """The case's OTA2 has Cc at 0.8 of OTA1's side and m56 1.5 times wider; every other size is the same."""
    design = json.loads(DESIGN.read_text())
    got = {cell: devices(netlist_of(cell)) for cell in ("lp1m_ota1", "lp1m_ota2")}
    for cell, found in got.items():
        sizing = design["ota"][cell[-4:]]["sizing"]
        assert found["CC1"][1]["w"] == pytest.approx(sizing["cap"]["cc"]["w"], rel=1e-6)
        assert found["M5"][1]["w"] == pytest.approx(sizing["mos"]["m56"]["w"], rel=1e-6)
    one, two = got["lp1m_ota1"], got["lp1m_ota2"]
    changed = sorted(name for name in one if one[name] != two[name])
    print(f"devices that differ between the two cells: {changed}")
    assert changed == ["CC1", "CC2", "M5", "M6"]
    assert two["CC1"][1]["w"] == pytest.approx(0.8 * one["CC1"][1]["w"], rel=1e-3)
    assert two["M5"][1]["w"] == pytest.approx(1.5 * one["M5"][1]["w"], rel=1e-3)


@pytest.mark.parametrize("name, cell", [("lp1m_ota1", "lp1m_ota1"), ("ota1", "lp1m_ota1"),
                                        ("lp1m_ota2", "lp1m_ota2"), ("ota2", "lp1m_ota2")])
def test_a_cell_or_its_position_names_the_sizing(name, cell):
    assert load_sizing(DESIGN, name)["cell"] == cell


@pytest.mark.parametrize("name, says", [
    (None, "name the cell (lp1m_ota1, lp1m_ota2)"),
    ("ota_fd", "OTA 'ota_fd': the OTA cells are lp1m_ota1, lp1m_ota2"),
    ("ota3", "OTA 'ota3'"),
    ("lp1m", "OTA 'lp1m'"),
])
def test_a_design_json_needs_an_ota_cell(name, says):
    with pytest.raises(SizingError, match=re.escape(says)):
        load_sizing(DESIGN, name)


@pytest.mark.parametrize("position", ["ota1", "ota2"])
def test_a_missing_position_is_refused(position, tmp_path):
    design = json.loads(DESIGN.read_text())
    del design["ota"][position]
    path = tmp_path / "one.json"
    path.write_text(json.dumps(design))
    says = rf"no OTA sizing for {position} in this design \(ota\.{position}\.sizing\)"
    with pytest.raises(SizingError, match=says):
        load_sizing(path, f"lp1m_{position}")


@pytest.mark.parametrize("position, written", [("ota1", "lp1m_ota2"), ("ota2", "lp1m_ota1"), ("ota1", "ota_fd"),
                                               ("ota2", None)])
def test_a_sizing_of_another_cell_is_refused(position, written, tmp_path):
    design = json.loads(DESIGN.read_text())
    sizing = design["ota"][position]["sizing"]
    if written is None:
        del sizing["cell"]
    else:
        sizing["cell"] = written
    path = tmp_path / "swapped.json"
    path.write_text(json.dumps(design))
    says = rf"ota\.{position}\.sizing\.cell: '{written or 'ota_fd'}', not 'lp1m_{position}'"
    with pytest.raises(SizingError, match=says):
        load_sizing(path, position)


def test_the_old_single_sizing_is_refused(tmp_path):
    design = json.loads(DESIGN.read_text())
    design["ota"] = design["ota"]["ota1"]
    path = tmp_path / "old.json"
    path.write_text(json.dumps(design))
    with pytest.raises(SizingError, match=r"no OTA sizing for ota1 in this design"):
        load_sizing(path, "ota1")


def test_a_toml_sizing_keeps_its_own_cell():
    assert load_sizing(HAND)["cell"] == load_sizing(HAND, "ota_fd")["cell"] == "ota_fd"
    with pytest.raises(SizingError, match="cell 'ota_fd', not the 'lp1m_ota1' asked for"):
        load_sizing(HAND, "lp1m_ota1")


def test_command_needs_the_cell_of_a_design(tmp_path):
    out = tmp_path / "ota.spice"
    done = subprocess.run([sys.executable, "-m", "boxbiq.netlist", str(DESIGN), str(out)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "name the cell" in done.stderr and not out.exists(), done.stderr
    done = subprocess.run([sys.executable, "-m", "boxbiq.netlist", str(DESIGN), str(out), "--cell", "lp1m_ota2"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == netlist_of("lp1m_ota2")


def netlist_of(cell, path=DESIGN):
    from boxbiq.netlist import netlist
    return netlist(cell, path)


# lp1m: each instance prefix of the template and the block entry it is drawn from
STRINGS = {"RINP": "rin", "RINN": "rin", "RQP": "rq", "RQN": "rq", "R12P": "r12", "R12N": "r12",
           "R21P": "r21", "R21N": "r21", "RVH": "vcm", "RVL": "vcm"}
BANKS = {"C1P": "c1", "C1N": "c1", "C2P": "c2", "C2N": "c2"}
ENDS = {"RINP": ("INP", "a1n"), "RINN": ("INN", "a1p"), "RQP": ("o1p", "a1n"), "RQN": ("o1n", "a1p"),
        "R12P": ("OUTN", "a1n"), "R12N": ("OUTP", "a1p"), "R21P": ("o1p", "a2n"), "R21N": ("o1n", "a2p"),
        "RVH": ("VDD", "vcm"), "RVL": ("vcm", "VSS")}
KIT_DEVICES = {"rppd", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"}


def lp1m_lines(text):
    """(name, nodes, model, params) of every instance line of the lp1m subcircuit."""
    body = re.search(r"(?ms)^\.subckt lp1m .*?$(.*?)^\.ends lp1m$", text).group(1)
    found = []
    for line in body.splitlines():
        if line.startswith("X"):
            words = line.split()
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words if "=" in word)
            found.append((words[0][1:], plain[:-1], plain[-1], params))
    return found


def lp1m_text(path=DESIGN):
    from boxbiq.netlist import netlist
    return netlist("lp1m", path)


def test_lp1m_has_the_designs_units():
    block = json.loads(DESIGN.read_text())["block"]
    lines = lp1m_lines(lp1m_text())
    names = [name for name, *_ in lines]
    assert len(names) == len(set(names))
    for prefix, key in STRINGS.items():
        size = block["vcm"] if key == "vcm" else block["res"][key]
        segments = [line for line in lines if re.fullmatch(rf"{prefix}\d+", line[0])]
        assert len(segments) == size["segments"], prefix
    for prefix, key in BANKS.items():
        units = [line for line in lines if re.fullmatch(rf"{prefix}\d+", line[0])]
        assert len(units) == block["cap"][key]["units"], prefix
    counted = sum(block["res"][STRINGS[p]]["segments"] for p in STRINGS if STRINGS[p] != "vcm") \
        + 2 * block["vcm"]["segments"] + sum(block["cap"][BANKS[p]]["units"] for p in BANKS)
    print(f"lp1m: {len(lines)} instances, {counted} of them rppd segments and cap_cmim units")
    assert len(lines) == counted + 2 + 5       # two OTAs and five bias devices


def test_lp1m_segments_chain_at_their_resistors_size():
    block = json.loads(DESIGN.read_text())["block"]
    lines = lp1m_lines(lp1m_text())
    for prefix, key in STRINGS.items():
        size = block["vcm"] if key == "vcm" else block["res"][key]
        segments = sorted((line for line in lines if re.fullmatch(rf"{prefix}\d+", line[0])),
                          key=lambda line: int(line[0][len(prefix):]))
        for _, nodes, model, params in segments:
            assert model == "rppd" and nodes[2] == "VSS" and params["b"] == "0"
            assert float(params["l"]) == pytest.approx(size["l"], rel=1e-6), prefix
            assert float(params["w"]) == pytest.approx(size["w"], rel=1e-6), prefix
        # one series path from one end to the other
        path = [segments[0][1][0]] + [nodes[1] for _, nodes, _, _ in segments]
        assert all(a[1][1] == b[1][0] for a, b in zip(segments, segments[1:]))
        assert (path[0], path[-1]) == ENDS[prefix]
    unit = block["cap_unit"]
    for name, nodes, model, params in lines:
        if model == "cap_cmim":
            assert (float(params["w"]), float(params["l"])) == pytest.approx((unit["w"], unit["l"]), rel=1e-6)


def test_lp1m_ports_devices_and_no_multiplier():
    text = lp1m_text()
    assert re.search(r"(?m)^\.subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS$", text)
    lines = lp1m_lines(text)
    models = {model for _, _, model, _ in lines}
    assert models <= KIT_DEVICES | {"lp1m_ota1", "lp1m_ota2"}, models - KIT_DEVICES
    assert not [name for name, _, _, params in lines if "m" in params]
    assert not re.search(r"(?im)^[RCLEFGHVIB]", re.search(r"(?ms)^\.subckt lp1m.*?^\.ends", text).group(0))
    otas = [(name, model, nodes) for name, nodes, model, _ in lines if model not in KIT_DEVICES]
    assert otas == [("OTA1", "lp1m_ota1", ["VDD", "VSS", "a1p", "a1n", "o1p", "o1n", "o1p", "o1n", "vcm", "ib1"]),
                    ("OTA2", "lp1m_ota2", ["VDD", "VSS", "a2p", "a2n", "OUTP", "OUTN", "OUTP", "OUTN", "vcm", "ib2"])]


def test_lp1m_counts_follow_the_design(tmp_path):
    design = json.loads(DESIGN.read_text())
    design["units"]["counts"]["Rq"] = 7
    design["block"]["res"]["rq"]["segments"] = 7
    changed = tmp_path / "seven.json"
    changed.write_text(json.dumps(design))
    lines = lp1m_lines(lp1m_text(changed))
    assert len([line for line in lines if re.fullmatch(r"RQP\d+", line[0])]) == 7


@pytest.mark.parametrize("case, says", [
    (ROOT / "tests" / "cases" / "design" / "tow_thomas_lp.json", "no block section"),
    (ROOT / "tests" / "cases" / "design" / "garbled.json", "not JSON"),
    (ROOT / "tests" / "cases" / "design" / "no_such.json", "no such design file"),
])
def test_lp1m_without_a_block_is_refused(case, says, tmp_path):
    from boxbiq.netlist import SizingError
    with pytest.raises(SizingError, match=says):
        lp1m_text(case)
    out = tmp_path / "lp1m.spice"
    done = subprocess.run([sys.executable, "-m", "boxbiq.netlist", str(case), str(out), "--cell", "lp1m"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and done.stderr.startswith("error: ") and says in done.stderr, done.stderr
    assert not list(tmp_path.iterdir())


def test_lp1m_garbled_block_names_the_key(tmp_path):
    from boxbiq.netlist import SizingError
    design = json.loads(DESIGN.read_text())
    del design["block"]["vcm"]["segments"]
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(design))
    with pytest.raises(SizingError, match=r"block\.vcm\.segments: Field required"):
        lp1m_text(bad)


def test_lp1m_operating_point(tmp_path):
    """One .op at tt, 27 C: inputs at VDD/2, 10 uA into IBIAS from VDD, 1 pF on each output and 20k across.
    The outputs sit at the OTAs' own output common mode, near VDD/2, and VDD draws about 0.7 mA."""
    import os

    from boxbiq.netlist import netlist, write_atomic
    from boxbiq.ota import gmid

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for cell in ("lp1m_ota1", "lp1m_ota2"):
        write_atomic(tmp_path / f"{cell}.spice", netlist(cell, DESIGN))
    write_atomic(tmp_path / "lp1m.spice", netlist("lp1m", DESIGN))
    models = kit / "models"
    deck = "\n".join([
        "lp1m operating point at tt",
        f".lib {models / 'cornerMOShv.lib'} mos_tt", f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        f".include {tmp_path / 'lp1m_ota1.spice'}", f".include {tmp_path / 'lp1m_ota2.spice'}",
        f".include {tmp_path / 'lp1m.spice'}", ".temp 27",
        "Vdd vdd 0 3.3", "Vinp inp 0 1.65", "Vinn inn 0 1.65", "Iib vdd ib 10u",
        "Xdut vdd 0 inp inn outp outn ib lp1m", "Clp outp 0 1p", "Cln outn 0 1p", "Rl outp outn 20k",
        ".control", "set num_threads=1", "set rndseed=1", "op",
        "let idd_ma = -i(vdd)*1e3", "let vop_v = v(outp)", "let von_v = v(outn)", "let vcm_v = v(xdut.vcm)",
        "let vo1p_v = v(xdut.o1p)", "let vo1n_v = v(xdut.o1n)",
        "let ib1_ua = @n.xdut.xmbp1.nsg13_hv_pmos[ids]*1e6", "let ib2_ua = @n.xdut.xmbp2.nsg13_hv_pmos[ids]*1e6",
        "print idd_ma vop_v von_v vcm_v vo1p_v vo1n_v ib1_ua ib2_ua", ".endc", ".end", ""])
    got = gmid.figures(gmid.run_ngspice(tmp_path / "run", deck, kit))
    print(", ".join(f"{name} = {value:.5g}" for name, value in sorted(got.items())))
    assert set(got) >= {"idd_ma", "vop_v", "von_v", "vcm_v", "vo1p_v", "vo1n_v", "ib1_ua", "ib2_ua"}
    assert got["vcm_v"] == pytest.approx(1.65, abs=5e-3)
    for name in ("vop_v", "von_v", "vo1p_v", "vo1n_v"):
        assert got[name] == pytest.approx(1.65, abs=0.05), name
    assert got["vop_v"] - got["von_v"] == pytest.approx(0, abs=1e-3)
    assert 0.6 < got["idd_ma"] < 0.8
    # each OTA's copy of IBIAS; MBN2 and MBP1 sit at a larger VDS than their diodes
    assert got["ib1_ua"] == pytest.approx(got["ib2_ua"], rel=1e-6) and 9.5 < got["ib1_ua"] < 11.5


def test_block_read_with_json_alone_is_the_checked_one():
    from boxbiq.netlist import SizingError, load_block, read_block
    assert read_block(DESIGN) == load_block(DESIGN)
    for case, says in (("tow_thomas_lp.json", "no block section"), ("garbled.json", "not a readable JSON"),
                       ("no_such.json", "no such design file")):
        with pytest.raises(SizingError, match=says):
            read_block(ROOT / "tests" / "cases" / "design" / case)
