"""Loop bench of lp1m"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROBE_INCLUDE = ROOT / "benches" / "loop_probe.inc"
CELL = "lp1m"
SPLIT_CELL = "lp1m_loop"

# each OTA: its number, the prefix of its own nets in the flat extraction, its outputs (P, N), and the phase in
# deg at which both its loop gains must start.
# OTA1's loops start at -180 deg. With OTA1's outputs held by the probe, R21 feeds OTA2, whose gain at 10 Hz
# is its open-loop gain because C2 is open there, and OTA2 drives OTA1's inputs back through the crossed R12.
# The filter's side then draws current out of the break where a resistor would sink it, a negative admittance
# larger than the OTA's own output conductance, so the loop gain is negative with one pole in the right half
# plane. The DM loop was worked out this way; the CM loop reads -180 deg too at every corner on the extracted
# block (-179.8 to -179.9 deg), which is taken from those runs.
# OTA2's outputs see C2, R12 and the loads, a positive admittance, so its loops start at 0 deg.
# Each OTA's probes: the start phases (deg) its loop gains may have, DM then CM. In DM, OTA2 and the crossed
# R12 invert OTA1's output back onto its input, so the filter's side is a negative admittance at DC and OTA1's
# DM loop starts at -180 deg. OTA1's CM loop has two DC paths of opposite sign, its CMFB and its input common
# mode through Rq, C1 and OTA2's, and either may win: the re-sized block reads 0 deg at the five corners and
# -180 deg (84 dB) at -40 C on the sf and ss models, the one-sizing block -180 deg everywhere. So it may start
# at either, and a reversed one is refused by its margin alone: the phase runs on from the start without
# wrapping, so a reversed loop crosses unity 180 deg away and reads a margin outside PM_RANGE_DEG.
OTAS = (("1", "xota1_", ("o1p", "o1n"), ((-180.0,), (0.0, -180.0))), ("2", "xota2_", ("OUTP", "OUTN"), ((0.0,), (0.0,))))
SENSE_NET = "cms"
SUPPLIES = {"vdd", "vss", "0"}
SWEEP = "dec 40 10 3g"
CHECK_SWEEP = "dec 100 10k 100meg"

# With every probe at zero the split netlist must equal lp1m itself. The limits are the largest node-voltage
# difference and the largest difference of the differential response over its own largest value.
CHECK_OP_MAX_V = 1e-6
CHECK_AC_MAX = 1e-6
# The loop gain must start within this angle of one of its probe's start phases (OTAS). A loop that starts at
# -180 deg rises from there as one with a pole in the right half plane does, and its margin is read at the
# unity crossing as 180 deg plus the phase there, as for a loop that starts at 0 deg. A sign-reversed loop
# starts 180 deg away from its own phase and is refused, and so is a margin outside PM_RANGE_DEG.
DC_PHASE_MAX_DEG = 45
PM_RANGE_DEG = (0.0, 180.0)

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|interrupted due to error|timestep too small|no such command|"
                   r"unable to (open|find)|undefined parameter|is not a valid|too (few|many) parameters", re.I)
# element letter: how many nodes it has (X: every word before its subcircuit name)
NODE_COUNT = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "e": 4, "g": 4, "x": None}


class LoopError(Exception):
    """An input the bench can't use, or a run that failed; no figure is printed."""


def read_subckt(text, name=CELL):
    """(ports, element lines) of the subcircuit name, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)

    # find the one subcircuit and its end
    starts = [k for k, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1].lower() == name]
    if len(starts) != 1:
        raise LoopError(f"the netlist holds {len(starts)} subcircuits named {name}, not one")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if lines[k].split()[0].lower() == ".ends"), None)
    if end is None:
        raise LoopError(f"subcircuit {name} has no .ends")
    body = lines[start + 1:end]
    nested = [line for line in body if line.split()[0].lower() == ".subckt"]
    if nested:
        raise LoopError(f"subcircuit {name} is not flat: {nested[0]!r}")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    return ports, body


def nodes_of(line):
    """(first word, nodes, the rest) of an element line; a line the bench can't read raises."""
    words = line.split()
    letter = words[0][0].lower()
    if letter not in NODE_COUNT:
        raise LoopError(f"element {words[0]}: kind {letter!r} is not handled: {line!r}")
    count = NODE_COUNT[letter]
    if count is None:
        # a subcircuit call: every word before the first parameter, less the subcircuit's name
        named = next((k for k, word in enumerate(words) if "=" in word), len(words))
        count = named - 2
    if count < 1 or len(words) < count + 2:
        raise LoopError(f"element {words[0]}: too few words: {line!r}")
    if letter in "eg" and words[5].lower() in ("poly", "value", "vol", "cur"):
        raise LoopError(f"element {words[0]}: only a linear controlled source is handled: {line!r}")
    return words[0], words[1:count + 1], words[count + 1:]


def side_of(net, others, prefix):
    """Where a terminal on an OTA's output belongs: 'sns' (the sense network), 'ota' (the OTA's other
    devices and its inner wiring) or '' (the filter and the top-level wiring)."""
    others = {other.lower() for other in others} - {net.lower()} - SUPPLIES
    if prefix + SENSE_NET in others:
        return "sns"
    if any(other.startswith(prefix) for other in others):
        return "ota"
    return ""


def split(ports, body):
    """The lp1m_loop subcircuit text and the count of elements on each piece of each split net."""
    nets = {node.lower() for line in body for node in nodes_of(line)[1]} | {port.lower() for port in ports}
    outputs = {}
    for number, prefix, pair, _ in OTAS:
        for net in pair:
            if net.lower() not in nets:
                raise LoopError(f"net {net} (OTA{number}'s output) is not in the netlist")
            for piece in ("ota", "sns"):
                if f"{net}_{piece}".lower() in nets:
                    raise LoopError(f"the netlist already holds a net {net}_{piece}")
            outputs[net.lower()] = (net, prefix)
    counts = {(net, piece): 0 for net, _ in outputs.values() for piece in ("ota", "sns", "")}

    # rename each terminal on an output by the piece it belongs to
    out = []
    for line in body:
        first, nodes, rest = nodes_of(line)
        renamed = []
        for node in nodes:
            if node.lower() in outputs:
                net, prefix = outputs[node.lower()]
                piece = side_of(node, nodes, prefix)
                counts[(net, piece)] += 1
                node = f"{net}_{piece}" if piece else net
            renamed.append(node)
        out.append(" ".join([first] + renamed + rest))

    # every piece must hold something, or the probe would break nothing
    empty = [f"{net}_{piece}" if piece else net for (net, piece), count in counts.items() if not count]
    if empty:
        raise LoopError(f"no element on {', '.join(empty)}: the outputs are not where the bench expects them")

    extra = [name for name in split_ports() if name.lower() not in {port.lower() for port in ports}]
    text = [f"* {CELL} with each OTA's outputs split for the loop probes, written by benches/loop.py",
            f".subckt {SPLIT_CELL} {' '.join(ports + extra)}"] + out + [f".ends {SPLIT_CELL}"]
    return "\n".join(text) + "\n", extra, counts


def split_ports():
    """The pieces of every output: OTA side, sense side, filter side."""
    names = []
    for _, _, pair, _ in OTAS:
        names += [f"{net}_ota" for net in pair] + [f"{net}_sns" for net in pair] + list(pair)
    return names


def probes():
    """(name, mode, driving side P N, driven side P N) of each probe."""
    rows = []
    for number, _, (p, n), _ in OTAS:
        rows.append((f"dm{number}", "dm", (f"{p}_ota", f"{n}_ota"), (p, n)))
        rows.append((f"cm{number}", "cm", (f"{p}_ota", f"{n}_ota"), (f"{p}_sns", f"{n}_sns")))
    return rows


def start_phases():
    """The phases in deg at one of which each probe's loop gain must start, by probe name."""
    return {f"{mode}{number}": phase for number, _, _, phases in OTAS for mode, phase in zip(("dm", "cm"), phases)}


def bench_lines(extra, drive):
    """Sources, the split block, its loads and the probes, as in the ac bench."""
    ac_p, ac_n = ("ac 0.5", "ac 0.5 180") if drive else ("ac 0", "ac 0")
    lines = ["Vdd vdd 0 {vdd}", "Vcm cm 0 {vdd/2}", "Iib vdd ib 10u",
             f"Vinp inp cm dc 0 {ac_p}", f"Vinn inn cm dc 0 {ac_n}",
             f"Xdut vdd 0 inp inn OUTP OUTN ib {' '.join(extra)} {SPLIT_CELL}",
             "Clp OUTP 0 1p", "Cln OUTN 0 1p", "Rld OUTP OUTN 20k"]
    lines += [f"x{name} {a[0]} {a[1]} {b[0]} {b[1]} loop_probe" for name, _, a, b in probes()]
    return lines


def probe_control(name, mode, driven):
    """Two AC runs of one probe, Tian's loop gain, and its margin printed."""
    x, (bp, bn) = f"x{name}", driven
    if mode == "dm":
        size, set_n, unset_n = "0.5", "[acphase] = 180", "[acphase] = 0"
        current = f"i(v.{x}.vinjn) - i(v.{x}.vinjp)"
        voltage = f"v({bp}) - v({bn})"
    else:
        size, set_n, unset_n = "1", None, None
        current = f"-(i(v.{x}.vinjp) + i(v.{x}.vinjn))/2"
        voltage = f"(v({bp}) + v({bn}))/2"

    def sources(kind, value):
        lines = [f"alter @{kind}.{x}.{kind}injp[acmag] = {value}", f"alter @{kind}.{x}.{kind}injn[acmag] = {value}"]
        if set_n:
            lines.append(f"alter @{kind}.{x}.{kind}injn{set_n if value != '0' else unset_n}")
        return lines

    return ([f"* {name}, run V"] + sources("v", size) + [
        f"ac {SWEEP}", "set plot_v = $curplot", f"let lg_b = {current}", f"let lg_d = {voltage}",
        f"* {name}, run I"] + sources("v", "0") + sources("i", size) + [
        f"ac {SWEEP}", f"let lg_a = {current}", f"let lg_c = {voltage}",
        "let t = tian_lg(lg_a, {$plot_v}.lg_b, lg_c, {$plot_v}.lg_d)",
        "let t_mag = mag(t)", "let t_ph = 180/pi*cph(t)", "if t_ph[0] > 90", "let t_ph = t_ph - 360", "end",
        f"let lg_{name}_dc_db = db(t_mag[0])", f"let ph_{name}_dc_deg = t_ph[0]",
        f"print lg_{name}_dc_db ph_{name}_dc_deg",
        f"meas ac ugf_{name}_hz when t_mag=1 fall=1",
        f"meas ac ph_{name}_deg find t_ph at=ugf_{name}_hz",
        f"let pm_{name}_deg = 180 + ph_{name}_deg", f"let ugf_{name}_mhz = ugf_{name}_hz/1e6",
        f"print pm_{name}_deg ugf_{name}_mhz"] + sources("i", "0"))


def loop_deck(header, extra):
    lines = [f"loop: {CELL} loop gains, Tian probes at each OTA's outputs (DM) and sense connections (CM)",
             f".include {header}", f".include {PROBE_INCLUDE}", f".include {SPLIT_CELL}.spice"]
    lines += bench_lines(extra, drive=False)
    lines += [".control", "set num_threads=1", "op"]
    for name, mode, _, driven in probes():
        lines += probe_control(name, mode, driven)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def check_deck(header, netlist, extra):
    """lp1m itself (Xref) beside the split block (probes at zero), both driven as in the ac bench."""
    lines = [f"loop check: {CELL} split for the loop probes against {CELL} itself, probes at zero",
             f".include {header}", f".include {PROBE_INCLUDE}", f".include {SPLIT_CELL}.spice",
             f".include {netlist}"]
    lines += bench_lines(extra, drive=True)
    lines += ["Iibr vdd ibr 10u", f"Xref vdd 0 inp inn routp routn ibr {CELL}",
              "Clpr routp 0 1p", "Clnr routn 0 1p", "Rldr routp routn 20k"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op", "print all > check_op.txt",
              f"ac {CHECK_SWEEP}", "let h = (v(OUTP) - v(OUTN))/(v(inp) - v(inn))",
              "let h_ref = (v(routp) - v(routn))/(v(inp) - v(inn))",
              "let check_ac_err = vecmax(mag(h - h_ref))/vecmax(mag(h_ref))", "print check_ac_err", "wrdata check_h.txt h",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def judge_check(op_v, ac):
    """Refuse a split block that differs from lp1m with its probes at zero."""
    if not (op_v <= CHECK_OP_MAX_V and ac <= CHECK_AC_MAX):
        raise LoopError(f"check: the split block differs from {CELL} with its probes at zero: {op_v:.3g} V "
                        f"(at most {CHECK_OP_MAX_V:g}), response {ac:.3g} (at most {CHECK_AC_MAX:g})")


def judge_loops(values):
    """The figures to print, by name. A loop without a crossing, one that starts away from its own phase
    (a reversed sign) and a margin outside PM_RANGE_DEG raise."""
    names = [f"{kind}_{name}_{unit}" for name, *_ in probes()
             for kind, unit in (("pm", "deg"), ("ugf", "mhz"), ("lg", "dc_db"))]
    missing = [name for name in names + [f"ph_{name}_dc_deg" for name, *_ in probes()]
               if name not in values or not math.isfinite(values[name])]
    if missing:
        raise LoopError(f"not measured: {', '.join(missing)} (a loop that never crosses unity has no margin)")
    start = {name: values[f"ph_{name}_dc_deg"] for name, *_ in probes()}
    expected = start_phases()

    # start phase against the probe's own, modulo 360 deg
    astray = [name for name, phase in start.items()
              if min(abs((phase - own + 180) % 360 - 180) for own in expected[name]) > DC_PHASE_MAX_DEG]
    if astray:
        raise LoopError("loop gain not at its own phase at the sweep's start (a reversed loop starts 180 deg "
                        "away): " + ", ".join(f"{name} {start[name]:.1f} deg, expected "
                                                 f"{' or '.join(f'{own:g}' for own in expected[name])} deg"
                                                 for name in astray))

    # margins inside (0, 180) deg
    low, high = PM_RANGE_DEG
    outside = [name for name, *_ in probes() if not low < values[f"pm_{name}_deg"] < high]
    if outside:
        raise LoopError(f"phase margin outside {low:g} to {high:g} deg: " + ", ".join(
            f"{name} {values[f'pm_{name}_deg']:.1f} deg" for name in outside))
    result = {name: values[name] for name in names}
    result.update({f"ph_{name}_dc_deg": phase for name, phase in start.items()})
    return result


def op_error(text, ports):
    """The largest difference between a node of Xref and the same node of the split block."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    pairs = []
    # ports: Xref's top nets against the split block's
    for port, ref in zip(ports, ("vdd", "0", "inp", "inn", "routp", "routn", "ibr")):
        dut = {"ibias": "ib"}.get(port.lower(), port.lower())
        if ref not in ("vdd", "0", "inp", "inn"):
            pairs.append((ref, dut))
    splits = {net.lower() for _, _, pair, _ in OTAS for net in pair}
    for name in values:
        if name.startswith("xref."):
            net = name[len("xref."):]
            if net in splits:
                pieces = [f"{net}_ota", f"{net}_sns", net]
                pairs += [(name, piece) for piece in pieces]
            elif f"xdut.{net}" in values:
                pairs.append((name, f"xdut.{net}"))
            else:
                raise LoopError(f"check: node {net} of {CELL} has no match in the split block")
    missing = [dut for _, dut in pairs if dut not in values] + [ref for ref, _ in pairs if ref not in values]
    if missing or len(pairs) < 3:
        raise LoopError(f"check: the operating point lacks {', '.join(missing[:5]) or 'every node'}")
    return max(abs(values[ref] - values[dut]) for ref, dut in pairs), len(pairs)


def run_ngspice(deck_name, text, folder):
    """One batch run in folder; its log. A non-zero exit or an error line raises."""
    (folder / deck_name).write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise LoopError("ngspice is not on the PATH") from None
    log = done.stdout + done.stderr
    (folder / (Path(deck_name).stem + ".log")).write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise LoopError(f"{deck_name}: ngspice exited {done.returncode}: " + "; ".join(errors[:3] or log.splitlines()[-3:]))
    return log


def figures_of(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def main():
    # inputs from signoff
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    paths = {}
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        value = os.environ.get(key)
        if not value:
            print(f"loop: error: {key} is not set", file=sys.stderr)
            return 2
        path = Path(value)
        if not path.is_absolute():
            path = Path.cwd() / path
        if not path.is_file():
            print(f"loop: error: {key}: {path}: no such file", file=sys.stderr)
            return 2
        paths[key] = path

    try:
        # split the outputs of both OTAs
        ports, body = read_subckt(paths["SIGNOFF_NETLIST"].read_text())
        text, extra, counts = split(ports, body)
        (folder / f"{SPLIT_CELL}.spice").write_text(text)
        for (net, piece), count in counts.items():
            print(f"loop: {net}{'_' + piece if piece else ''}: {count} terminals", file=sys.stderr)

        # probes at zero: the split block against lp1m itself
        print("loop: check run, probes at zero", file=sys.stderr)
        log = run_ngspice("check.sp", check_deck(paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], extra), folder)
        op_text = (folder / "check_op.txt").read_text() if (folder / "check_op.txt").is_file() else ""
        check_op_v, compared = op_error(op_text, ports)
        check_ac = figures_of(log).get("check_ac_err")
        if check_ac is None or not math.isfinite(check_ac):
            raise LoopError("check: check_ac_err was not printed")
        print(f"loop: check: {compared} nodes, largest difference {check_op_v:.3g} V; response {check_ac:.3g}",
              file=sys.stderr)
        judge_check(check_op_v, check_ac)

        # the loops
        print("loop: probe runs", file=sys.stderr)
        values = figures_of(run_ngspice("loop.sp", loop_deck(paths["SIGNOFF_HEADER"], extra), folder))
        result = judge_loops(values)
    except (LoopError, OSError, UnicodeDecodeError) as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"check_op_err_uv = {check_op_v * 1e6:.6g}")
    print(f"check_ac_err = {check_ac:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
