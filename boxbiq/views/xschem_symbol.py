"""xschem symbol of lp1m"""

from __future__ import annotations

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

CELL = "lp1m"

# port: xschem pin direction, side of the box
PINS = {
    "VDD": ("inout", "top"),
    "VSS": ("inout", "bottom"),
    "INP": ("in", "left"),
    "INN": ("in", "left"),
    "IBIAS": ("in", "left"),
    "OUTP": ("out", "right"),
    "OUTN": ("out", "right"),
}

GENERATOR = "scripts/xschem_symbol.py"
# Every coordinate is a multiple of 2.5, which xschem saves back digit for digit (it saves -97.6 as
# -97.59999999999999), so that the check of its saved copy holds.
PITCH = 40
STUB = 20
HALF_WIDTH = 80
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
XSCHEM = "xschem"
XSCHEM_TIMEOUT_S = 60


class SymbolError(ValueError):
    """The netlist or the symbol can't be used."""


def logical_lines(text: str):
    """SPICE lines with their '+' continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def read_ports(path: str | os.PathLike, cell: str = CELL) -> list[str]:
    """The ports of `cell` from its .subckt line, in order."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SymbolError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SymbolError(f"{path}: can't read: {error}") from None

    # find the one definition of the cell and its end
    found = []
    open_at = None
    for number, line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if open_at is not None:
                raise SymbolError(f"{path}:{number}: .subckt inside the .subckt of line {open_at}")
            open_at = number
            if len(words) > 1 and words[1].lower() == cell.lower():
                found.append((number, words[2:]))
        elif keyword == ".ends":
            if open_at is None:
                raise SymbolError(f"{path}:{number}: .ends without a .subckt")
            open_at = None
    if open_at is not None:
        raise SymbolError(f"{path}:{open_at}: .subckt without its .ends")
    if not found:
        raise SymbolError(f"{path}: no .subckt {cell}")
    if len(found) > 1:
        raise SymbolError(f"{path}: .subckt {cell} on lines {', '.join(str(n) for n, _ in found)}")

    # check the port names
    number, ports = found[0]
    if not ports:
        raise SymbolError(f"{path}:{number}: .subckt {cell} has no ports")
    for port in ports:
        if not NAME.fullmatch(port):
            raise SymbolError(f"{path}:{number}: {port!r} on the .subckt line of {cell} is not a port name")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise SymbolError(f"{path}:{number}: {', '.join(repeated)} more than once on the .subckt line of {cell}")
    return ports


def check_table(ports: list[str]) -> None:
    """Every port has a row in the table and every row a port."""
    missing = [port for port in ports if port not in PINS]
    extra = [port for port in PINS if port not in ports]
    if missing or extra:
        raise SymbolError("; ".join(part for part in (
            missing and f"no direction in the table for {', '.join(missing)}",
            extra and f"not on the .subckt line: {', '.join(extra)}") if part))


def symbol_property(cell: str) -> str:
    """The K block: an X line with the pins in their order and no subcircuit of its own."""
    return f'type=primitive\nformat="@name @pinlist {cell}"\ntemplate="name=X1"\n'


def offsets(count: int) -> list[float]:
    return [(k - (count - 1) / 2) * PITCH for k in range(count)]


def render(ports: list[str], source: str, cell: str = CELL) -> str:
    """The .sym text: a box, inputs left, outputs right, supplies top and bottom, pins in the netlist's order."""
    check_table(ports)
    sides = {side: [port for port in ports if PINS[port][1] == side] for side in ("left", "right", "top", "bottom")}
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    columns = max(len(sides["top"]), len(sides["bottom"]), 1)
    half_height = rows * PITCH / 2 + PITCH / 2
    half_width = max(HALF_WIDTH, columns * PITCH / 2 + PITCH / 2)

    # place the pins and the ends of their stubs
    where = {}
    for side, x_sign in (("left", -1), ("right", 1)):
        for port, y in zip(sides[side], offsets(len(sides[side]))):
            where[port] = (x_sign * (half_width + STUB), y, x_sign * half_width, y)
    for side, y_sign in (("top", -1), ("bottom", 1)):
        for port, x in zip(sides[side], offsets(len(sides[side]))):
            where[port] = (x, y_sign * (half_height + STUB), x, y_sign * half_height)

    lines = [
        "v {xschem version=3.4.7 file_version=1.2",
        f"* Generated by {GENERATOR} from {source} (make views); do not edit.",
        "}",
        "G {}",
        f"K {{{symbol_property(cell)}}}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # draw the box and the stubs
    corners = [(-half_width, -half_height), (half_width, -half_height), (half_width, half_height),
               (-half_width, half_height)]
    segments = list(zip(corners, corners[1:] + corners[:1]))
    segments += [((where[port][0], where[port][1]), (where[port][2], where[port][3])) for port in ports]
    for ends in segments:
        # each line from its lower end, as xschem saves it, so that its own copy reads the same
        (x1, y1), (x2, y2) = sorted(ends)
        lines.append(f"L 4 {x1:g} {y1:g} {x2:g} {y2:g} {{}}")

    # add the pins in the order of the .subckt line
    for number, port in enumerate(ports, 1):
        x, y, _, _ = where[port]
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                     f"{{name={port} dir={PINS[port][0]} sim_pinnumber={number}}}")

    # label the pins inside the box, the cell and the instance
    for port in ports:
        x, y, edge_x, edge_y = where[port]
        side = PINS[port][1]
        if side == "left":
            lines.append(f"T {{{port}}} {edge_x + 5:g} {y:g} 0 0 0.2 0.2 {{vcenter=true}}")
        elif side == "right":
            lines.append(f"T {{{port}}} {edge_x - 5:g} {y:g} 0 1 0.2 0.2 {{vcenter=true}}")
        elif side == "top":
            lines.append(f"T {{{port}}} {x:g} {edge_y + 5:g} 0 0 0.2 0.2 {{hcenter=true}}")
        else:
            lines.append(f"T {{{port}}} {x:g} {edge_y - 25:g} 0 0 0.2 0.2 {{hcenter=true}}")
    lines.append(f"T {{{cell}}} 0 0 0 0 0.3 0.3 {{hcenter=true vcenter=true}}")
    lines.append(f"T {{@name}} {half_width:g} {-half_height - 25:g} 0 1 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def run_xschem(words: list[str], cwd: Path) -> str:
    """xschem in batch mode with no rc file and its own HOME; any message on stderr is a failure.

    xschem exits 0 after a line it could not parse, so its stderr is read instead of its exit status."""
    env = dict(os.environ, HOME=str(cwd))
    (cwd / ".xschem").mkdir(exist_ok=True)
    command = [XSCHEM, "-q", "-x", "-r", "--no_x", "-i", *words]
    try:
        done = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=XSCHEM_TIMEOUT_S)
    except FileNotFoundError:
        raise SymbolError(f"{XSCHEM} is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SymbolError(f"xschem took more than {XSCHEM_TIMEOUT_S} s: {' '.join(command)}") from None
    messages = [line for line in done.stderr.splitlines()
                if line.strip() and not line.startswith("Using run time directory")]
    if done.returncode or messages:
        raise SymbolError(f"xschem exit {done.returncode}: " + " | ".join(messages))
    return done.stdout


def xschem_read(symbol: str | os.PathLike) -> tuple[list[tuple[str, str]], str, str]:
    """What xschem reads from a symbol: (name, dir) of each pin in its order, the K block, and the file xschem
    saves from what it read."""
    symbol = Path(symbol).resolve()
    if not symbol.is_file():
        raise SymbolError(f"{symbol}: no such symbol")
    with tempfile.TemporaryDirectory(prefix="xschem.") as home:
        saved = Path(home) / "saved.sym"
        # Saving without X resets the Simulate button of a menu bar that isn't there, so an empty colour
        # and a stub menu bar are set first to keep its errors off stderr.
        script = ('set count [xschem get rects 5]\n'
                  'for {set i 0} {$i < $count} {incr i} {\n'
                  '  puts "pin [xschem getprop rect 5 $i name] [xschem getprop rect 5 $i dir]"\n'
                  '}\n'
                  'foreach line [split [xschem get schsymbolprop] \\n] {puts "prop $line"}\n'
                  'set simulate_bg {}\n'
                  'proc .menubar args {}\n'
                  f'xschem saveas {{{saved}}} symbol\n'
                  'puts "pins $count"')
        output = run_xschem(["--command", script, str(symbol)], Path(home))
        if not saved.is_file():
            raise SymbolError(f"{symbol}: xschem saved no copy")
        copy = saved.read_text()

    # read the pins and the K block, then the count that ends them
    pins, prop = [], []
    for line in output.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "pin" and len(words) == 3:
            pins.append((words[1], words[2]))
        elif words[0] == "prop":
            prop.append(line[len("prop "):])
        elif words[0] == "pins" and len(words) == 2 and words[1] == str(len(pins)):
            return pins, "\n".join(prop), copy
        else:
            raise SymbolError(f"{symbol}: unexpected xschem output {line!r}")
    raise SymbolError(f"{symbol}: xschem did not list the pins")


def check_read(symbol: str | os.PathLike, ports: list[str], cell: str = CELL) -> None:
    """xschem reads the pins of the table in the order of `ports`, the K block, and every line as written."""
    symbol = Path(symbol)
    expected = [(port, PINS[port][0]) for port in ports]
    pins, prop, copy = xschem_read(symbol)
    if pins != expected:
        raise SymbolError(f"{symbol}: xschem reads the pins {pins}, the netlist and table give {expected}")
    if prop != symbol_property(cell):
        raise SymbolError(f"{symbol}: xschem reads the K block as {prop!r}")
    written = symbol.read_text().splitlines()
    for number, (line, again) in enumerate(zip(written, copy.splitlines()), 1):
        if line != again:
            raise SymbolError(f"{symbol}:{number}: xschem reads {line!r} as {again!r}")
    if len(written) != len(copy.splitlines()):
        raise SymbolError(f"{symbol}: {len(written)} lines, xschem's copy has {len(copy.splitlines())}")


def xschem_netlist(schematic: str | os.PathLike, library: list[str | os.PathLike]) -> str:
    """The SPICE netlist xschem writes for a schematic, with `library` added to its search path."""
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise SymbolError(f"{schematic}: no such schematic")
    paths = "".join(f":{Path(folder).resolve()}" for folder in library)
    with tempfile.TemporaryDirectory(prefix="xschem.") as home:
        out = Path(home) / "netlist"
        out.mkdir()
        run_xschem(["--tcl", f"append XSCHEM_LIBRARY_PATH {{{paths}}}", "-n", "-s", "-o", str(out), str(schematic)],
                   Path(home))
        written = out / f"{schematic.stem}.spice"
        if not written.is_file():
            raise SymbolError(f"{schematic}: xschem wrote no netlist")
        return written.read_text()


def write(netlist: str | os.PathLike, out: str | os.PathLike) -> list[str]:
    """Write the symbol from the netlist once xschem has read it back as written."""
    ports = read_ports(netlist)
    text = render(ports, str(netlist))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)

    # read it back through xschem before it replaces the old one
    with tempfile.TemporaryDirectory(prefix=".xschem_symbol.", dir=out.parent) as folder:
        trial = Path(folder) / out.name
        trial.write_text(text)
        check_read(trial, ports)
        os.replace(trial, out)
    return ports


def main(argv: list[str] | None = None) -> int:
    import argparse

    parser = argparse.ArgumentParser(prog=GENERATOR, description=f"xschem symbol of {CELL} from its netlist")
    parser.add_argument("netlist", help=f"the netlist that boxbiq build writes (build/netlist/{CELL}.spice)")
    parser.add_argument("-o", "--out", required=True, help="the .sym to write")
    args = parser.parse_args(argv)
    print(f"xschem_symbol: {CELL} from {args.netlist}")
    try:
        ports = write(args.netlist, args.out)
    except SymbolError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}: pins {' '.join(ports)}, read back by xschem")
    return 0
