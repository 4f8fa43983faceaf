"""Tests of scripts/device_figures.py."""

from __future__ import annotations

import functools
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from boxbiq.netlist import load_sizing

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "device_figures.py"
HAND = ROOT / "tests" / "cases" / "sizing" / "hand_sizing.toml"
CASES = ROOT / "tests" / "cases" / "sizing"


def needs_kit(test):
    """A test that runs ngspice on the kit's models: without them it fails (a check that can't run is no pass)."""
    @functools.wraps(test)
    def run(*args, **kwargs):
        assert os.environ.get("PDK_ROOT") and shutil.which("ngspice"), \
            "PDK_ROOT or ngspice is missing: this test can't run, so it fails"
        return test(*args, **kwargs)
    return run


def script_module():
    spec = importlib.util.spec_from_file_location("device_figures", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module     # its dataclasses look their module up while it loads
    spec.loader.exec_module(module)
    return module


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          timeout=120, cwd=ROOT)


def rows(stdout: str) -> dict:
    """{device: {column: text}} of the transistor table."""
    lines = stdout.splitlines()
    k = next(i for i, line in enumerate(lines) if line.startswith("device"))
    head = re.split(r"\s{2,}", lines[k].strip())
    assert set(lines[k + 1]) == {"-"}
    out = {}
    for line in lines[k + 2:]:
        if not line.strip():
            break
        cells = line.split()
        assert len(cells) == len(head), line
        out[cells[0]] = dict(zip(head, cells))
    return out


@pytest.fixture(scope="module")
def tt():
    done = run()
    assert done.returncode == 0, done.stderr
    return done.stdout


@needs_kit
def test_every_device_at_tt(tt):
    sizing = load_sizing(HAND)
    table = rows(tt)
    op = script_module().OPERATING_POINT
    assert list(table) == list(sizing["mos"])
    for name, row in table.items():
        dev = sizing["mos"][name]
        assert row["kind"] == dev["kind"]
        assert row["w/l/ng (um)"] == f"{dev['w'] * 1e6:g}/{dev['l'] * 1e6:g}/{dev['ng']}"
        assert float(row["Id (uA)"]) == pytest.approx(op[name].id * 1e6, abs=0.01)
        for column in ("Vgs (V)", "Vds (V)", "gm (mS)", "gm/Id", "gds (uS)", "Cgg (fF)", "Cdd (fF)", "Vdsat (V)"):
            assert float(row[column]) > 0, (name, column)
        # check the columns against each other
        assert float(row["gm/Id"]) == pytest.approx(float(row["gm (mS)"]) * 1e3 / float(row["Id (uA)"]), rel=2e-3)
        assert float(row["ro (kOhm)"]) == pytest.approx(1e3 / float(row["gds (uS)"]), rel=2e-3)
    for name in list(sizing["res"]) + list(sizing["cap"]):
        assert re.search(rf"^{name}\s+(rppd|cap_cmim)\s.*\b[RC] = [0-9.]+ (kOhm|pF|fF)$", tt, re.M), name
    # check a diode and the two pairs with their bulk at VDD
    assert table["mb1"]["Vds (V)"] == table["mb1"]["Vgs (V)"]
    assert float(table["m12"]["Vsb (V)"]) > 0.3 and float(table["m910"]["Vsb (V)"]) > 0.3


@needs_kit
def test_gm_id_against_finite_difference(tt):
    """PSP's gm/Id against dId/dVgs over +-5 mV in the same ngspice run, within 2 %: a factor of 2 or a
    wrong sign in either is caught."""
    for name, row in rows(tt).items():
        psp, fd = float(row["gm/Id"]), float(row["gm/Id fd"])
        assert fd > 0, name
        assert psp == pytest.approx(fd, rel=0.02), name
    # tell the weak-inversion pair from a strong-inversion bias device
    table = rows(tt)
    assert 14 < float(table["m12"]["gm/Id fd"]) < 20 and 4 < float(table["mb1"]["gm/Id fd"]) < 8


@pytest.mark.parametrize("sizing", [CASES / "garbled.toml", CASES / "missing_device.toml", CASES / "no_such.toml"])
def test_bad_sizing_fails(sizing):
    done = run(sizing)
    assert done.returncode == 1
    assert done.stdout == "" and "device_figures:" in done.stderr


def patched(module, monkeypatch, edit):
    """module.run_ngspice with the deck edited by edit(deck) for the figure run only."""
    real = module.run_ngspice

    def runner(folder, deck, kit, timeout_s=None):
        if folder.name == "figures":
            deck = edit(deck)
        return real(folder, deck, kit, timeout_s=timeout_s)
    monkeypatch.setattr(module, "run_ngspice", runner)


@needs_kit
def test_missing_vector_fails(monkeypatch, capsys):
    module = script_module()
    vector = "@n.xm56.nsg13_hv_nmos[gm]"
    patched(module, monkeypatch, lambda deck: deck.replace(f" {vector}", "", 1))
    assert module.main([str(HAND)]) == 1
    err = capsys.readouterr().err
    assert f"vector {vector} missing" in err


@needs_kit
def test_missing_printed_figure_fails(monkeypatch, capsys):
    module = script_module()
    patched(module, monkeypatch, lambda deck: deck.replace("print cgg_m12\n", ""))
    assert module.main([str(HAND)]) == 1
    assert "printed no cgg_m12" in capsys.readouterr().err


@needs_kit
def test_ngspice_error_fails(monkeypatch, capsys):
    module = script_module()
    patched(module, monkeypatch, lambda deck: deck.replace(".control", "Xbad a 0 no_such_model\n.control", 1))
    assert module.main([str(HAND)]) == 1
    assert "ngspice exited" in capsys.readouterr().err


@needs_kit
def test_timeout_fails():
    done = run("--timeout", "0.001")
    assert done.returncode == 1 and "ran past" in done.stderr
