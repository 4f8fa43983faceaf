"""Nodal analysis of a small biquad netlist in sympy, and the fast numeric coefficients synth uses.

A netlist is SPICE-like text, one element a line (`*` starts a comment):

    R1 in a          resistor, value is the symbol R1
    C5 a 0           capacitor, value is the symbol C5
    E1 out 0 opamp 0 x     op-amp: output, reference (0), non-inverting input, inverting input
    E2 m 0 p 0 -1    ideal VCVS, gain -1 (used for the crossed wires of a differential half circuit)
    E3 m in p in -1  a VCVS or an op-amp may be referenced to the input: the crossed wires of a complemented
                     half circuit, and the exact complement's op-amps (boxbiq/complement.py)

The input is the node `in`, driven by 1 V; node `0` is ground. With gbn=True each op-amp is the one-pole model
A(s) = GBn/s of "Gain-bandwidth compensation of the infinite-gain multiple-feedback low-pass active RC filter",
Chapter 2, equation (2.6); with gbn=False it is ideal (v+ = v-). Values are normalised (w0 = 1 rad/s), so GBn
is the op-amp's gain-bandwidth over w0.
"""

import hashlib
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

# sympy is imported only where a transfer function is derived: synth reads the coefficients from the
# generated table (coefficient_table.py), which keeps it interactive.


def _sympy():
    import sympy
    return sympy


def __getattr__(name):
    """The symbols s and GBn, made on first use."""
    if name == "s":
        return _sympy().Symbol("s")
    if name == "GBn":
        return _sympy().Symbol("GBn", positive=True)
    raise AttributeError(name)


def digest(netlist):
    """The key of a netlist in the generated table."""
    return hashlib.sha256(netlist.encode()).hexdigest()[:16]


@dataclass(frozen=True)
class Element:
    name: str
    kind: str           # "R", "C", "opamp", "vcvs"
    nodes: tuple        # R, C: (n1, n2); opamp: (out, ref, inp, inn); vcvs: (out, ref, cp, cn)
    gain: float = 0.0   # vcvs only


def parse(netlist):
    """Elements of a netlist text, in order."""
    out = []
    for raw in netlist.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        f = line.split()
        name, kind = f[0], f[0][0].upper()
        if kind in "RC" and len(f) == 3:
            out.append(Element(name, kind, (f[1], f[2])))
        elif kind == "E" and len(f) == 6 and f[3].lower() == "opamp":
            out.append(Element(name, "opamp", (f[1], f[2], f[4], f[5])))
        elif kind == "E" and len(f) == 6:
            out.append(Element(name, "vcvs", (f[1], f[2], f[3], f[4]), float(f[5])))
        else:
            raise ValueError(f"netlist line not understood: {raw!r}")
        if out[-1].kind in ("opamp", "vcvs") and out[-1].nodes[1] not in ("0", "in"):
            raise ValueError(f"{name}: output reference must be node 0 or the input")
    return out


def passive_names(netlist):
    return [e.name for e in parse(netlist) if e.kind in "RC"]


def symbols(names):
    sp = _sympy()
    return [sp.Symbol(n, positive=True) for n in names]


def solve(netlist, out_node="out", gbn=True):
    """H(s) = V(out_node)/V(in) from the nodal equations, as a cancelled sympy fraction.

    gbn: True gives every op-amp the one symbol GBn, False makes them ideal, and a tuple of op-amp names
    gives each of those its own symbol GBn_<name> and leaves the others ideal."""
    sp = _sympy()
    s, GBn = sp.Symbol("s"), sp.Symbol("GBn", positive=True)
    elems = parse(netlist)
    sources = [e for e in elems if e.kind in ("opamp", "vcvs")]
    driven = {e.nodes[0] for e in sources}
    nodes = sorted({n for e in elems for n in e.nodes} - {"0", "in"})
    v = {n: sp.Symbol("V_" + n) for n in nodes}
    v["0"], v["in"] = sp.Integer(0), sp.Integer(1)
    kcl = {n: sp.Integer(0) for n in nodes if n not in driven}   # a source's output node has no KCL: it supplies
    for e in elems:
        if e.kind in "RC":
            y = 1 / sp.Symbol(e.name, positive=True) if e.kind == "R" else s * sp.Symbol(e.name, positive=True)
            a, b = e.nodes
            if a in kcl:
                kcl[a] += y * (v[a] - v[b])
            if b in kcl:
                kcl[b] += y * (v[b] - v[a])
    eqs = list(kcl.values())
    for e in sources:
        o, ref, p, m = e.nodes
        if e.kind == "vcvs":
            eqs.append(v[o] - v[ref] - sp.nsimplify(e.gain) * (v[p] - v[m]))
        elif isinstance(gbn, tuple) and e.name in gbn:
            eqs.append(s * (v[o] - v[ref]) - sp.Symbol(f"GBn_{e.name}", positive=True) * (v[p] - v[m]))
        elif gbn is True:
            eqs.append(s * (v[o] - v[ref]) - GBn * (v[p] - v[m]))     # V(out) = (GBn/s)(V+ - V-), times s
        else:
            eqs.append(v[p] - v[m])
    unknowns = [v[n] for n in nodes]
    (sol,) = sp.linsolve(eqs, unknowns)     # sparse fraction-field elimination: fast for these sizes
    return sp.cancel(sp.together(sol[unknowns.index(v[out_node])]))


@lru_cache(maxsize=None)
def compiled(netlist, names, out_node, gbn):
    """(h, num_fn, den_fn): h the sympy H; the fns give coefficient lists, highest power of s first."""
    sp = _sympy()
    h = solve(netlist, out_node, gbn)
    args, num_c, den_c = coefficient_lists(netlist, names, out_node, gbn, h)
    return h, sp.lambdify(args, num_c, "numpy"), sp.lambdify(args, den_c, "numpy")


def coefficient_lists(netlist, names, out_node, gbn, h=None):
    """(arguments, numerator coefficients, denominator coefficients) as sympy expressions."""
    sp = _sympy()
    s = sp.Symbol("s")
    h = solve(netlist, out_node, gbn) if h is None else h
    num, den = sp.fraction(h)
    if isinstance(gbn, tuple):
        args = symbols(names) + [sp.Symbol(f"GBn_{name}", positive=True) for name in gbn]
    else:
        args = symbols(names) + ([sp.Symbol("GBn", positive=True)] if gbn else [])
    return args, sp.Poly(sp.expand(num), s).all_coeffs(), sp.Poly(sp.expand(den), s).all_coeffs()


def _table_functions(netlist, names, out_node, gbn):
    from boxbiq.theory.coefficient_table import TABLE
    return TABLE.get((digest(netlist), tuple(names), out_node, bool(gbn)))


def opamps(netlist):
    return [e.name for e in parse(netlist) if e.kind == "opamp"]


def coefficients(netlist, names, out_node, values, gbn):
    """(num, den) as numpy arrays, highest power first, den monic; gbn=None for the ideal op-amp.

    gbn may also be a dict of each op-amp's own GBn (every op-amp named, None for an ideal one)."""
    missing = set(names) - set(values)
    if missing:
        raise KeyError(f"values missing for {sorted(missing)}")
    if isinstance(gbn, dict):
        known = opamps(netlist)
        if sorted(gbn) != sorted(known):
            raise KeyError(f"GBn given for {', '.join(sorted(gbn)) or 'none'}; the op-amps are {', '.join(known)}")
        finite = tuple(name for name in known if gbn[name] is not None)
        num_fn, den_fn = compiled(netlist, tuple(names), out_node, finite)[1:]
        args = [float(values[n]) for n in names] + [float(gbn[name]) for name in finite]
    else:
        found = _table_functions(netlist, tuple(names), out_node, gbn is not None)
        num_fn, den_fn = found if found else compiled(netlist, tuple(names), out_node, gbn is not None)[1:]
        args = [float(values[n]) for n in names] + ([float(gbn)] if gbn is not None else [])
    num = np.atleast_1d(np.asarray(num_fn(*args), dtype=float))
    den = np.atleast_1d(np.asarray(den_fn(*args), dtype=float))
    num, den = np.trim_zeros(num, "f"), np.trim_zeros(den, "f")
    lead = den[0]
    return num / lead, den / lead
