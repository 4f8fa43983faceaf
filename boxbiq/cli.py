"""boxbiq's commands. Errors go to stderr with exit 1, and then nothing is written."""

from __future__ import annotations

import shlex
import sys
from pathlib import Path
from typing import Optional

import typer
from rich.console import Console
from rich.table import Table

from boxbiq import __version__
from boxbiq.units import UnitError, frequency, number

app = typer.Typer(add_completion=False, no_args_is_help=True, help="Biquad requests to signed-off blocks on IHP SG13G2.")
err = Console(stderr=True)


class Refused(Exception):
    """A request boxbiq can't carry out; the message says why."""


def fail(message: str) -> None:
    # soft wrap: a message keeps its own lines whatever the terminal's width
    err.print(f"error: {message}", markup=False, highlight=False, soft_wrap=True)
    raise typer.Exit(1)


@app.callback()
def main() -> None:
    """boxbiq turns a biquad request into a block: synth, complement, sens, ota and build now; verify and
    datasheet to come."""


@app.command()
def synth(
    topo: str = typer.Option(..., "--topo", help="tow-thomas, mfb or sallen-key"),
    shape: str = typer.Option("lp", "--shape", help="lp, bp or hp, as the topology gives"),
    f0: Optional[str] = typer.Option(None, "--f0", help="centre frequency: 1MHz, 1meg, 100kHz (Hz or no unit)"),
    q: str = typer.Option(..., "--q", help="quality factor of the pole pair, above 0"),
    gbn: Optional[str] = typer.Option(None, "--gbn", help="op-amp GB over f0; given, the values are compensated"),
    design: Optional[str] = typer.Option(None, "--design", help="compensation design of the thesis (mfb: B)"),
    diff: bool = typer.Option(False, "--diff", help="fully differential (tow-thomas)"),
    normalized: bool = typer.Option(False, "--normalized", help="print normalised values, w0 = 1 rad/s"),
    r_base: str = typer.Option("10k", "--r-base", help="impedance level of a normalised 1 ohm (not --diff)"),
    load_c: Optional[str] = typer.Option(None, "--load-c", help="load on each output to ground: 1p"),
    load_r: Optional[str] = typer.Option(None, "--load-r", help="load between the outputs: 20k"),
    output: Optional[Path] = typer.Option(None, "-o", "--output", help="where to write the design JSON"),
) -> None:
    """Derive a biquad with a finite-GB op-amp and compensate it for that GB."""
    from boxbiq import synthesis

    try:
        request = synthesis.Request(
            topology=topo, shape=shape, q=number(q, "--q"), diff=diff, design=design,
            f0_hz=frequency(f0, "--f0") if f0 is not None else None,
            gbn=number(gbn, "--gbn") if gbn is not None else None,
            r_base=number(r_base, "--r-base"),
            c_load_f=number(load_c, "--load-c") if load_c is not None else None,
            r_diff_ohm=number(load_r, "--load-r") if load_r is not None else None,
            generated_by=f"boxbiq {__version__} synth {shlex.join(_request_words(sys.argv[2:]))}")
        if request.f0_hz is None and not normalized:
            raise Refused("--f0 is needed unless --normalized is given")
        result = synthesis.synthesize(request)
    except (UnitError, Refused, ValueError) as error:
        fail(str(error))
    show(result, normalized)
    if output is not None:
        from boxbiq.design import save
        try:
            save(result, output)
        except OSError as error:
            fail(f"{output}: {error}")
        print(f"wrote {output}")


def _load(path: Path):
    from boxbiq.design import DesignError, load
    try:
        return load(path)
    except DesignError as error:
        fail(str(error))


def _r_base(design) -> Optional[float]:
    """The impedance level of the design's scaled values: ohm per normalised ohm."""
    if design.scaled is None:
        return None
    name = next(n for n in design.normalized.ideal if n.upper().startswith("R"))
    return design.scaled.ideal[name] / design.normalized.ideal[name]


# The compensation design of each bandpass that keeps the centre gain that complement sets.
KEEP_GAIN = {"tow-thomas": "R12-R21-with-Rq-Rin", "sallen-key": "Rp-R", "mfb": "R1R5-R6"}


@app.command()
def complement(
    design_json: Path = typer.Argument(..., help="a bandpass design JSON from boxbiq synth"),
    to: str = typer.Option(..., "--to", help="notch or allpass"),
    output: Optional[Path] = typer.Option(None, "-o", "--output", help="default: beside the input, NAME-TO.json"),
) -> None:
    """A notch or an allpass from a bandpass, Hc = 1 - H: its input and ground swapped, or for --diff the input
    fed forward into the network's own nodes."""
    from boxbiq import scale
    from boxbiq.compensate import CompensationError, dominant_pair
    from boxbiq.complement import (FULLY_DIFFERENTIAL, ComplementError, compensate_complement,
                                   complement as complement_of, unit_counts)
    from boxbiq.design import Complement, ElementSet, Pair, Pairs, save

    design = _load(design_json)
    if to not in ("notch", "allpass"):
        fail(f"--to: {to!r} is neither notch nor allpass")
    if design.shape != "bp":
        fail(f"{design_json}: a {design.shape} design; only a bandpass (bp) has a complement that is a {to}")
    try:
        ideal = complement_of(design.topology, design.shape, design.normalized.ideal, design.diff, to)
        counts = unit_counts(ideal, design.units.counts) if design.units else None
    except ComplementError as error:
        fail(str(error))
    fd = ideal.construction == FULLY_DIFFERENTIAL
    compensated = pairs = None
    if design.gbn is not None:
        # The centre gain is set on the ideal values, then compensated anew: the swap with a design of the
        # bandpass that keeps it (Rin is in the poles at finite GB), the feedforward as its own circuit.
        from boxbiq.compensate import compensate as compensate_for
        try:
            if fd:
                compensated = compensate_complement(ideal, design.q, design.gbn)
            else:
                compensated = compensate_for(design.topology, "bp", design.q, design.gbn, diff=design.diff,
                                             design=KEEP_GAIN[design.topology], start=ideal.values).compensated
            drift = dominant_pair(ideal.coefficients(design.gbn)[1])
            placed = dominant_pair(ideal.coefficients(design.gbn, compensated)[1])
        except (CompensationError, ComplementError, ValueError) as error:
            fail(f"the {to} can't be compensated at GBn {design.gbn:g}: {error}")
        pairs = Pairs(ideal_at_gbn=Pair(w0=drift.w0, q=drift.q), compensated=Pair(w0=placed.w0, q=placed.q))
    r_base = _r_base(design)
    scaled = None
    if r_base is not None:
        scaled = ElementSet(ideal=scale.scaled(ideal.complement_values, design.f0_hz, r_base),
                            compensated=scale.scaled(compensated, design.f0_hz, r_base) if compensated else None)
    made = design.model_copy(update={
        "generated_by": f"boxbiq {__version__} complement {shlex.join(_request_words(sys.argv[2:]))}",
        "name": f"{design.name}-{to}", "shape": to, "scaled": scaled,
        "normalized": ElementSet(ideal=ideal.complement_values, compensated=compensated),
        "pairs": pairs if pairs is not None else Pairs(ideal_at_gbn=None, compensated=None),
        "units": design.units.model_copy(update={"counts": counts}) if design.units else None,
        "complement": Complement(of_shape="bp", centre_gain=ideal.centre_gain, swapped_inputs=ideal.swapped_inputs,
                                 notes=ideal.notes, construction=ideal.construction,
                                 feedforward=list(ideal.feedforward), netlist=ideal.netlist)})
    show(made, normalized=scaled is None)
    Console(highlight=False).print(f"{to} from the bandpass: {ideal.notes}")
    target = output if output is not None else design_json.with_name(f"{design_json.stem}-{to}.json")
    try:
        save(made, target)
    except OSError as error:
        fail(f"{target}: {error}")
    print(f"wrote {target}")


@app.command()
def sens(
    design_json: Path = typer.Argument(..., help="a design JSON from boxbiq synth"),
    composite: bool = typer.Option(False, "--composite", help="also the same biquad with composite amplifiers"),
    plot: Optional[Path] = typer.Option(None, "--plot", help="where to write the plot; default beside the input"),
) -> None:
    """w0 and Q errors against 1/A for a frequency-independent op-amp gain A: slope 1, or 2 with composites."""
    from boxbiq import sens as study_of

    design = _load(design_json)
    values = design.normalized.ideal
    try:
        studies = [study_of.study(design.topology, design.shape, values, diff=design.diff, composite=False)]
        if composite:
            studies.append(study_of.study(design.topology, design.shape, values, diff=design.diff, composite=True))
    except ValueError as error:
        fail(str(error))
    table = Table(title=f"{design.name}: errors of the dominant pair against 1/A")
    for column in ("amplifier", "A from", "A to", "points", "slope dw0/w0", "slope dQ/Q"):
        table.add_column(column, justify="right" if column != "amplifier" else "left")
    def slope(value):
        return "-" if value is None else f"{value:.3f}"
    for one in studies:
        table.add_row("composite" if one is not studies[0] else "single", f"{min(one.gains):g}", f"{max(one.gains):g}",
                      str(len(one.gains)), slope(one.slope_w0), slope(one.slope_q))
    out = Console(highlight=False)
    out.print(table)
    for one in studies:
        for note in ([one.notes] if isinstance(one.notes, str) else list(one.notes or [])):
            out.print(f"{one.label}: {note}")
    if composite:
        out.print(f"composite: {studies[1].description}")
    target = plot if plot is not None else design_json.with_name(f"{design_json.stem}-sens.png")
    try:
        study_of.plot(studies, target)
    except (OSError, ValueError) as error:
        fail(f"{target}: {error}")
    print(f"wrote {target}")


CORNERS = ("tt", "ss", "ff", "sf", "fs")   # the sizing checks its rules at all five; these are reported


@app.command()
def ota(
    design_json: Path = typer.Argument(..., help="lp1m's design JSON from boxbiq synth (with --load-c, --load-r)"),
    limits: Path = typer.Option(..., "--limits", help="the specification's limits file (the rows the OTAs set)"),
    corners: str = typer.Option("tt,ss,ff", "--corners", help="corners to report, of tt, ss, ff, sf, fs; tt is needed"),
    tables: Path = typer.Option(Path("build/gmid"), "--tables", help="gm/ID tables (make gmid)"),
    output: Optional[Path] = typer.Option(None, "-o", "--output", help="default: the input, rewritten"),
) -> None:
    """Size each OTA of the filter for its own place, GB from the rows it sets, then compensate the filter."""
    import hashlib
    import json

    from boxbiq import scale
    from boxbiq.block import with_bank_wiring
    from boxbiq.compensate import CompensationError, dominant_pair
    from boxbiq.design import ElementSet, Ota, OtaCorner, Pair, Pairs, ota_cell, save
    from boxbiq.ota import positions
    from boxbiq.ota.choose import choose
    from boxbiq.ota.gmid import GmidError, Tables
    from boxbiq.ota.size import Budget, SizingError
    from boxbiq.theory import TOPOLOGIES

    design = _load(design_json)
    asked = [c.strip() for c in corners.split(",") if c.strip()]
    unknown = [c for c in asked if c not in CORNERS]
    if unknown or not asked:
        fail(f"--corners: {', '.join(unknown) or '(none)'}: the corners are {', '.join(CORNERS)}")
    if "tt" not in asked:
        fail("--corners: tt is needed, since the compensation takes the GB at tt")
    if (design.topology, design.shape, design.diff) != ("tow-thomas", "lp", True):
        fail(f"{design_json}: boxbiq ota sizes the OTAs of lp1m's kind (tow-thomas lp --diff), not "
             f"{design.topology} {design.shape}{' --diff' if design.diff else ''}")
    if design.loads is None:
        fail(f"{design_json}: the design has no loads; give boxbiq synth --load-c and --load-r")
    if design.scaled is None or design.f0_hz is None:
        fail(f"{design_json}: the design has no scaled values (no --f0)")
    if design.units is None:
        fail(f"{design_json}: the design has no unit elements (units) to draw the filter from")
    try:
        rows = positions.read_rows(limits)
    except positions.LimitsError as error:
        fail(f"--limits: {error}")
    try:
        found = Tables.load(tables)
        # the tables' content, less when, how fast and by which command line they were swept, and less the
        # digests of the compressed files, which change with the zlib build
        kept = {k: v for k, v in found.manifest.items() if k not in ("command", "date", "wall_s", "jobs", "run_wall_s")}
        kept["tables"] = {name: {k: v for k, v in entry.items() if k != "sha256"}
                          for name, entry in kept.get("tables", {}).items()}
        manifest = hashlib.sha256(json.dumps(kept, sort_keys=True).encode()).hexdigest()[:16]
    except (GmidError, OSError) as error:
        fail(f"{tables}: {error} (make gmid builds the tables)")

    # each position in its own place, the capacitances as drawn (whole units and the array's wiring)
    start = with_bank_wiring(dict(design.normalized.ideal), design.units.c_unit_f, design.units)
    filt = positions.Filter(design.q, design.f0_hz, start, dict(design.scaled.ideal), rows)
    loads = positions.loads(design.scaled.ideal, design.loads.c_load_f, design.loads.r_diff_ohm)
    budget = Budget(block_idd_a=rows.idd_a)
    chosen = {}
    try:
        for position in positions.POSITIONS:
            print(f"{position}: GB and current from the rows it sets", flush=True)
            chosen[position] = choose(found, loads[position], filt.floors(position), design.f0_hz,
                                      corners=tuple(CORNERS), budget=budget,
                                      echo=lambda line: print(f"  {line}", flush=True))
    except (SizingError, CompensationError, ValueError) as error:
        fail(f"sizing: {error}")
    gb_tt = {p: c.sizing.checked["tt"].gb_hz for p, c in chosen.items()}
    gb_corners = {p: {k: f.gb_hz for k, f in c.sizing.checked.items()} for p, c in chosen.items()}

    # the whole filter: both GBs in the compensation, the drift and the supply budget over the corners
    try:
        result = filt.compensated(gb_tt["ota1"] / design.f0_hz, gb_tt["ota2"] / design.f0_hz)
        drift = filt.drift(gb_tt, gb_corners)
        gbn = {positions.OPAMP[p]: gb_tt[p] / design.f0_hz for p in positions.POSITIONS}
        module = TOPOLOGIES[design.topology]
        ideal_pair = dominant_pair(module.coefficients(design.shape, design.normalized.ideal, gbn, diff=True)[1])
        comp_pair = dominant_pair(module.coefficients(design.shape, result.compensated, gbn, diff=True)[1])
        worst = max(drift, key=lambda c: abs(drift[c][0]))
        flip_tt = filt.flip_shift(gb_tt, gb_tt)
        flip_worst = filt.flip_shift(gb_tt, {p: gb_corners[p][worst] for p in positions.POSITIONS})
    except (CompensationError, ValueError) as error:
        fail(f"compensation at GBn {gb_tt['ota1'] / design.f0_hz:.4g} and {gb_tt['ota2'] / design.f0_hz:.4g}: {error}")
    f0_allow = rows.f0_pct * positions.DRIFT_SHARE
    q_allow = min(design.q - rows.q_low, rows.q_high - design.q) / design.q * 100 * positions.DRIFT_SHARE
    over = [c for c, (f0, q) in drift.items() if abs(f0) > f0_allow or abs(q) > q_allow]
    if over:
        fail(f"drift: f0 {drift[over[0]][0]:+.3f}%, Q {drift[over[0]][1]:+.3f}% at {over[0]}, beyond half of the rows "
             f"({f0_allow:g}% and {q_allow:.3g}%)")
    draw = {c: sum(ch.sizing.checked[c].idd_a for ch in chosen.values()) for c in CORNERS}
    heavy = max(draw, key=draw.get)
    block_idd = draw[heavy] * (1 + budget.idd_margin) + budget.ibias_a + budget.vcm_divider_a
    if block_idd > rows.idd_a:
        fail(f"idd_a: the two OTAs draw {draw[heavy] * 1e3:.3f} mA at {heavy}; with {budget.idd_margin * 100:g} % "
             f"margin, IBIAS and the VCM divider {block_idd * 1e3:.3f} mA, more than the row's {rows.idd_a * 1e3:g} mA")

    def plain(value):
        return float(value) if hasattr(value, "__float__") and not isinstance(value, (str, bool, int)) else value
    words = shlex.join(_request_words(sys.argv[2:]))
    fields = OtaCorner.model_fields
    made_otas = {}
    for position, choice in chosen.items():
        sized = choice.sizing
        sizing = {"cell": ota_cell(position), "bias": {k: float(v) for k, v in sized.bias.items()},
                  "mos": {n: {k: plain(v) for k, v in d.items()} for n, d in sized.mos.items()},
                  "res": {n: {k: float(v) for k, v in d.items()} for n, d in sized.res.items()},
                  "cap": {n: {k: float(v) for k, v in d.items()} for n, d in sized.cap.items()}}
        made_otas[position] = Ota(
            generated_by=f"boxbiq {__version__} ota {words}", tables=manifest, sizing=sizing,
            corners={c: OtaCorner(**{k: plain(getattr(f, k)) for k in fields}) for c, f in sized.checked.items()
                     if c in asked},
            worst=dict(sized.worst), design={k: plain(v) for k, v in sized.design.items()},
            filter_loads={k: (None if v is None else float(v)) for k, v in loads[position].items()},
            choice={"gb_hz": float(choice.gb_hz), "cc_f": float(choice.cc_f), "idd_a": float(choice.idd_a),
                    "decided_by": choice.decided_by,
                    "trials": [{"cc_f": t.cc_f, "gb_hz": t.gb_hz, "i2_min_a": t.i2_min_a, "idd_a": plain(t.idd_a),
                                "needs": {k: float(v) for k, v in t.needs.items()}, "refused": t.refused}
                               for t in choice.trials]})
    # the filter's own elements, at the compensated values, from the kit's models
    from boxbiq import block as block_of
    from boxbiq.passives import CalibrationError
    r_base = _r_base(design)
    compensated_si = scale.scaled(result.compensated, design.f0_hz, r_base)
    try:
        version = gmid_version()
        made_block, fits = block_of.make(design.units, compensated_si,
                                         f"boxbiq {__version__} ota {words}: rppd and cap_cmim in {version} at tt, 27 C")
    except (CalibrationError, GmidError, ValueError) as error:
        fail(f"block: {error}")
    filter_figures = {"gbn": {p: gb_tt[p] / design.f0_hz for p in positions.POSITIONS},
                      "drift_pct": {c: {"f0": f0, "q": q} for c, (f0, q) in drift.items()},
                      "drift_worst_corner": worst,
                      "flip_tt_pct": {"f0": flip_tt[0], "q": flip_tt[1]},
                      "flip_worst_pct": {"f0": flip_worst[0], "q": flip_worst[1]},
                      "block_idd_a": block_idd, "block_idd_corner": heavy}
    for position in positions.POSITIONS:
        made_otas[position].design["gbn"] = gb_tt[position] / design.f0_hz
    made = design.model_copy(update={
        "block": made_block,
        "gbn": gb_tt["ota1"] / design.f0_hz,
        "normalized": ElementSet(ideal=design.normalized.ideal, compensated=result.compensated),
        "scaled": ElementSet(ideal=design.scaled.ideal, compensated=compensated_si),
        "pairs": Pairs(ideal_at_gbn=Pair(w0=ideal_pair.w0, q=ideal_pair.q),
                       compensated=Pair(w0=comp_pair.w0, q=comp_pair.q)),
        "ota": made_otas,
        "prediction": filter_figures})
    for position in positions.POSITIONS:
        show_ota(position, made_otas[position], asked)
    show_filter(filter_figures, f0_allow, q_allow)
    show(made, normalized=False)
    show_block(made_block, fits)
    target = output if output is not None else design_json
    try:
        save(made, target)
    except OSError as error:
        fail(f"{target}: {error}")
    print(f"wrote {target}")


@app.command()
def build(
    design_json: Path = typer.Argument(..., help="lp1m's design JSON from boxbiq ota (with its block section)"),
    engine: str = typer.Option("laygo2", "--engine", help="placement and wires: laygo2 or klayout"),
    out: Path = typer.Option(Path("build"), "--out", help="folder of netlist/ and gds/"),
    cell: Optional[list[str]] = typer.Option(None, "--cell", help="only this cell (lp1m_ota1, lp1m_ota2, lp1m); "
                                             "repeatable"),
    stage: Optional[list[str]] = typer.Option(None, "--stage", help="only this stage (netlist, templates, layout)"),
) -> None:
    """Write the netlists and layouts of lp1m and its two OTA cells: netlist/CELL.spice and gds/CELL.gds under
    --out."""
    from boxbiq import build as builder

    try:
        plan = builder.prepare(design_json, out, cells=tuple(cell or builder.CELLS),
                               stages=tuple(stage or builder.STAGES), engine=engine)
    except builder.BuildError as error:
        fail(str(error))
    try:
        builder.run(plan, echo=lambda line: print(line, flush=True))
    except (builder.BuildError, OSError) as error:
        fail(str(error))


def show_ota(position, made_ota, asked) -> None:
    out = Console(highlight=False)
    choice = made_ota.choice
    out.print(f"{made_ota.sizing['cell']}: GB {choice['gb_hz'] / 1e6:.2f} MHz with Cc {choice['cc_f'] * 1e12:.2f} pF, "
              f"{choice['idd_a'] * 1e3:.4f} mA at the corner that draws most; decided by {choice['decided_by']}")
    rows = [("GB = gm1/(2 pi Cc)", "gb_hz", 1e-6, "MHz"), ("open loop unity gain", "ugf_ol_hz", 1e-6, "MHz"),
            ("DM loop crossing", "ugf_dm_hz", 1e-6, "MHz"), ("DM phase margin", "pm_deg", 1, "deg"),
            ("CM loop crossing", "ugf_cm_hz", 1e-6, "MHz"), ("CM phase margin", "pm_cm_deg", 1, "deg"),
            ("current, one OTA", "idd_a", 1e3, "mA"), ("input noise at 10 kHz", "vn_in_10k_v_rthz", 1e9, "nV/rtHz"),
            ("input noise, white", "vn_in_white_v_rthz", 1e9, "nV/rtHz"), ("least headroom", "headroom_v", 1, "V"),
            ("DM loop gain at 100 kHz", "lg_100k_db", 1, "dB"), ("second stage", "i2_a", 1e6, "uA"),
            ("load current at 100 kHz", "i_load_pk_a", 1e6, "uA")]
    table = Table(title=f"{made_ota.sizing['cell']} ({position}) sized from the gm/ID tables: predicted per corner")
    table.add_column("figure")
    for corner in asked:
        table.add_column(corner, justify="right")
    table.add_column("worst")
    for label, key, factor, unit in rows:
        table.add_row(f"{label} ({unit})", *[f"{getattr(made_ota.corners[c], key) * factor:.4g}" for c in asked],
                      made_ota.worst.get(key, "-"))
    out.print(table)
    out.print(f"rz gm6 {made_ota.design['rz_gm6']:.3f} (its zero in the left half plane, on the second pole of the corner that asks most); second stage "
              f"{'held by the least current it may take' if made_ota.design['i2_floor'] else 'trimmed to the margin'}")
    out.print(f"DM phase margin with Cc halved (the fault miller_half, no limit): "
              f"{made_ota.design['pm_half_cc_deg']:.1f} deg at {made_ota.design['pm_half_cc_corner']}")
    trials = Table(title=f"{made_ota.sizing['cell']}: the sizings tried (factor above 1: the floor asks for more)")
    for column in ("Cc (pF)", "GB (MHz)", "current (mA)", "drift", "noise", "thd", "class_a", "refused"):
        trials.add_column(column, justify="left" if column == "refused" else "right")
    for t in choice["trials"]:
        n = t["needs"]
        trials.add_row(f"{t['cc_f'] * 1e12:.2f}", f"{t['gb_hz'] / 1e6:.2f}",
                       "-" if t["refused"] else f"{t['idd_a'] * 1e3:.4f}",
                       *[f"{n[k]:.3f}" if k in n else "-" for k in ("drift", "noise", "thd", "class_a")],
                       t["refused"][:60])
    out.print(trials)
    sizes = Table(title=f"{made_ota.sizing['cell']} sizes")
    for column in ("device", "kind", "w (um)", "l (um)", "ng"):
        sizes.add_column(column, justify="right" if column not in ("device", "kind") else "left")
    for name, dev in made_ota.sizing["mos"].items():
        sizes.add_row(name, dev["kind"], f"{dev['w'] * 1e6:.4g}", f"{dev['l'] * 1e6:.4g}", str(dev["ng"]))
    for table_name in ("res", "cap"):
        for name, dev in made_ota.sizing[table_name].items():
            sizes.add_row(name, "rppd" if table_name == "res" else "cap_cmim", f"{dev['w'] * 1e6:.4g}",
                          f"{dev['l'] * 1e6:.4g}", "-")
    out.print(sizes)


def show_filter(figures, f0_allow, q_allow) -> None:
    out = Console(highlight=False)
    table = Table(title=f"predicted drift after the compensation at tt (limit: f0 {f0_allow:g}%, Q {q_allow:.3g}%)")
    for column in ("corner", "f0 (%)", "Q (%)"):
        table.add_column(column, justify="left" if column == "corner" else "right")
    for corner, d in figures["drift_pct"].items():
        table.add_row(corner, f"{d['f0']:+.3f}", f"{d['q']:+.3f}")
    out.print(table)
    gbn = figures["gbn"]
    out.print(f"GBn: ota1 {gbn['ota1']:.4g}, ota2 {gbn['ota2']:.4g}; block current {figures['block_idd_a'] * 1e3:.3f} mA "
              f"with margin at {figures['block_idd_corner']}")
    out.print(f"compensation sign flipped (the fault gb_sign_flip): f0 {figures['flip_tt_pct']['f0']:+.2f}%, "
              f"Q {figures['flip_tt_pct']['q']:+.2f}% at tt; f0 {figures['flip_worst_pct']['f0']:+.2f}%, "
              f"Q {figures['flip_worst_pct']['q']:+.2f}% at {figures['drift_worst_corner']}, the worst drift's corner")


def gmid_version() -> str:
    """ngspice's release name, such as ngspice-45."""
    import re

    from boxbiq.ota.gmid import ngspice_version
    line = ngspice_version()
    found = re.search(r"ngspice-\S+", line)
    return found.group(0) if found else line


def show_block(block, fits) -> None:
    out = Console(highlight=False)
    for w, line in sorted(fits.rppd.items()):
        out.print(f"rppd w {w * 1e6:g} um: {line.ohm_per_m * 1e-6:.6g} ohm/um, sheet {line.sheet_ohm:.5g} ohm/sq of "
                  f"the drawn w, head {line.head_ohm:.5g} ohm (both ends), tt, 27 C")
    out.print(f"cap_cmim: {fits.cmim.farad_per_m2 * 1e3:.6g} fF/um2 and {fits.cmim.farad_per_m * 1e9:.6g} fF/um "
              f"of perimeter, tt, 27 C")
    table = Table(title="lp1m's own elements (l on the 10 nm grid, values from the kit's models)")
    for column in ("element", "device", "count", "w (um)", "l (um)", "each"):
        table.add_column(column, justify="left" if column in ("element", "device") else "right")
    for name, string in block.res:
        table.add_row(name, "rppd", str(string.segments), f"{string.w * 1e6:g}", f"{string.l * 1e6:g}",
                      f"{string.ohm:.6g} ohm")
    table.add_row("replica", "rppd", "1", f"{block.replica.w * 1e6:g}", f"{block.replica.l * 1e6:g}",
                  f"{block.replica.ohm:.6g} ohm")
    table.add_row("vcm (RVH, RVL)", "rppd", str(block.vcm.segments), f"{block.vcm.w * 1e6:g}",
                  f"{block.vcm.l * 1e6:g}", f"{block.vcm.ohm:.6g} ohm")
    for name, bank in block.cap:
        table.add_row(name, "cap_cmim", str(bank.units), f"{block.cap_unit.w * 1e6:g}", f"{block.cap_unit.l * 1e6:g}",
                      f"{block.cap_unit.farad * 1e12:.6g} pF")
    for name, dev in block.bias:
        table.add_row(name, f"sg13_hv_{dev.kind}", f"ng {dev.ng}", f"{dev.w * 1e6:g}", f"{dev.l * 1e6:g}", "-")
    out.print(table)
    out.print(f"r0c0 = {block.r0c0_s * 1e9:.6g} ns (replica times cap unit)")


def _request_words(words: list[str]) -> list[str]:
    """The command's words less where it writes, so that a rebuild elsewhere records the same request."""
    out, skip = [], False
    for word in words:
        if skip:
            skip = False
        elif word in ("-o", "--output"):
            skip = True
        elif not word.startswith("--output="):
            out.append(word)
    return out


def show(design, normalized: bool) -> None:
    out = Console(highlight=False)
    title = f"{design.topology} {design.shape}{' differential' if design.diff else ''}, Q {design.q:g}"
    if design.f0_hz:
        title += f", f0 {design.f0_hz:g} Hz"
    if design.gbn:
        title += f", GBn {design.gbn:g}"
    table = Table(title=title)
    table.add_column("element")
    table.add_column("ideal (norm.)", justify="right")
    table.add_column("compensated (norm.)", justify="right")
    if not normalized and design.scaled:
        table.add_column("ideal", justify="right")
        table.add_column("compensated", justify="right")
    if design.units:
        table.add_column("units", justify="right")
    for name, value in design.normalized.ideal.items():
        row = [name, f"{value:.6f}",
               f"{design.normalized.compensated[name]:.6f}" if design.normalized.compensated else "-"]
        if not normalized and design.scaled:
            unit = "ohm" if name.upper().startswith("R") else "F"
            row.append(f"{design.scaled.ideal[name]:.5g} {unit}")
            row.append(f"{design.scaled.compensated[name]:.5g} {unit}" if design.scaled.compensated else "-")
        if design.units:
            row.append(str(design.units.counts.get(name, "-")))
        table.add_row(*row)
    out.print(table)
    pairs = design.pairs
    if pairs.ideal_at_gbn:
        out.print(f"ideal values at GBn {design.gbn:g}: pair at w0 {pairs.ideal_at_gbn.w0:.6f}, "
                  f"Q {pairs.ideal_at_gbn.q:.6f} (asked 1, {design.q:g})")
    if pairs.compensated:
        out.print(f"compensated: pair at w0 {pairs.compensated.w0:.6f}, Q {pairs.compensated.q:.6f}")
    if design.units:
        out.print(f"unit rppd {design.units.r_unit_ohm:.5g} ohm, unit cap_cmim {design.units.c_unit_f:.4g} F; "
                  f"whole units give Q {design.units.q_units:.6f} with an ideal op-amp")


if __name__ == "__main__":
    app()
