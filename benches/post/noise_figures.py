"""Figures of the noise bench."""

import bisect
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from name_values import RawError, number, read_text, read_values  # noqa: E402

RAW = "noise_raw.txt"
DENSITY = "noise_density.txt"
PARTS = "noise_parts.txt"
RAW_NAMES = ("f_low_hz", "f_last_hz", "f_tail_hz", "f_high_hz", "f_1mhz_hz", "main_v2", "tail_v2")

# the band of the specification's noise row, and the deck's sweep
F_LOW_HZ = 10e3
F_HIGH_HZ = 2e6
F_1MHZ_HZ = 1e6
POINTS_PER_DECADE = 50
FREQUENCY_TOL = 1e-9

# The deck's totals are sums of per-source integrals in ngspice; the density file is the sum of the
# sources, so its integral differs by the shape of each source between points.
INTEGRAL_TOL = 5e-3
PARTS_TOL = 1e-6
UNPLACED_MAX = 1e-3

DUT = "xdut"
CELL = "lp1m"
GROUPS = ("ota1", "ota2", "rin", "rq", "r12", "r21", "divider", "bias", "load", "other")
FILTER_R = ("rin", "rq", "r12", "r21")

# lp1m's nets as its template names them (boxbiq/netlist/templates/lp1m.spice.j2); Magic's flat extraction
# keeps them and names each OTA's own nets xota1_*, xota2_*
TERMINALS = {"inp", "inn", "a1p", "a1n", "o1p", "o1n", "a2p", "a2n", "outp", "outn", "vcm", "vdd", "vss",
             "ibias", "0", "gnd"}
STRING_ENDS = {
    frozenset({"inp", "a1n"}): "rin", frozenset({"inn", "a1p"}): "rin",
    frozenset({"o1p", "a1n"}): "rq", frozenset({"o1n", "a1p"}): "rq",
    frozenset({"outn", "a1n"}): "r12", frozenset({"outp", "a1p"}): "r12",
    frozenset({"o1p", "a2n"}): "r21", frozenset({"o1n", "a2p"}): "r21",
    frozenset({"vdd", "vcm"}): "divider", frozenset({"vcm", "vss"}): "divider",
}
OTA_NET = re.compile(r"xota(\d+)_")
OTA_INSTANCE = re.compile(r"xota(\d+)")
OTA_MODEL = re.compile(CELL + r"_ota(\d+)")   # each OTA its own cell, lp1m_ota1 at XOTA1
OTA_BIAS_INPUTS = {"ib1": "ota1", "ib2": "ota2"}
BIAS_NETS = {"ibias", "pbias", "ib1", "ib2"}
SUPPLIES = {"vdd", "vss", "0", "gnd"}


class CheckError(ValueError):
    """The files are readable but do not add up, or a noise source is negative or in no group."""


def read_raw(path):
    """The deck's band edges and its two integrated totals, in V^2."""
    values = read_values(path)
    missing = [name for name in RAW_NAMES if name not in values]
    unknown = [name for name in values if name not in RAW_NAMES]
    if missing or unknown:
        raise RawError(f"{path}: " + "; ".join(part for part in (
            missing and f"missing {', '.join(missing)}", unknown and f"unknown {', '.join(unknown)}") if part))
    if not values["main_v2"] > 0 or values["tail_v2"] < 0:
        raise RawError(f"{path}: main_v2 = {values['main_v2']:g}, tail_v2 = {values['tail_v2']:g}")
    return values


def read_density(path):
    """(frequency in Hz, output noise density in V^2/Hz) of the main sweep, as wrdata writes them."""
    frequency, density = [], []
    for count, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise RawError(f"{path}:{count}: {len(words)} columns, not frequency and density")
        frequency.append(number(words[0], f"{path}:{count}"))
        density.append(number(words[1], f"{path}:{count}"))
    if len(frequency) < 2:
        raise RawError(f"{path}: {len(frequency)} point")
    if any(high <= low for low, high in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise RawError(f"{path}: frequencies not above zero and rising")
    return frequency, density


def read_parts(path):
    """(onoise_total, [(source, V^2)]) from the noise2 plot that `print all` wrote; inoise lines are skipped.

    A source is named by its device and a suffix. PSP names two sources 'flicker', so names may repeat."""
    total, parts = None, []
    for count, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.startswith("inoise_total"):
            continue
        name, equals, value = (part.strip() for part in line.rpartition("="))
        if not equals or not name.startswith("onoise_total"):
            raise RawError(f"{path}:{count}: not 'onoise_total... = number': {line!r}")
        value = number(value, f"{path}:{count}")
        if name == "onoise_total":
            if total is not None:
                raise RawError(f"{path}:{count}: onoise_total appears twice")
            total = value
        elif name.startswith("onoise_total_"):
            parts.append((name[len("onoise_total_"):], value))
        else:
            raise RawError(f"{path}:{count}: {name!r}")
    if total is None:
        raise RawError(f"{path}: no onoise_total")
    if not parts:
        raise RawError(f"{path}: no source; the deck's noise run needs pts_per_summary")
    return total, parts


def own_sources(parts):
    """[(device, source, V^2)] without the total that ngspice-45 also prints for each device: for the kit's
    OSDI devices (PSP, r3_cmc) that total is not the sum of their sources, so only the sources count."""
    names = sorted({name for name, _ in parts})
    devices = set()
    for name in names:
        after = bisect.bisect_left(names, name + "_")
        if after < len(names) and names[after].startswith(name + "_"):
            devices.add(name)

    # each source to the longest device name that it starts with
    sources = []
    for name, value in parts:
        if name in devices:
            continue
        cuts = [index for index, char in enumerate(name) if char == "_"]
        owner = next((name[:index] for index in reversed(cuts) if name[:index] in devices), name)
        sources.append((owner, name, value))
    return sources


def read_cell(path, cell=CELL):
    """{instance: (model, nets)} of the cell's subcircuit, all in lower case; capacitors and sources left out."""
    lines = []
    for line in read_text(path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # the subcircuit's own lines
    inside, found, elements = False, False, {}
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
            continue
        if inside and words[0] == ".ends":
            inside = False
            continue
        if not inside or words[0].startswith("."):
            continue
        name = words[0]
        if name[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise RawError(f"{path}: instance {name} has no nets")
            elements[name] = (plain[-1], plain[:-1])
        elif name[0] == "r":
            if len(words) < 4:
                raise RawError(f"{path}: resistor {name} has no value")
            elements[name] = ("r", words[1:3])
    if not found:
        raise RawError(f"{path}: no .subckt {cell}")
    if inside:
        raise RawError(f"{path}: .subckt {cell} has no .ends")
    return elements


def is_resistor(model):
    return model in ("r", "rppd")


def ota_of(nets):
    for net in nets:
        match = OTA_NET.match(net)
        if match:
            return f"ota{match[1]}"
    return None


def string_groups(elements):
    """{resistor: group} from the strings that the resistors form between lp1m's named nets."""
    resistors = {name: nets[:2] for name, (model, nets) in elements.items()
                 if is_resistor(model) and not ota_of(nets[:2])}

    # join resistors that share an inner net
    parent = {name: name for name in resistors}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    by_net = {}
    for name, nets in resistors.items():
        for net in nets:
            if net not in TERMINALS:
                by_net.setdefault(net, []).append(name)
    for names in by_net.values():
        for other in names[1:]:
            parent[root(other)] = root(names[0])

    # name each string by its ends
    ends = {}
    for name, nets in resistors.items():
        ends.setdefault(root(name), set()).update(net for net in nets if net in TERMINALS)
    groups = {}
    for name in resistors:
        terminals = ends[root(name)]
        groups[name] = "other" if len(terminals) < 2 else STRING_ENDS.get(frozenset(terminals))
    return groups


def instance_group(name, elements, strings):
    """The group of one of lp1m's own instances, or None where no rule places it."""
    if name not in elements:
        return None
    model, nets = elements[name]
    cell = OTA_MODEL.fullmatch(model)
    if cell:
        match = OTA_INSTANCE.fullmatch(name)
        return f"ota{cell[1]}" if match and match[1] == cell[1] else None
    if is_resistor(model):
        return ota_of(nets[:2]) or strings.get(name)
    if model == "cap_cmim":
        return ota_of(nets[:2]) or "other"
    if model.startswith("sg13_") and len(nets) == 4:
        drain, gate, source, _ = nets
        if ota_of((drain, gate, source)):
            return ota_of((drain, gate, source))
        if gate in OTA_BIAS_INPUTS:
            return OTA_BIAS_INPUTS[gate]
        if len({drain, gate, source}) == 1 or {drain, gate, source} <= SUPPLIES:
            return "other"
        if {drain, gate, source} & BIAS_NETS:
            return "bias"
    return None


def device_group(device, elements, strings):
    """The group of a noise source's device, from the name ngspice gives it: rld in the bench itself, and
    a letter, the path and the element's own name inside a subcircuit (n.xdut.x12.nr1, r.xdut.rfloat0)."""
    path = device.split(".")
    if len(path) == 1:
        return "load"
    if len(path) < 3 or len(path[0]) != 1:
        return None
    if path[1] != DUT:
        return "load"
    return instance_group(path[2], elements, strings)


def check_band(raw, frequency):
    """The sweeps must cover exactly 10 kHz to 2 MHz, with 50 points a decade or more."""
    def off(value, wanted):
        return abs(value / wanted - 1) > FREQUENCY_TOL

    problems = []
    if off(raw["f_low_hz"], F_LOW_HZ) or off(frequency[0], F_LOW_HZ):
        problems.append(f"the sweep starts at {frequency[0]:.9g} Hz, not {F_LOW_HZ:g}")
    if off(frequency[-1], raw["f_last_hz"]) or off(raw["f_tail_hz"], raw["f_last_hz"]):
        problems.append(f"the tail starts at {raw['f_tail_hz']:.9g} Hz, the main sweep ends at {frequency[-1]:.9g}")
    if off(raw["f_high_hz"], F_HIGH_HZ):
        problems.append(f"the tail ends at {raw['f_high_hz']:.9g} Hz, not {F_HIGH_HZ:g}")
    if off(raw["f_1mhz_hz"], F_1MHZ_HZ):
        problems.append(f"the density at 1 MHz was read at {raw['f_1mhz_hz']:.9g} Hz")
    widest = max(high / low for low, high in zip(frequency, frequency[1:]))
    if widest > 10 ** (1 / POINTS_PER_DECADE) * (1 + FREQUENCY_TOL):
        problems.append(f"a step of {widest:.6g} x in frequency: fewer than {POINTS_PER_DECADE} points a decade")
    if problems:
        raise CheckError("; ".join(problems))


def integral(frequency, density):
    """Integral of a density that is a power law between its points, as ngspice takes each source."""
    total = 0.0
    for (f1, n1), (f2, n2) in zip(zip(frequency, density), zip(frequency[1:], density[1:])):
        if n1 <= 0 or n2 <= 0:
            total += (n1 + n2) / 2 * (f2 - f1)
            continue
        slope = math.log(n2 / n1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += n1 * f1 * math.log(f2 / f1)
        else:
            total += n1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def figures(raw, frequency, density, total, parts, elements):
    """The shares and the rms noise of each group, with the checks that the files agree."""
    check_band(raw, frequency)

    # no negative density or source
    sources = own_sources(parts)
    negative = [(name, value) for _, name, value in sources if value < 0]
    if negative or min(density) < 0:
        worst = min(negative, key=lambda item: item[1]) if negative else ("density", min(density))
        raise CheckError(f"{len(negative)} noise source(s) negative, the lowest {worst[0]} = {worst[1]:.4g} V^2; "
                         f"a fully-on switch can read negative thermal noise")

    # the three totals agree
    summed = sum(value for _, _, value in sources)
    if abs(total / raw["main_v2"] - 1) > PARTS_TOL:
        raise CheckError(f"onoise_total {total:.9g} V^2 in the sources' file, main_v2 {raw['main_v2']:.9g} V^2")
    if abs(summed / total - 1) > PARTS_TOL:
        raise CheckError(f"the sources add up to {summed:.9g} V^2, onoise_total is {total:.9g} V^2")
    integrated = integral(frequency, density)
    error = integrated / total - 1
    if abs(error) > INTEGRAL_TOL:
        raise CheckError(f"the density integrates to {integrated:.6g} V^2, ngspice's total is {total:.6g} V^2 "
                         f"({100 * error:+.3f}%, more than {100 * INTEGRAL_TOL:g}%)")

    # every device in a group
    strings = string_groups(elements)
    grouped = {group: 0.0 for group in GROUPS}
    unplaced = {}
    for device, _, value in sources:
        group = device_group(device, elements, strings)
        if group is None:
            unplaced[device] = unplaced.get(device, 0.0) + value
        else:
            grouped[group] += value
    lost = sum(unplaced.values())
    if lost > UNPLACED_MAX * total:
        names = sorted(unplaced, key=unplaced.get, reverse=True)
        raise CheckError(f"{len(unplaced)} device(s) in no group carry {100 * lost / total:.3g}% of the noise "
                         f"power: {', '.join(names[:5])}")
    grouped["other"] += lost

    result = {"integral_err_pct": 100 * error}
    grouped["filter_r"] = sum(grouped[name] for name in FILTER_R)
    for group, value in grouped.items():
        result[f"share_{group}_pct"] = 100 * value / total
        result[f"vn_{group}_uvrms"] = math.sqrt(value) * 1e6
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (0, 4):
        print("usage: noise_figures.py [RAW DENSITY PARTS NETLIST]", file=sys.stderr)
        return 2

    # signoff starts post-scripts in the project's root, while the deck writes in its run folder
    folder = os.environ.get("SIGNOFF_DIR")
    if argv:
        paths = [Path(name) for name in argv]
    else:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            print("noise_figures: error: no netlist given and SIGNOFF_NETLIST not set", file=sys.stderr)
            return 2
        paths = [Path(name) for name in (RAW, DENSITY, PARTS, netlist)]
    paths = [path if path.is_absolute() or not folder else Path(folder) / path for path in paths]

    # read every file before any check
    try:
        raw = read_raw(paths[0])
        frequency, density = read_density(paths[1])
        total, parts = read_parts(paths[2])
        elements = read_cell(paths[3])
    except RawError as error:
        print(f"noise_figures: error: {error}", file=sys.stderr)
        return 2

    try:
        result = figures(raw, frequency, density, total, parts, elements)
    except CheckError as error:
        print(f"noise_figures: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
