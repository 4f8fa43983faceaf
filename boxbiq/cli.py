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
    corners: str = typer.Option("tt,ss,ff", "--corners", help="corners to report, of tt, ss, ff; tt is needed"),
    tables: Path = typer.Option(Path("build/gmid"), "--tables", help="gm/ID tables (make gmid)"),
    output: Optional[Path] = typer.Option(None, "-o", "--output", help="default: the input, rewritten"),
) -> None:
    """Size ota_fd from the gm/ID tables for the design's loads, then compensate the filter for its GB at tt."""
    import hashlib
    import json

    from boxbiq import scale
    from boxbiq.compensate import CompensationError, compensate as compensate_for, dominant_pair
    from boxbiq.design import ElementSet, Ota, OtaCorner, Pair, Pairs, save
    from boxbiq.ota.gmid import GmidError, Tables
    from boxbiq.ota.size import SizingError, size
    from boxbiq.theory import TOPOLOGIES

    design = _load(design_json)
    asked = [c.strip() for c in corners.split(",") if c.strip()]
    unknown = [c for c in asked if c not in CORNERS]
    if unknown or not asked:
        fail(f"--corners: {', '.join(unknown) or '(none)'}: the corners are {', '.join(CORNERS)}")
    if "tt" not in asked:
        fail("--corners: tt is needed, since the compensation takes the GB at tt")
    if (design.topology, design.shape, design.diff) != ("tow-thomas", "lp", True):
        fail(f"{design_json}: boxbiq ota sizes the OTA of lp1m's kind (tow-thomas lp --diff), not "
             f"{design.topology} {design.shape}{' --diff' if design.diff else ''}")
    if design.loads is None:
        fail(f"{design_json}: the design has no loads; give boxbiq synth --load-c and --load-r")
    if design.scaled is None or design.f0_hz is None:
        fail(f"{design_json}: the design has no scaled values (no --f0)")
    if design.units is None:
        fail(f"{design_json}: the design has no unit elements (units) to draw the filter from")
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
    # OTA1 of the filter: its feedback network and input resistors at the design's values
    network = design.scaled.ideal
    loads = {"c_load_f": design.loads.c_load_f, "r_diff_ohm": design.loads.r_diff_ohm,
             "c_fb_f": network["C1"], "r_fb_ohm": network["Rq"], "r_in_ohm": network["Rin"]}
    try:
        sized = size(found, loads, corners=tuple(asked))
    except (SizingError, ValueError) as error:
        fail(f"sizing: {error}")
    gbn = sized.corners["tt"].gb_hz / design.f0_hz
    module = TOPOLOGIES[design.topology]
    try:
        # compensate the capacitances as drawn: whole units plus the array's wiring beside each bank
        from boxbiq.block import with_bank_wiring
        start = with_bank_wiring(dict(design.normalized.ideal), design.units.c_unit_f, design.units)
        result = compensate_for(design.topology, design.shape, design.q, gbn, diff=True, start=start)
        ideal_pair = dominant_pair(module.coefficients(design.shape, design.normalized.ideal, gbn, diff=True)[1])
        comp_pair = dominant_pair(module.coefficients(design.shape, result.compensated, gbn, diff=True)[1])
    except (CompensationError, ValueError) as error:
        fail(f"compensation at GBn {gbn:.4g}: {error}")
    r_base = _r_base(design)

    def plain(value):
        return float(value) if hasattr(value, "__float__") and not isinstance(value, (str, bool, int)) else value
    sizing = {"cell": sized.cell, "bias": {k: float(v) for k, v in sized.bias.items()},
              "mos": {n: {k: plain(v) for k, v in d.items()} for n, d in sized.mos.items()},
              "res": {n: {k: float(v) for k, v in d.items()} for n, d in sized.res.items()},
              "cap": {n: {k: float(v) for k, v in d.items()} for n, d in sized.cap.items()}}
    fields = OtaCorner.model_fields
    made_ota = Ota(
        generated_by=f"boxbiq {__version__} ota {shlex.join(_request_words(sys.argv[2:]))}", tables=manifest,
        sizing=sizing,
        corners={c: OtaCorner(**{k: plain(getattr(f, k)) for k in fields}) for c, f in sized.corners.items()},
        worst=dict(sized.worst), design={k: plain(v) for k, v in sized.design.items()},
        filter_loads={k: (None if v is None else float(v)) for k, v in loads.items()})
    # the filter's own elements, at the compensated values, from the kit's models
    from boxbiq import block as block_of
    from boxbiq.passives import CalibrationError
    compensated_si = scale.scaled(result.compensated, design.f0_hz, r_base)
    words = shlex.join(_request_words(sys.argv[2:]))
    try:
        version = gmid_version()
        made_block, fits = block_of.make(design.units, compensated_si,
                                         f"boxbiq {__version__} ota {words}: rppd and cap_cmim in {version} at tt, 27 C")
    except (CalibrationError, GmidError, ValueError) as error:
        fail(f"block: {error}")
    made = design.model_copy(update={
        "block": made_block,
        "gbn": gbn,
        "normalized": ElementSet(ideal=design.normalized.ideal, compensated=result.compensated),
        "scaled": ElementSet(ideal=design.scaled.ideal,
                             compensated=compensated_si),
        "pairs": Pairs(ideal_at_gbn=Pair(w0=ideal_pair.w0, q=ideal_pair.q),
                       compensated=Pair(w0=comp_pair.w0, q=comp_pair.q)),
        "ota": made_ota})
    show_ota(made_ota, asked)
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


def show_ota(made_ota, asked) -> None:
    out = Console(highlight=False)
    rows = [("GB = gm1/(2 pi Cc)", "gb_hz", 1e-6, "MHz"), ("open loop unity gain", "ugf_ol_hz", 1e-6, "MHz"),
            ("DM loop crossing", "ugf_dm_hz", 1e-6, "MHz"), ("DM phase margin", "pm_deg", 1, "deg"),
            ("CM loop crossing", "ugf_cm_hz", 1e-6, "MHz"), ("CM phase margin", "pm_cm_deg", 1, "deg"),
            ("current, one OTA", "idd_a", 1e3, "mA"), ("input noise at 10 kHz", "vn_in_10k_v_rthz", 1e9, "nV/rtHz"),
            ("input noise, white", "vn_in_white_v_rthz", 1e9, "nV/rtHz"), ("least headroom", "headroom_v", 1, "V")]
    table = Table(title="ota_fd sized from the gm/ID tables: predicted per corner")
    table.add_column("figure")
    for corner in asked:
        table.add_column(corner, justify="right")
    table.add_column("worst")
    for label, key, factor, unit in rows:
        table.add_row(f"{label} ({unit})", *[f"{getattr(made_ota.corners[c], key) * factor:.4g}" for c in asked],
                      made_ota.worst.get(key, "-"))
    out.print(table)
    out.print(f"DM phase margin with Cc halved (the fault miller_half, no limit): "
              f"{made_ota.design['pm_half_cc_deg']:.1f} deg at {made_ota.design['pm_half_cc_corner']}")
    sizes = Table(title="ota_fd sizes")
    for column in ("device", "kind", "w (um)", "l (um)", "ng"):
        sizes.add_column(column, justify="right" if column not in ("device", "kind") else "left")
    for name, dev in made_ota.sizing["mos"].items():
        sizes.add_row(name, dev["kind"], f"{dev['w'] * 1e6:.4g}", f"{dev['l'] * 1e6:.4g}", str(dev["ng"]))
    for table_name in ("res", "cap"):
        for name, dev in made_ota.sizing[table_name].items():
            sizes.add_row(name, "rppd" if table_name == "res" else "cap_cmim", f"{dev['w'] * 1e6:.4g}",
                          f"{dev['l'] * 1e6:.4g}", "-")
    out.print(sizes)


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
