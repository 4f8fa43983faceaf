"""boxbiq complement: a notch or an allpass from a bandpass, Hc = 1 - H with ideal op-amps ("Second-order Active
Filter (Biquad)", Advanced Analog IC Design for Communications, T.-H. Kuo: the sections "Generation of transfer
function poles" and "Enhanced Feedback Structure").

H(jw0) of the bandpass must be +1 for a notch (Hc = (s^2 + w0^2)/D) and +2 for an allpass (Hc = (s^2 - (w0/Q) s +
w0^2)/D). complement() sets it, with the ideal op-amp's H, by an element that leaves the poles alone:
    tow-thomas (diff): Rin = Rq/gain (x1 is a virtual ground: Rin is in no pole with an ideal op-amp);
    sallen-key bp: the input divider R1, R4 re-split with R1 || R4 kept (exact for any op-amp);
    mfb bp (diff): the input divider R1, R5 re-split with R1 || R5 kept (exact for any op-amp).
An inverting bandpass (MFB, the Tow-Thomas's bp: centre gain -Rq/Rin) gives 1 + |H| at w0, no notch; a fully
differential design swaps INP and INN first (H -> -H; in the half circuit the input reaches the network through
the crossed input wires Ein), a single-ended one is refused.

Single-ended (the Sallen-Key): the input and the ground of the passive network are swapped. Every element end, and
every op-amp input, on node 0 goes to the input and every one on the input goes to node 0; op-amp outputs stay
referenced to ground. Each node voltage V becomes V(in) - V, which leaves every branch equation and every v+ = v-
as it was. The poles are those of the bandpass for any op-amp gain (the two circuits are the same with the input
at 0 V).

Fully differential (--diff): a fully differential OTA has no non-inverting input to put on the input, so the swap
can't be drawn (its half circuit is kept as the derivation's check). The input is fed forward instead into the
network's own nodes, from INP and INN or crossed (-V(in)), and the output is taken where the bandpass's was:
    tow-thomas: Cff1 = C1 crossed into x1 (s^2), Rff2 = R21 crossed into x2 (s^0, through the second integrator
        and R12), and into x1 a conductance 1/Rin - 1/Rq (s), none for the notch, Rff1 = Rq for the allpass;
        Rin itself goes. Every bandpass has one.
    mfb: Cff = C2 C3/(C2 + C3) and Rff = R6 crossed into x (s^2 and s^0), and the divider at node a fed from the
        input with a drive of 1/R1 + (1/R1 + 1/R5) C2/(C2 + C3), 1/R1 + 1/R5 kept (so the poles stay). That drive
        must not pass 1/R1 + 1/R5, which needs Q^2 C3/C2 >= the centre gain (1 notch, 2 allpass); below it the
        MFB is refused. Any other passive feed into node a adds to its own admittance and moves D.
The feedforward into a virtual ground is in no pole with an ideal op-amp; with A = GBn/s it loads the virtual ground,
so the complement is compensated as its own circuit (compensate_complement).

Nothing here imports sympy unless .h, .hc or the *_gb functions are asked for: complement() and the numeric
coefficients run from the generated table (boxbiq/theory/coefficient_table.py).
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from boxbiq.theory import TOPOLOGIES, circuit

TARGETS = {"notch": 1.0, "allpass": 2.0}
# The element that sets the centre gain: "Rin" scales 1/gain; a pair is an input divider (to input, to ground).
GAIN_ELEMENT = {("tow-thomas", True): "Rin", ("sallen-key", False): ("R1", "R4"), ("mfb", True): ("R1", "R5")}
INPUT_SWAP = "Ein inx 0 in 0 -1   ; INP and INN swapped: the crossed input wires of the half circuit"
GAIN_TOL = 1e-9
BANDPASS_TOL = 1e-12      # the bandpass numerator's s^0 term against its s^1 term
OPEN_TOL = 1e-9           # a feedforward conductance this small against its node's is left open
SWAP, FULLY_DIFFERENTIAL = "swap", "fully-differential"

# The fully differential complements, as half circuits: (element or None, line). {src} is the side of the input
# that feeds the element (in, or inx crossed); a line whose element is open is left out.
FD_LINES = {
    "tow-thomas": [
        ("Rff1", "Rff1 {src} x1   ; s term: 1/Rin - 1/Rq of the bandpass"),
        ("Cff1", "Cff1 inx x1   ; s^2 term"),
        ("R12", "R12 lpn x1"),
        ("Rq", "Rq x1 bp"),
        ("C1", "C1 x1 bp"),
        (None, "E1 bp 0 opamp 0 x1"),
        ("R21", "R21 bp x2"),
        ("Rff2", "Rff2 inx x2   ; s^0 term, through the second integrator and R12"),
        ("C2", "C2 x2 lp"),
        (None, "E2 lp 0 opamp 0 x2"),
        (None, "E3 lpn 0 lp 0 -1   ; the crossed wires: exact in differential mode"),
        (None, INPUT_SWAP),
    ],
    "mfb": [
        ("R1", "R1 {src} a   ; the divider's drive from the input"),
        ("R5", "R5 a 0"),
        ("C2", "C2 a out"),
        ("C3", "C3 a x"),
        ("R6", "R6 x out"),
        ("Rff", "Rff inx x   ; s^0 term"),
        ("Cff", "Cff inx x   ; s^2 term"),
        (None, "E1 out 0 opamp 0 x"),
        (None, INPUT_SWAP),
    ],
}
# The elements a fully differential complement adds to the bandpass's network.
FEEDFORWARD = {"tow-thomas": ("Rff1", "Cff1", "Rff2"), "mfb": ("Rff", "Cff")}
# Compensation of a fully differential complement: two groups scaled together, as the bandpass's KEEP_GAIN.
FD_GROUPS = {"tow-thomas": (("R12", "R21", "Rff2"), ("Rq", "Rff1")), "mfb": (("R1", "R5"), ("R6", "Rff"))}


class ComplementError(ValueError):
    """No complement: the message says why (not a bandpass, inverting and single-ended, a gain out of reach, no
    fully differential feedforward)."""


def _swap(node: str) -> str:
    return {"0": "in", "in": "0"}.get(node, node)


def _line(e: circuit.Element) -> str:
    if e.kind in "RC":
        return f"{e.name} {e.nodes[0]} {e.nodes[1]}"
    o, ref, p, m = e.nodes
    if e.kind == "opamp":
        return f"{e.name} {o} {ref} opamp {p} {m}"
    return f"{e.name} {o} {ref} {p} {m} {e.gain:g}"


def _rewrite(netlist: str, change, note=None) -> str:
    """Each element line through change(element) -> element; comments kept, note(element) added to them."""
    out = []
    for raw in netlist.splitlines():
        text, _, comment = raw.partition(";")
        if not text.strip() or text.strip().startswith("*"):
            out.append(raw)
            continue
        (e,) = circuit.parse(text)
        line = _line(change(e))
        if note and note(e):
            comment = f"{comment.rstrip()}{',' if comment.strip() else ''} {note(e)}"
        out.append(f"{line}   ;{comment}" if comment else line)
    return "\n".join(out) + "\n"


def complemented_netlist(netlist: str) -> str:
    """The input/ground swap of a theory netlist (its passive elements, op-amp inputs and VCVS nodes)."""
    def change(e):
        if e.kind == "opamp":
            o, ref, p, m = e.nodes
            return circuit.Element(e.name, e.kind, (o, ref, _swap(p), _swap(m)))
        return circuit.Element(e.name, e.kind, tuple(_swap(n) for n in e.nodes), e.gain)

    body = _rewrite(netlist, change, lambda e: "mirrored about the input by the swap" if e.kind == "vcvs" else "")
    return "* complement: input and ground swapped (Hc = 1 - H with ideal op-amps)\n" + body


def exact_complement_netlist(netlist: str) -> str:
    """The swap with the op-amp outputs referenced to the input as well: Hc = 1 - H for any op-amp gain (a
    reference for the finite-GB difference; an op-amp output can't be referenced to the input in a circuit)."""
    def change(e):
        return circuit.Element(e.name, e.kind, tuple(_swap(n) for n in e.nodes), e.gain)

    return "* exact complement: input and ground swapped, op-amp outputs too\n" + _rewrite(netlist, change)


def swapped_inputs_netlist(netlist: str) -> str:
    """A differential half circuit with INP and INN swapped: the network sees -V(in) at node inx."""
    if "inx" in {n for e in circuit.parse(netlist) for n in e.nodes}:
        raise ComplementError("the netlist already has a node inx")

    def change(e):
        if e.kind == "opamp":
            o, ref, p, m = e.nodes
            return circuit.Element(e.name, e.kind, (o, ref) + tuple("inx" if n == "in" else n for n in (p, m)))
        return circuit.Element(e.name, e.kind, tuple("inx" if n == "in" else n for n in e.nodes), e.gain)

    return _rewrite(netlist, change) + INPUT_SWAP + "\n"


def fd_admittances(topology: str, v: dict) -> dict:
    """The fully differential complement's elements from the bandpass's values as complemented (floats or sympy
    symbols): a resistor as its conductance, signed (negative: fed from the crossed input), a capacitor as itself.
    Elements the complement keeps from the bandpass are not listed."""
    if topology == "tow-thomas":
        return {"Rff1": 1 / v["Rin"] - 1 / v["Rq"], "Cff1": v["C1"], "Rff2": 1 / v["R21"]}
    if topology == "mfb":
        total = 1 / v["R1"] + 1 / v["R5"]
        drive = 1 / v["R1"] + total * v["C2"] / (v["C2"] + v["C3"])
        return {"R1": drive, "R5": total - drive, "Rff": 1 / v["R6"], "Cff": v["C2"] * v["C3"] / (v["C2"] + v["C3"])}
    raise ComplementError(f"{topology}: no fully differential complement")


def _open_condition(topology: str, name: str) -> dict:
    """The relation among the bandpass's symbols under which an element of the complement is open."""
    import sympy as sp
    r = {n: sp.Symbol(n, positive=True) for n in ("Rin", "Rq", "R1", "R5", "C2", "C3")}
    if (topology, name) == ("tow-thomas", "Rff1"):
        return {r["Rin"]: r["Rq"]}
    if (topology, name) == ("mfb", "R5"):
        return {r["R5"]: r["R1"] * r["C3"] / r["C2"]}
    raise ComplementError(f"{topology}: {name} can't be open")


def fd_netlist(topology: str, sources: dict[str, str]) -> str:
    """The half circuit of a fully differential complement; sources gives each resistor that some designs leave
    open, or feed from either side, its input node (in or inx), and lacks the open ones."""
    lines = [f"* {topology} bp, fully differential complement: the input fed forward into the network's own nodes"]
    optional = {"tow-thomas": ("Rff1",), "mfb": ("R1", "R5")}[topology]
    for name, line in FD_LINES[topology]:
        if name in optional and name not in sources:
            continue
        lines.append(line.format(src=sources.get(name, "")))
    return "\n".join(lines) + "\n"


def fd_variants():
    """(topology, to, netlist) of every fully differential complement complement() can write."""
    yield "tow-thomas", "notch", fd_netlist("tow-thomas", {})
    yield "tow-thomas", "allpass", fd_netlist("tow-thomas", {"Rff1": "in"})
    for to in TARGETS:
        yield "mfb", to, fd_netlist("mfb", {"R1": "in", "R5": "0"})
    yield "mfb", "notch at Q^2 C3/C2 = 1", fd_netlist("mfb", {"R1": "in"})


def _fd_complement(topology: str, values: dict[str, float]) -> tuple[str, dict[str, float], tuple[str, ...]]:
    """(netlist, the complement's values in netlist order, open elements) from the bandpass as complemented."""
    made = fd_admittances(topology, values)
    if topology == "tow-thomas":
        new = {"Cff1": made["Cff1"], "Rff2": 1 / made["Rff2"]}
        sources = {}
        if abs(made["Rff1"]) > OPEN_TOL / values["Rq"]:
            sources["Rff1"] = "in" if made["Rff1"] > 0 else "inx"
            new["Rff1"] = 1 / abs(made["Rff1"])
    else:
        total = 1 / values["R1"] + 1 / values["R5"]
        new = {"R1": 1 / made["R1"], "Rff": 1 / made["Rff"], "Cff": made["Cff"]}
        sources = {"R1": "in"}
        if made["R5"] > OPEN_TOL * total:
            sources["R5"] = "0"
            new["R5"] = 1 / made["R5"]
    text = fd_netlist(topology, sources)
    names = tuple(circuit.passive_names(text))
    opened = tuple(n for n in ("Rff1", "R5") if n in made and n not in names)
    return text, {n: new[n] if n in new else values[n] for n in names}, opened


def supported() -> list[tuple[str, bool]]:
    """(topology, diff) of the bandpasses that have a complement here."""
    return list(GAIN_ELEMENT)


def netlists(topology: str, diff: bool) -> tuple[str, str, str, tuple[str, ...]]:
    """(bandpass netlist as complemented, with INP/INN swapped where needed; its input/ground swap; output node;
    element names). The inverting bandpasses are the differential ones here, so diff decides the swap. For a
    differential design the swap is the half circuit's complement, the derivation's check only."""
    module = TOPOLOGIES[topology]
    text, out_node = module.netlist("bp", diff)
    names = tuple(module.elements("bp", diff))
    if diff:
        text = swapped_inputs_netlist(text)
    return text, complemented_netlist(text), out_node, names


@dataclass
class Complemented:
    topology: str
    diff: bool
    to: str
    values: dict[str, float]          # the bandpass's values after the centre gain is set
    values_given: dict[str, float]
    centre_gain: float                # H(jw0) of the bandpass that is complemented (after the INP/INN swap)
    centre_gain_given: float          # H(jw0) of the bandpass as given
    swapped_inputs: bool
    bandpass_netlist: str             # as complemented: INP/INN swapped if swapped_inputs
    netlist: str                      # the complement: the swap, or the fully differential feedforward
    out_node: str
    names: tuple[str, ...]            # the bandpass's elements
    notes: str
    complement_values: dict[str, float]   # the complement's elements, in its netlist's order
    construction: str = SWAP
    feedforward: tuple[str, ...] = ()
    opened: tuple[str, ...] = ()      # elements of the general form left open (their conductance is 0)
    w0: float = 1.0                   # the ideal pair's w0 (1 for ideal values; compensated ones sit near it)

    @property
    def complement_names(self) -> tuple[str, ...]:
        return tuple(self.complement_values)

    @property
    def half_circuit_netlist(self) -> str:
        """The input/ground swap of the bandpass: the complement itself when single-ended, else the check."""
        return complemented_netlist(self.bandpass_netlist)

    def coefficients(self, gbn=None, values=None):
        """(num, den) of Hc, highest power first, den monic; gbn None for the ideal op-amp; values default to
        complement_values."""
        return circuit.coefficients(self.netlist, self.complement_names, self.out_node,
                                    self.complement_values if values is None else values, gbn)

    def bandpass_coefficients(self, gbn=None):
        return circuit.coefficients(self.bandpass_netlist, self.names, self.out_node, self.values, gbn)

    @cached_property
    def h(self):
        """H(s) of the bandpass (as complemented), ideal op-amps, in the element symbols."""
        return circuit.compiled(self.bandpass_netlist, self.names, self.out_node, False)[0]

    @cached_property
    def hc(self):
        """Hc(s) of the complement, ideal op-amps, in its element symbols."""
        return circuit.compiled(self.netlist, self.complement_names, self.out_node, False)[0]

    def difference(self, gbn: bool = False):
        """Hc - (1 - H) in sympy, cancelled: 0 with ideal op-amps; with A = GBn/s (gbn=True) it is not. A fully
        differential complement's elements are put in as the bandpass's symbols (fd_admittances), and an open
        element's relation (the centre gain that opens it) is put in both."""
        if self.construction == SWAP:
            return difference(self.bandpass_netlist, self.netlist, self.names, self.out_node, gbn)
        return fd_difference(self.topology, self.bandpass_netlist, self.netlist, self.names, self.out_node,
                             self.opened, gbn)

    def difference_half_circuit(self, gbn: bool = False):
        """The same for the input/ground swap of the bandpass (the derivation's check for --diff)."""
        return difference(self.bandpass_netlist, self.half_circuit_netlist, self.names, self.out_node, gbn)

    def difference_exact(self, gbn: bool = True):
        """Hc of the exact swap (op-amp outputs on the input) - (1 - H): 0 for any op-amp gain."""
        return difference(self.bandpass_netlist, exact_complement_netlist(self.bandpass_netlist), self.names,
                          self.out_node, gbn)


def unit_counts(result: Complemented, counts: dict[str, int] | None) -> dict[str, int] | None:
    """Whole-unit counts of the complement's elements (the fully differential Tow-Thomas: each resistor a string
    of unit rppd, each capacitor a bank of unit cap_cmim); ComplementError, with how far from whole, if one is
    not a whole number. None stays None."""
    if counts is None:
        return None
    if (result.topology, result.diff) != ("tow-thomas", True):
        raise ComplementError(f"{result.topology}: unit counts are kept only for the fully differential Tow-Thomas")
    missing = [n for n in result.names if n not in counts]
    if missing:
        raise ComplementError(f"unit counts: missing {', '.join(missing)}")
    unit = {"R": result.values_given["R12"] / counts["R12"], "C": result.values_given["C1"] / counts["C1"]}
    for name in result.names:
        got = result.values_given[name] / unit[name[0]]
        if abs(got - counts[name]) > 1e-9 * counts[name]:
            raise ComplementError(f"unit counts: {name} is {counts[name]} units in the design but its value is "
                                  f"{got:.6g} units")
    out = {}
    for name, value in result.complement_values.items():
        got = value / unit[name[0]]
        kind = "unit resistors" if name.startswith("R") else "unit capacitors"
        if abs(got - round(got)) > 1e-9 * max(got, 1.0) or round(got) < 1:
            raise ComplementError(f"{name} would be {got:.6g} {kind} for the {result.to}, "
                                  f"{abs(got - round(got)):.3g} from a whole number (Rq is {counts['Rq']} units, "
                                  f"the centre gain {result.centre_gain:g})")
        out[name] = int(round(got))
    return out


def difference(bandpass_netlist, complement_netlist, names, out_node, gbn):
    import sympy as sp
    h = circuit.compiled(bandpass_netlist, tuple(names), out_node, gbn)[0]
    hc = circuit.compiled(complement_netlist, tuple(names), out_node, gbn)[0]
    return sp.cancel(sp.together(hc - (1 - h)))


def fd_substitution(topology, names, complement_netlist, opened):
    """(condition, put) in sympy: condition the relation among the bandpass's symbols under which the open
    elements are open (for H and for Hc), put each of the complement's symbols as the bandpass's (fd_admittances)."""
    import sympy as sp
    symbol = {n: sp.Symbol(n, positive=True) for n in names}
    condition = {}
    for name in opened:
        condition.update(_open_condition(topology, name))
    made = {n: sp.sympify(v).xreplace(condition) for n, v in fd_admittances(topology, symbol).items()}
    put = {}
    for e in circuit.parse(complement_netlist):
        if e.kind not in "RC":
            continue
        if e.name in made and e.kind == "C":
            value = made[e.name]
        elif e.name == "Rff1":
            value = (1 if "in" in e.nodes else -1) / made[e.name]     # signed: negative from the crossed input
        elif e.name in made:
            value = 1 / made[e.name]
        else:
            value = symbol[e.name].xreplace(condition)
        put[sp.Symbol(e.name, positive=True)] = value
    return condition, put


def fd_difference(topology, bandpass_netlist, complement_netlist, names, out_node, opened, gbn):
    """Hc - (1 - H) of a fully differential complement, its elements in the bandpass's symbols."""
    import sympy as sp
    condition, put = fd_substitution(topology, names, complement_netlist, opened)
    h = circuit.compiled(bandpass_netlist, tuple(names), out_node, gbn)[0].xreplace(condition)
    hc = circuit.compiled(complement_netlist, tuple(circuit.passive_names(complement_netlist)), out_node,
                          gbn)[0].xreplace(put)
    return sp.cancel(sp.together(hc - (1 - h)))


def _centre_gain(num, den) -> tuple[float, float]:
    """(H(jw0), w0) of an ideal bandpass k s / (s^2 + a s + b); ComplementError if H is not of that form."""
    if len(den) != 3 or len(num) != 2 or abs(num[1]) > BANDPASS_TOL * abs(num[0]):
        raise ComplementError(f"H(s) is not a bandpass k s/(s^2 + a s + b): numerator {list(num)}, "
                              f"denominator {list(den)}")
    if not (den[1] > 0 and den[2] > 0):
        raise ComplementError(f"the bandpass's poles are not in the left half-plane: denominator {list(den)}")
    return float(num[0] / den[1]), math.sqrt(den[2])


def _check_values(names, values) -> dict[str, float]:
    missing = [n for n in names if n not in values]
    extra = [n for n in values if n not in names]
    if missing or extra:
        raise ComplementError("values: " + "; ".join(
            part for part in (missing and f"missing {', '.join(missing)}", extra and f"unknown {', '.join(extra)}")
            if part))
    out = {}
    for n in names:
        v = values[n]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise ComplementError(f"values: {n} = {v!r} is not a positive finite number")
        out[n] = float(v)
    return out


def complement(topology: str, shape: str, values: dict, diff: bool, to: str) -> Complemented:
    """The notch or allpass from a bandpass's normalised values (w0 = 1 rad/s)."""
    if to not in TARGETS:
        raise ComplementError(f"to: {to!r} is neither notch nor allpass")
    if topology not in TOPOLOGIES:
        raise ComplementError(f"unknown topology {topology!r}; known: {', '.join(TOPOLOGIES)}")
    if shape != "bp":
        raise ComplementError(f"a {shape} design is not a bandpass: only a bandpass (bp) has a complement that is a "
                              f"{to}")
    module = TOPOLOGIES[topology]
    try:
        text, out_node = module.netlist("bp", diff)
        names = tuple(module.elements("bp", diff))
    except ValueError as error:
        raise ComplementError(f"{topology} bp{' (diff)' if diff else ''}: {error}") from None
    given = _check_values(names, values)
    num, den = circuit.coefficients(text, names, out_node, given, None)
    gain_given, w0 = _centre_gain(num, den)

    if gain_given < 0 and not diff:
        if topology == "tow-thomas":
            how = "the fully differential Tow-Thomas (--diff) swaps INP and INN to make it non-inverting"
        else:
            how = "a non-inverting bandpass (sallen-key bp) or a fully differential design is needed"
        raise ComplementError(
            f"{topology} bp: an inverting bandpass (centre gain {gain_given:.6g}); the swap of input and ground "
            f"gives 1 - H = {1 - gain_given:.6g} at w0, no {to}, and a single-ended design has no INP/INN to swap: "
            f"{how}")
    key = (topology, bool(diff))
    if key not in GAIN_ELEMENT:
        raise ComplementError(f"{topology} bp{' (diff)' if diff else ''}: no complement built here; built: "
                              + ", ".join(f"{t}{' (diff)' if d else ''}" for t, d in GAIN_ELEMENT))
    swapped = gain_given < 0
    if not swapped and diff:
        raise ComplementError(f"{topology} bp (diff): a non-inverting differential bandpass is not expected here "
                              f"(centre gain {gain_given:.6g})")
    bp_text, c_text, out_node, _ = netlists(topology, diff)
    gain_now = -gain_given if swapped else gain_given
    target = TARGETS[to]
    notes = []
    if swapped:
        notes.append(f"INP and INN swapped (centre gain {gain_given:.6g} -> {gain_now:.6g})")

    new = dict(given)
    element = GAIN_ELEMENT[key]
    if element == "Rin":
        new["Rin"] = given["Rin"] * gain_now / target
        notes.append(f"Rin set to {new['Rin']:.6g} (was {given['Rin']:.6g}; Rq {given['Rq']:.6g}) for centre "
                     f"gain {target:+g}")
    else:
        r_in, r_gnd = element
        rp = given[r_in] * given[r_gnd] / (given[r_in] + given[r_gnd])
        alpha = rp / given[r_in] * target / gain_now      # the divider's new V(a)/V(in), unloaded
        if alpha >= 1 - 1e-9:
            raise ComplementError(
                f"{topology} bp: centre gain {gain_now:.6g}; the input divider {r_in}, {r_gnd} can give at most "
                f"{gain_now * given[r_in] / rp:.6g} at these poles ({r_in} = {rp:.6g}, {r_gnd} open), not the "
                f"{target:g} {'a notch' if to == 'notch' else 'an allpass'} needs")
        new[r_in], new[r_gnd] = rp / alpha, rp / (1 - alpha)
        notes.append(f"input divider {r_in} = {new[r_in]:.6g}, {r_gnd} = {new[r_gnd]:.6g} (was {given[r_in]:.6g}, "
                     f"{given[r_gnd]:.6g}; {r_in} || {r_gnd} = {rp:.6g} kept) for centre gain {target:+g}")
    got, _ = _centre_gain(*circuit.coefficients(bp_text, names, out_node, new, None))
    if abs(got - target) > GAIN_TOL * target:
        raise ComplementError(f"centre gain {got:.12g} after setting {element}, not {target:g}")
    common = dict(topology=topology, diff=bool(diff), to=to, values=new, values_given=given, centre_gain=got,
                  centre_gain_given=gain_given, swapped_inputs=swapped, bandpass_netlist=bp_text, out_node=out_node,
                  names=names, w0=w0)
    if not diff:
        notes.append("input and ground swapped: Hc = 1 - H")
        return Complemented(**common, netlist=c_text, notes="; ".join(notes), complement_values=dict(new))

    # fully differential: the input fed forward into the network's own nodes
    if topology == "mfb":
        made = fd_admittances(topology, new)
        total = 1 / new["R1"] + 1 / new["R5"]
        if made["R5"] < -OPEN_TOL * total:
            q = math.sqrt(den[2]) / den[1]
            raise ComplementError(
                f"mfb bp (diff): no fully differential {to}: node a would need a drive of {made['R1']:.6g} from the "
                f"input, more than its own conductance 1/R1 + 1/R5 = {total:.6g} (Q^2 C3/C2 = "
                f"{q * q * new['C3'] / new['C2']:.6g}, the {to} needs at least {target:g})")
    text, complement_values, opened = _fd_complement(topology, new)
    elements = {e.name: e for e in circuit.parse(text)}
    feedforward = tuple(n for n in FEEDFORWARD[topology] if n in complement_values)
    fed = []
    for name in feedforward + (("R1",) if topology == "mfb" else ()):
        a, b = elements[name].nodes
        side = "the crossed input" if a == "inx" else "the input"
        fed.append(f"{name} = {complement_values[name]:.6g} from {side} into {b}")
    notes.append("fed forward: " + ", ".join(fed))
    if opened:
        notes.append(f"{', '.join(opened)} open at this centre gain")
    if topology == "tow-thomas":
        notes.append("Rin taken into Rff1 (1/Rff1 = 1/Rin - 1/Rq)")
    notes.append("Hc = 1 - H with ideal op-amps")
    return Complemented(**common, netlist=text, notes="; ".join(notes), complement_values=complement_values,
                        construction=FULLY_DIFFERENTIAL, feedforward=feedforward, opened=opened)


def compensate_complement(result: Complemented, q: float, gbn: float) -> dict[str, float]:
    """The fully differential complement's values with its own dominant pair placed on w0 = 1 and Q for
    A = GBn/s (the feedforward loads the virtual grounds, so the bandpass's compensation does not carry over).

    tow-thomas: R12, R21, Rff2 together and Rq, Rff1 together. mfb: R1, R5 together and R6 on its own, with
    Rff scaled against 1/R1 + 1/R5 and the divider split again, so that the zeros, which are the ideal
    network's at any GB (one op-amp: a zero output holds x at 0), stay on w0 = 1 with the notch's 0 or the
    allpass's -1/Q as their s term."""
    from boxbiq.compensate import place

    if result.construction != FULLY_DIFFERENTIAL:
        raise ComplementError("the swap keeps the bandpass's poles: compensate the bandpass instead")
    start = dict(result.complement_values)
    label = f"{result.topology} bp (diff) {result.to} Q {q:g}"
    if result.topology == "tow-thomas":
        groups = tuple(tuple(n for n in group if n in start) for group in FD_GROUPS["tow-thomas"])

        def den_of(values, g):
            return result.coefficients(g, values)[1]

        values, _ = place(den_of, start, groups, q, gbn, label, " with ".join("-".join(g) for g in groups))
        return values

    if "R5" in result.opened:
        raise ComplementError(f"{label}: R5 is open here, and the compensated divider would need it")

    def total(values):
        return 1 / values["R1"] + 1 / values["R5"]

    def tie(values):
        return {**values, "Rff": start["Rff"] * total(values) / total(start)}

    def den_of(values, g):
        return result.coefficients(g, tie(values))[1]

    values, _ = place(den_of, start, (("R1", "R5"), ("R6",)), q, gbn, label, "R1R5-R6 with Rff")
    values = tie(values)
    conductance = total(values)
    c2, c3, cff, gff = values["C2"], values["C3"], values["Cff"], 1 / values["Rff"]
    s_term = 0.0 if result.to == "notch" else cff * (c2 + c3) / q
    drive = (gff * (c2 + c3) + cff * conductance + s_term) / c3
    if drive >= conductance * (1 - OPEN_TOL):
        raise ComplementError(f"{label}: the compensated divider would need a drive of {drive:.6g} from the input, "
                              f"not below its own conductance {conductance:.6g}")
    values["R1"], values["R5"] = 1 / drive, 1 / (conductance - drive)
    return values


# ---------------------------------------------------------------- ngspice confirmation

NOTCH_DEPTH_DB = -40.0        # |Hc(j w0)| below this
ALLPASS_RIPPLE_DB = 0.1       # max - min of |Hc| over f0/SPAN .. SPAN f0
TEMPLATE = "vcvs_complement.sp.j2"
TEMPLATE_FD = "vcvs_complement_fd.sp.j2"
VCM_V = 0.6                   # input and output common mode of the fully differential deck


class ConfirmationError(RuntimeError):
    """The complement could not be confirmed in ngspice, or it missed its figure."""


def _spice_lines(netlist: str, suffix: str, values_si: dict[str, float]) -> list[str]:
    """SPICE lines of a theory netlist: nodes other than 0 and in take the suffix, op-amps the VCVS subcircuit."""
    def node(n):
        return n if n in ("0", "in") else f"{n}_{suffix}"

    lines = []
    for e in circuit.parse(netlist):
        if e.kind in "RC":
            lines.append(f"{e.name}_{suffix} {node(e.nodes[0])} {node(e.nodes[1])} {values_si[e.name]:.12g}")
        elif e.kind == "opamp":
            o, _, p, m = e.nodes
            lines.append(f"X{e.name}_{suffix} {node(p)} {node(m)} {node(o)} opamp_1p")
        else:
            o, ref, p, m = e.nodes
            lines.append(f"{e.name}_{suffix} {node(o)} {node(ref)} {node(p)} {node(m)} {e.gain:g}")
    return lines


def _fd_spice_lines(netlist: str, suffix: str, values_si: dict[str, float]) -> list[str]:
    """SPICE lines of the full circuit of a fully differential half circuit: each node twice (p and n), in on
    inp and inn, the crossed wires (a VCVS of gain -1 on 0) as the other side's node, an element on 0 as one
    element between the sides, each op-amp an ota_fd_1p with the half circuit's inverting input on its own side.
    ConfirmationError for what a fully differential OTA can't be: an input on anything but the network's node."""
    elements = circuit.parse(netlist)
    for e in elements:
        if e.kind == "opamp" and (e.nodes[1] != "0" or e.nodes[2] != "0"):
            raise ConfirmationError(f"{e.name}: its non-inverting input is on {e.nodes[2]}, its output referenced "
                                    f"to {e.nodes[1]}; a fully differential OTA has both inputs on the network's "
                                    "virtual grounds")
    crossed = {}
    for e in elements:
        if e.kind == "vcvs":
            o, ref, p, m = e.nodes
            if ref != "0" or m != "0" or e.gain != -1:
                raise ConfirmationError(f"{e.name}: a VCVS other than crossed wires (gain -1 on node 0) has no "
                                        "fully differential build")
            crossed[o] = p

    def node(n, side):
        if n in crossed:
            return node(crossed[n], "n" if side == "p" else "p")
        if n == "in":
            return f"in{side}"
        return f"{n}_{suffix}{side}"

    lines = []
    for e in elements:
        if e.kind in "RC":
            a, b = e.nodes
            if "0" in e.nodes:
                inner = b if a == "0" else a
                value = values_si[e.name] * (2 if e.kind == "R" else 0.5)
                lines.append(f"{e.name}_{suffix} {node(inner, 'p')} {node(inner, 'n')} {value:.12g}")
            else:
                for side in "pn":
                    lines.append(f"{e.name}_{suffix}{side} {node(a, side)} {node(b, side)} {values_si[e.name]:.12g}")
        elif e.kind == "opamp":
            o, _, _, m = e.nodes
            lines.append(f"X{e.name}_{suffix} {node(m, 'n')} {node(m, 'p')} {node(o, 'p')} {node(o, 'n')} vocm "
                         "ota_fd_1p")
    return lines


def render(result: Complemented, gbn: float = 1e6, values: dict[str, float] | None = None) -> str:
    """The deck of the bandpass (suffix bp) and of its complement (suffix c), both from the theory netlists: the
    half circuits for the swap, the full circuits for a fully differential complement. values are the
    complement's (default complement_values, such as compensated ones); the bandpass keeps result.values."""
    import jinja2

    from boxbiq import confirm as cf

    if isinstance(gbn, bool) or not isinstance(gbn, (int, float)) or not math.isfinite(gbn) or gbn <= 0:
        raise ConfirmationError(f"gbn = {gbn!r} is not a positive finite number")
    c_base = 1 / (2 * math.pi * cf.F0_HZ * cf.R_BASE_OHM)

    def si(given):
        return {n: v * (cf.R_BASE_OHM if n.startswith("R") else c_base) for n, v in given.items()}

    fd = result.construction == FULLY_DIFFERENTIAL
    lines = _fd_spice_lines if fd else _spice_lines
    complement_si = si(result.complement_values if values is None else values)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(cf.TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.filters["num"] = cf._num
    return env.get_template(TEMPLATE_FD if fd else TEMPLATE).render(
        r=result, gbn=gbn, gb_hz=gbn * cf.F0_HZ, a0=cf.A0, rpole=cf.RPOLE_OHM, pi=math.pi, r_base=cf.R_BASE_OHM,
        c_base=c_base, f0_hz=cf.F0_HZ * result.w0, per_decade=cf.PER_DECADE, f_start_hz=cf.F0_HZ / cf.SPAN,
        f_stop_hz=cf.F0_HZ * cf.SPAN, bandpass=lines(result.bandpass_netlist, "bp", si(result.values)),
        complement=lines(result.netlist, "c", complement_si), out_bp=f"{result.out_node}_bp",
        out_c=f"{result.out_node}_c", vcm_v=VCM_V)


FIGURES = ("points", "bp_gain_f0_db", "bp_phase_f0_deg", "hc_f0_db", "hc_max_db", "hc_min_db", "hc_phase_f0_deg",
           "sum_err", "f0_hz")
FIGURES_FD = FIGURES + ("ocm_err_bp_mv", "ocm_err_c_mv", "hc_ocm_max")


def confirm(result: Complemented, gbn: float = 1e6, folder: str | Path | None = None,
            values: dict[str, float] | None = None) -> dict[str, float]:
    """ngspice figures of the bandpass and its complement: the printed ones plus hc_ripple_db; folder keeps the
    run (it must not exist); values as render's. A missing ngspice, an ngspice error or a missing figure raise
    ConfirmationError."""
    import tempfile

    from boxbiq import confirm as cf

    deck = render(result, gbn, values)
    with tempfile.TemporaryDirectory(prefix="boxbiq-complement-") as tmp:
        where = Path(tmp) if folder is None else Path(folder)
        if folder is not None:
            where.mkdir(parents=True)
        try:
            figures, log = cf.run_ngspice(deck, where)
        except cf.ConfirmError as error:
            raise ConfirmationError(str(error)) from None
    need = FIGURES_FD if result.construction == FULLY_DIFFERENTIAL else FIGURES
    missing = [name for name in need if name not in figures]
    if missing:
        raise ConfirmationError(f"ngspice printed no {', '.join(missing)}:\n{log[-2000:]}")
    expect = int(round(cf.PER_DECADE * math.log10(cf.SPAN * cf.SPAN))) + 1
    if figures["points"] != expect:
        raise ConfirmationError(f"ngspice printed points = {figures['points']}, expected {expect}")
    figures["hc_ripple_db"] = figures["hc_max_db"] - figures["hc_min_db"]
    return figures


def check(figures: dict[str, float], to: str) -> list[str]:
    """What the figures miss ([] when the notch or the allpass is met)."""
    misses = []
    if abs(figures["bp_gain_f0_db"] - 20 * math.log10(TARGETS[to])) > 0.01:
        misses.append(f"bandpass gain at f0 {figures['bp_gain_f0_db']:.4f} dB, not {20 * math.log10(TARGETS[to]):.4f}")
    if to == "notch" and not figures["hc_f0_db"] < NOTCH_DEPTH_DB:
        misses.append(f"notch depth {figures['hc_f0_db']:.2f} dB, not below {NOTCH_DEPTH_DB:g} dB")
    if to == "allpass":
        if not figures["hc_ripple_db"] < ALLPASS_RIPPLE_DB:
            misses.append(f"allpass ripple {figures['hc_ripple_db']:.4f} dB, not within {ALLPASS_RIPPLE_DB:g} dB")
        if abs(figures["hc_phase_f0_deg"] + 180) > 1.0:
            misses.append(f"allpass phase at f0 {figures['hc_phase_f0_deg']:.3f} deg, not -180")
    return misses
