"""benches/post/startup_figures.py on written data, and benches/startup.sp in ngspice with controlled-source
stand-ins for lp1m: healthy, railed, in a common-mode limit cycle, and off zero at the start."""

from __future__ import annotations

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from boxbiq import netlist
from boxbiq.ota import gmid
from test_ac_figures import ideal_values, stand_in

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "startup_figures.py"
DECK = ROOT / "benches" / "startup.sp"
DESIGN = ROOT / "designs" / "lp1m.json"
CASES = ROOT / "tests" / "cases" / "startup"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)$")
GATED = ("vocm_err_mv", "vod_err_mv", "outp_pp_mv", "outn_pp_mv", "settle_err_pct")

GRID_S = 10e-9
ROWS = 5001

# the post-script's limits on the deck's sources and start, repeated here so that a change to one fails a case
SUPPLY_MIN_V = 0.5
SUPPLY_FLAT_V = 1e-3
INPUT_TRACK_V = 1e-6
STEP_MIN_V = 1e-3
START_MAX_V = 1e-6
START_MAX_A = 1e-9


def load_script():
    spec = importlib.util.spec_from_file_location("startup_figures", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


POST = load_script()


def expect(figures: dict, abs_tolerance=1e-6, **values):
    """Every gated figure at its hand value, zero unless given."""
    print({name: figures[name] for name in GATED})
    for name in GATED:
        assert figures[name] == pytest.approx(values.get(name, 0.0), abs=abs_tolerance), name


def run_post(folder: Path, python=sys.executable, args=None):
    """(exit code, figures, stderr) of the post-script on the run folder; every stdout line must be a figure."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([python, str(SCRIPT), *(args or [])], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a 'name = number' line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    print(f"startup_figures in {folder.name}: exit {done.returncode} {done.stderr.strip()}")
    return done.returncode, figures, done.stderr


# ---- the post-script on written data ----

def write_run(folder: Path, vdd=3.3, cm=0.0, vod=0.0, gain=1.0, step=0.02, edit=None, start=None, raw="dc_gain = 1",
              row=None):
    """A run folder as the deck leaves it: supply ramp to 10 us, inputs at VDD/2, a differential step at 40 us,
    outputs at VDD/2 + cm with vod between them; edit(index, time, outp, outn) may move a sample, and
    row(index, values) may move any column of it."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" time v(vdd) v(inp) v(inn) v(outp) v(outn)"]
    for index in range(ROWS):
        time = index * GRID_S
        supply = vdd * min(time / 10e-6, 1.0)
        vid = step if time > 40e-6 + GRID_S / 2 else 0.0
        vout = vod + gain * vid if time > 10e-6 else 0.0
        offset = cm if time > 10e-6 else 0.0
        outp = supply / 2 + offset + vout / 2
        outn = supply / 2 + offset - vout / 2
        if edit:
            outp, outn = edit(index, time, outp, outn)
        values = (time, supply, supply / 2 + vid / 2, supply / 2 - vid / 2, outp, outn)
        if row:
            values = row(index, values)
        lines.append(" " + " ".join(f"{value:.12e}" for value in values))
    (folder / "startup_tran.txt").write_text("\n".join(lines) + "\n")
    if start is None:
        start = "cm = 0\nxdut.a1p = 0\nxdut.o1n = 0\nvdd#branch = 0\nngain = 1\n"
    (folder / "startup_start.txt").write_text(start)
    (folder / "startup_raw.txt").write_text(raw + "\n")
    return folder


def test_healthy(tmp_path):
    code, figures, err = run_post(write_run(tmp_path / "run", cm=0.013, vod=0.004))
    assert code == 0, err
    assert figures["vocm_err_mv"] == pytest.approx(13.0, abs=1e-6)
    assert figures["vod_err_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["outp_pp_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["settle_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["step_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["vocm_off_end_mv"] == pytest.approx(13.0, abs=1e-6)
    assert figures["start_nodes"] == 5 and figures["start_max_uv"] == 0
    expect(figures, vocm_err_mv=13.0, vod_err_mv=4.0)


def test_system_python3(tmp_path):
    # signoff runs the post-script with the python3 on PATH, not the venv's
    python3 = shutil.which("python3")
    assert python3, "no python3 on PATH"
    code, figures, err = run_post(write_run(tmp_path / "run"), python=python3)
    assert code == 0, err
    assert figures["vocm_err_mv"] == pytest.approx(0.0, abs=1e-6)


def test_file_arguments(tmp_path):
    folder = write_run(tmp_path / "run", cm=-0.02)
    args = [str(folder / name) for name in ("startup_tran.txt", "startup_start.txt", "startup_raw.txt")]
    code, figures, err = run_post(tmp_path, args=args)
    assert code == 0, err
    assert figures["vocm_err_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["vocm_off_end_mv"] == pytest.approx(-20.0, abs=1e-6)


# each gated figure either side of its row's 50 mV or 1 %, against the written offset or gain
@pytest.mark.parametrize("figure, kwargs, value", [
    ("vocm_err_mv", dict(cm=0.0495), 49.5),
    ("vocm_err_mv", dict(cm=0.0505), 50.5),
    ("vocm_err_mv", dict(cm=-0.0495), 49.5),
    ("vocm_err_mv", dict(cm=-0.0505), 50.5),
    ("vod_err_mv", dict(vod=0.0495), 49.5),
    ("vod_err_mv", dict(vod=0.0505), 50.5),
    ("vod_err_mv", dict(vod=-0.0495), 49.5),
    ("vod_err_mv", dict(vod=-0.0505), 50.5),
    ("settle_err_pct", dict(gain=1.0099), 0.99),
    ("settle_err_pct", dict(gain=1.0101), 1.01),
    ("settle_err_pct", dict(gain=0.9901), 0.99),
    ("settle_err_pct", dict(gain=0.9899), 1.01),
])
def test_figures_either_side_of_the_rows(figure, kwargs, value, tmp_path):
    code, figures, err = run_post(write_run(tmp_path / "run", **kwargs))
    assert code == 0, err
    print(f"{figure} = {figures[figure]:.9g}, written {value:g}")
    expect(figures, **{figure: value})


def spike(at_index, outp_v=0.0, outn_v=0.0):
    def edit(index, time, outp, outn):
        return (outp + outp_v, outn + outn_v) if index == at_index else (outp, outn)
    return edit


@pytest.mark.parametrize("side", ["outp", "outn"])
def test_peak_to_peak_either_side(side, tmp_path):
    # one output half the swing up at 34 us and half down at 36 us, so the difference and the common mode stay
    # inside their rows
    figure = f"{side}_pp_mv"

    def swing(size):
        def edit(index, time, outp, outn):
            move = {3400: size / 2, 3600: -size / 2}.get(index, 0.0)
            return (outp + move, outn) if side == "outp" else (outp, outn + move)
        return edit

    # the common mode moves by a quarter of the swing, the difference by half of it
    for size in (0.0495, 0.0505):
        code, figures, err = run_post(write_run(tmp_path / f"swing_{size * 1e4:.0f}", edit=swing(size)))
        assert code == 0, err
        expect(figures, vocm_err_mv=size / 4 * 1e3, vod_err_mv=size / 2 * 1e3, **{figure: size * 1e3})


@pytest.mark.parametrize("first, second", [(0.030, -0.045), (-0.045, 0.030), (0.045, -0.030), (-0.030, 0.045)])
def test_worst_in_both_orders(first, second, tmp_path):
    # the common mode, then the difference, off by first over 30 to 35 us and by second over 35 to 40 us
    def common(index, time, outp, outn):
        move = first if index < 3500 else second
        return (outp + move, outn + move) if 3000 <= index <= 4000 else (outp, outn)

    def differential(index, time, outp, outn):
        move = first if index < 3500 else second
        return (outp + move / 2, outn - move / 2) if 3000 <= index <= 4000 else (outp, outn)

    code, figures, err = run_post(write_run(tmp_path / "common", edit=common))
    assert code == 0, err
    assert figures["vocm_err_mv"] == pytest.approx(45.0, abs=1e-6)
    assert figures["outp_pp_mv"] == pytest.approx(75.0, abs=1e-6)
    assert figures["outn_pp_mv"] == pytest.approx(75.0, abs=1e-6)
    code, figures, err = run_post(write_run(tmp_path / "differential", edit=differential))
    assert code == 0, err
    assert figures["vod_err_mv"] == pytest.approx(45.0, abs=1e-6)
    assert figures["vocm_err_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["outp_pp_mv"] == pytest.approx(37.5, abs=1e-6)


@pytest.mark.parametrize("time_s, counted", [(29.99e-6, False), (30e-6, True), (40e-6, True)])
def test_window_edges(time_s, counted, tmp_path):
    code, figures, err = run_post(write_run(tmp_path / "run", edit=spike(round(time_s / GRID_S), 0.1, 0.1)))
    assert code == 0, err
    assert figures["vocm_err_mv"] == pytest.approx(100.0 if counted else 0.0, abs=1e-6)


def test_railed_pair_data(tmp_path):
    # OUTP on VDD, OUTN on 0 V: the common mode reads VDD/2 exactly
    def railed(index, time, outp, outn):
        return (outp + outn, 0.0) if time > 10e-6 else (outp, outn)
    code, figures, err = run_post(write_run(tmp_path / "run", edit=railed))
    assert code == 0, err
    # the difference does not follow the step, so the step gain is zero
    expect(figures, vod_err_mv=3300.0, settle_err_pct=100.0)
    assert figures["step_gain"] == pytest.approx(0.0, abs=1e-9)


# ---- missing, garbled and short data, and data that are not the deck's ----

def replace_line(path: Path, number: int, text: str):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def cut(folder, name, keep):
    path = folder / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:keep]) + "\n")


BAD = {
    "no tran file": (lambda f: (f / "startup_tran.txt").unlink(), "no such file"),
    "no start file": (lambda f: (f / "startup_start.txt").unlink(), "no such file"),
    "no raw file": (lambda f: (f / "startup_raw.txt").unlink(), "no such file"),
    "empty tran": (lambda f: (f / "startup_tran.txt").write_text(""), "empty"),
    "empty start": (lambda f: (f / "startup_start.txt").write_text("\n"), "empty"),
    "other columns": (lambda f: replace_line(f / "startup_tran.txt", 0, " time v(vdd) v(inp) v(inn) v(outn) v(outp)"),
                      "columns"),
    "short": (lambda f: cut(f, "startup_tran.txt", 4001), "4000 rows"),
    "one row more": (lambda f: (f / "startup_tran.txt").open("a").write(" 5.001e-05 3.3 1.65 1.65 1.65 1.65\n"),
                     "5002 rows"),
    "nan": (lambda f: replace_line(f / "startup_tran.txt", 3600, " 3.599e-05 3.3 1.65 1.65 nan 1.65"), "nan"),
    "minus nan": (lambda f: replace_line(f / "startup_tran.txt", 3600, " 3.599e-05 3.3 1.65 1.65 -nan 1.65"), "nan"),
    "garbled number": (lambda f: replace_line(f / "startup_tran.txt", 3600, " 3.599e-05 3.3 1.65 1.65 1.6.5 1.65"),
                       "not a number"),
    "missing column": (lambda f: replace_line(f / "startup_tran.txt", 3600, " 3.599e-05 3.3 1.65 1.65 1.65"),
                       "5 values"),
    "off the grid": (lambda f: replace_line(f / "startup_tran.txt", 3600, " 3.5995e-05 3.3 1.65 1.65 1.65 1.65"),
                     "fixed grid"),
    "garbled start": (lambda f: (f / "startup_start.txt").write_text("ngain = 1\nxdut.a1p 0\n"), "not 'name = number'"),
    "start without the gain node": (lambda f: (f / "startup_start.txt").write_text("xdut.a1p = 0\n"), "ngain"),
    "node off zero at the start": (lambda f: (f / "startup_start.txt").write_text("ngain = 1\nxdut.a1p = 2e-6\n"),
                                   "does not start from 0"),
    "branch off zero at the start": (lambda f: (f / "startup_start.txt").write_text("ngain = 1\nx = 0\nvdd#branch = 1e-6\n"),
                                     "does not start from 0"),
    "output off zero at t = 0": (lambda f: replace_line(f / "startup_tran.txt", 1, " 0 0 0 0 0.5 0"),
                                 "does not start from 0"),
    "no gain": (lambda f: (f / "startup_raw.txt").write_text("r12 = 1\n"), "not exactly dc_gain"),
    "zero gain": (lambda f: (f / "startup_raw.txt").write_text("dc_gain = 0\n"), "not above zero"),
    "garbled gain": (lambda f: (f / "startup_raw.txt").write_text("dc_gain = one\n"), "not a number"),
    "negative gain": (lambda f: (f / "startup_raw.txt").write_text("dc_gain = -1\n"), "not above zero"),
    "gain and another value": (lambda f: (f / "startup_raw.txt").write_text("dc_gain = 1\nr12 = 1\n"),
                               "not exactly dc_gain"),
    "gain twice": (lambda f: (f / "startup_raw.txt").write_text("dc_gain = 1\ndc_gain = 1\n"), "twice"),
    "start name twice": (lambda f: (f / "startup_start.txt").write_text("ngain = 1\nx = 0\nx = 0\n"), "twice"),
    "start with no node voltage": (lambda f: (f / "startup_start.txt").write_text("ngain = 1\nvdd#branch = 0\n"),
                                   "any node voltage"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_data_fails(case, tmp_path):
    spoil, says = BAD[case]
    folder = write_run(tmp_path / "run")
    spoil(folder)
    code, figures, err = run_post(folder)
    assert code == 2 and figures == {}, err
    assert says in err


@pytest.mark.parametrize("case, kwargs, says", [
    ("supply still moving", dict(edit=None, vdd=3.3), "supply is not flat"),
    ("no step", dict(step=0.0), "step"),
])
def test_not_the_decks_sources(case, kwargs, says, tmp_path):
    folder = write_run(tmp_path / "run", **kwargs)
    if case == "supply still moving":
        replace_line(folder / "startup_tran.txt", 4501, f" {4500 * GRID_S:.12e} 3.2 1.6 1.6 1.6 1.6")
    code, figures, err = run_post(folder)
    assert code == 2 and figures == {}, err
    assert says in err


def test_usage(tmp_path):
    code, figures, err = run_post(tmp_path, args=["a", "b"])
    assert code == 2 and figures == {}
    assert "usage" in err


# ---- the deck's sources and start, each check either side of its limit ----

def shift_supply(at_index, volts):
    """The supply, the inputs and the outputs moved together at one sample, so only the supply check sees it."""
    def row(index, values):
        if index != at_index:
            return values
        time, supply, inp, inn, outp, outn = values
        half = volts / 2
        return (time, supply + volts, inp + half, inn + half, outp + half, outn + half)
    return row


def shift_inputs(at_index, common_v=0.0, differential_v=0.0):
    def row(index, values):
        if index != at_index:
            return values
        time, supply, inp, inn, outp, outn = values
        return (time, supply, inp + common_v + differential_v / 2, inn + common_v - differential_v / 2, outp, outn)
    return row


@pytest.mark.parametrize("scale", [1.1, 0.9])
def test_supply_end(scale, tmp_path):
    vdd = scale * SUPPLY_MIN_V
    code, figures, err = run_post(write_run(tmp_path / "run", vdd=vdd))
    if scale > 1:
        assert code == 0, err
        assert figures["vdd_v"] == pytest.approx(vdd, abs=1e-9)
        expect(figures)
    else:
        assert code == 2 and figures == {}
        assert "supply ends at" in err


# a sample at 45 us off the last one, and the last one off every other, each way
@pytest.mark.parametrize("at_index", [4500, ROWS - 1])
@pytest.mark.parametrize("scale", [0.9, -0.9, 1.1, -1.1])
def test_supply_flat(at_index, scale, tmp_path):
    volts = scale * SUPPLY_FLAT_V
    code, figures, err = run_post(write_run(tmp_path / "run", row=shift_supply(at_index, volts)))
    if abs(scale) < 1:
        assert code == 0, err
        assert figures["vdd_v"] == pytest.approx(3.3 + (volts if at_index == ROWS - 1 else 0.0), abs=1e-9)
        expect(figures)
    else:
        assert code == 2 and figures == {}
        assert "supply is not flat" in err


@pytest.mark.parametrize("at_index", [4500, 3500])
@pytest.mark.parametrize("scale", [0.9, -0.9, 1.1, -1.1])
def test_input_common_mode(at_index, scale, tmp_path):
    volts = scale * INPUT_TRACK_V
    code, figures, err = run_post(write_run(tmp_path / "run", row=shift_inputs(at_index, common_v=volts)))
    if abs(scale) < 1:
        assert code == 0, err
        expect(figures)
    else:
        assert code == 2 and figures == {}
        assert "common mode is not half the supply" in err


@pytest.mark.parametrize("scale", [0.9, -0.9, 1.1, -1.1])
def test_differential_input_before_the_step(scale, tmp_path):
    volts = scale * INPUT_TRACK_V
    code, figures, err = run_post(write_run(tmp_path / "run", row=shift_inputs(3500, differential_v=volts)))
    if abs(scale) < 1:
        assert code == 0, err
        expect(figures)
    else:
        assert code == 2 and figures == {}
        assert "differential input moves" in err


# the supply and the inputs are held from 30 us on, the differential input up to 40 us only
@pytest.mark.parametrize("check, at_index, held", [
    ("supply", 2999, False), ("supply", 3000, True),
    ("common", 2999, False), ("common", 3000, True), ("common", ROWS - 2, True),
    ("differential", 2999, False), ("differential", 3000, True), ("differential", 4000, True),
])
def test_source_window_edges(check, at_index, held, tmp_path):
    row = {"supply": shift_supply(at_index, 0.01),
           "common": shift_inputs(at_index, common_v=1e-5),
           "differential": shift_inputs(at_index, differential_v=1e-5)}[check]
    code, figures, err = run_post(write_run(tmp_path / "run", row=row))
    print(f"{check} moved at {at_index * GRID_S:g} s: exit {code}")
    assert (code == 2) == held, err


@pytest.mark.parametrize("scale", [1.1, -1.1, 0.9, -0.9])
def test_step_size(scale, tmp_path):
    step = scale * STEP_MIN_V
    code, figures, err = run_post(write_run(tmp_path / "run", step=step))
    if abs(scale) > 1:
        assert code == 0, err
        assert figures["step_mv"] == pytest.approx(step * 1e3, abs=1e-6)
        assert figures["step_gain"] == pytest.approx(1.0, abs=1e-6)
        expect(figures)
    else:
        assert code == 2 and figures == {}
        assert "differential input step" in err


@pytest.mark.parametrize("dc_gain", [1e-9, -1e-9])
def test_gain_either_side_of_zero(dc_gain, tmp_path):
    code, figures, err = run_post(write_run(tmp_path / "run", raw=f"dc_gain = {dc_gain:g}"))
    if dc_gain > 0:
        assert code == 0, err
        assert figures["settle_err_pct"] == pytest.approx((1 - dc_gain) / dc_gain * 100, rel=1e-6)
    else:
        assert code == 2 and figures == {}
        assert "not above zero" in err


@pytest.mark.parametrize("name, limit", [("xdut.a1p", START_MAX_V), ("vdd#branch", START_MAX_A)])
@pytest.mark.parametrize("scale", [0.9, -0.9, 1.1, -1.1])
def test_start_state_limits(name, limit, scale, tmp_path):
    value = scale * limit
    start = f"ngain = 1\ncm = 0\n{name} = {value:.6e}\n"
    code, figures, err = run_post(write_run(tmp_path / "run", start=start))
    if abs(scale) < 1:
        assert code == 0, err
        assert figures["start_max_uv"] == pytest.approx(0.0 if "#branch" in name else abs(value) * 1e6, abs=1e-9)
    else:
        assert code == 2 and figures == {}
        assert "does not start from 0" in err and name in err


@pytest.mark.parametrize("column, name", list(enumerate(("v(vdd)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"), 1)))
@pytest.mark.parametrize("scale", [0.9, -0.9, 1.1, -1.1])
def test_record_at_zero_limits(column, name, scale, tmp_path):
    value = scale * START_MAX_V

    def row(index, values):
        return values if index else tuple(value if position == column else v for position, v in enumerate(values))

    code, figures, err = run_post(write_run(tmp_path / "run", row=row))
    if abs(scale) < 1:
        assert code == 0, err
        assert figures["start_max_uv"] == 0
    else:
        assert code == 2 and figures == {}
        assert f"{name} off zero" in err


@pytest.mark.parametrize("first, second", [(0.3e-6, -0.8e-6), (-0.8e-6, 0.3e-6)])
def test_start_greatest_in_both_orders(first, second, tmp_path):
    start = f"ngain = 1\nxdut.a1p = {first:g}\nxdut.o1n = {second:g}\n"
    code, figures, err = run_post(write_run(tmp_path / "run", start=start))
    assert code == 0, err
    assert figures["start_max_uv"] == pytest.approx(0.8, abs=1e-9)
    assert figures["start_nodes"] == 3


def test_gain_node_may_start_off_zero(tmp_path):
    code, figures, err = run_post(write_run(tmp_path / "run", start="ngain = 5\nxdut.a1p = 0\n",
                                            raw="dc_gain = 5"))
    assert code == 0, err
    assert figures["start_max_uv"] == 0
    assert figures["settle_err_pct"] == pytest.approx(80.0, abs=1e-6)


@pytest.mark.parametrize("drop, says", [(None, None), (3500, "1000 samples"), (3000, "1000 samples")])
def test_window_sample_count(drop, says):
    # read_tran refuses a record off the grid, so the count is checked on the module itself
    times = [index * GRID_S for index in range(ROWS) if index != drop]
    if says:
        with pytest.raises(POST.DataError, match=says):
            POST.indices({"time": times}, (30e-6, 40e-6))
    else:
        assert len(POST.indices({"time": times}, (30e-6, 40e-6))) == 1001


# ---- the deck in ngspice with controlled-source stand-ins ----

def run_deck(folder: Path, subcircuit: str, vdd=3.3):
    """benches/startup.sp with a stand-in lp1m, assembled as signoff does, then the post-script."""
    folder.mkdir(parents=True)
    (folder / "lp1m_bench.spice").write_text(netlist.render_bench_include(DESIGN))
    lines = DECK.read_text().splitlines()
    head = [lines[0], f".param vdd={vdd:g}", ".include lp1m_bench.spice"]
    gmid.run_ngspice(folder, "\n".join(head + [subcircuit] + lines[1:]) + "\n", KIT)
    return run_post(folder)


def test_deck_healthy_tow_thomas(tmp_path):
    """The Tow-Thomas with one-pole OTAs of the ac tests: the step settles to R12/Rin, the common mode is VCM."""
    values = ideal_values()
    code, figures, err = run_deck(tmp_path / "run", stand_in(values))
    assert code == 0, err
    print({name: figures[name] for name in GATED})
    assert figures["start_nodes"] > 10 and figures["start_max_uv"] == 0
    assert figures["dc_gain"] == pytest.approx(1.0, abs=1e-6)
    assert figures["step_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["settle_err_pct"] == pytest.approx(100 * abs(values["R12"] / values["Rin"] - 1), abs=0.01)
    assert figures["vocm_err_mv"] < 1e-3 and figures["vod_err_mv"] < 1e-3
    assert figures["outp_pp_mv"] < 1e-3 and figures["outn_pp_mv"] < 1e-3


@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_deck_first_order(vdd, tmp_path):
    code, figures, err = run_deck(tmp_path / "run", (CASES / "first_order.sp").read_text(), vdd=vdd)
    assert code == 0, err
    assert figures["vdd_v"] == pytest.approx(vdd)
    assert figures["vocm_end_mv"] == pytest.approx(vdd / 2 * 1e3, abs=1e-6)
    # the 100 ns pole has settled to e^-100 by 50 us
    expect(figures, abs_tolerance=1e-4)


def test_deck_railed_pair(tmp_path):
    """A railed pair reads VDD/2 in its common mode, so only the difference and the step show it."""
    code, figures, err = run_deck(tmp_path / "run", (CASES / "railed.sp").read_text())
    assert code == 0, err
    expect(figures, abs_tolerance=1e-3, vod_err_mv=3300.0, settle_err_pct=100.0)


def test_deck_common_mode_limit_cycle(tmp_path):
    """100 mV of common-mode limit cycle at 200 kHz: zero at 40 us, so one sample there would pass."""
    code, figures, err = run_deck(tmp_path / "run", (CASES / "limit_cycle.sp").read_text())
    assert code == 0, err
    assert abs(figures["vocm_off_end_mv"]) < 1.0
    assert figures["vocm_err_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures["outp_pp_mv"] == pytest.approx(200.0, abs=1.0)
    assert figures["outn_pp_mv"] == pytest.approx(200.0, abs=1.0)
    assert figures["vod_err_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["settle_err_pct"] == pytest.approx(0.0, abs=1e-3)


def test_deck_not_from_zero(tmp_path):
    code, figures, err = run_deck(tmp_path / "run", (CASES / "not_from_zero.sp").read_text())
    assert code == 2 and figures == {}
    assert "does not start from 0" in err and "keep" in err


def test_deck_without_its_include_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    lines = DECK.read_text().splitlines()
    text = "\n".join([lines[0], ".param vdd=3.3", (CASES / "first_order.sp").read_text()] + lines[1:]) + "\n"
    with pytest.raises(gmid.SweepError):
        gmid.run_ngspice(folder, text, KIT)
    code, figures, err = run_post(folder)
    assert code == 2 and figures == {} and "no such file" in err
