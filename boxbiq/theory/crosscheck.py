"""The same H(s) from each circuit's netlist, solved by lcapy's own MNA, for the tests.

lcapy is slow to import; synth never imports this module. lcapy's op-amp gain must be constant, so the op-amps
get a gain symbol A; A(s) = GBn/s is put in afterwards, and gbn=False takes A to infinity.
"""

from functools import lru_cache

import sympy as sp
from lcapy import Circuit

from . import TOPOLOGIES
from .circuit import GBn, parse, s


def lcapy_netlist(netlist):
    """lcapy netlist text and the name of the op-amp gain symbol (none without op-amps)."""
    lines, gains = [], []
    for e in parse(netlist):
        if e.kind in "RC":
            lines.append(f"{e.name} {e.nodes[0]} {e.nodes[1]} {e.name}")
        elif e.kind == "opamp":
            o, ref, p, m = e.nodes
            gains = ["A_opamp"]     # one symbol for all: every op-amp has the same GBn, and lcapy is faster
            lines.append(f"{e.name} {o} {ref} opamp {p} {m} A_opamp")
        else:
            o, ref, p, m = e.nodes
            lines.append(f"{e.name} {o} {ref} {p} {m} {e.gain:g}")
    return "\n".join(lines), gains


@lru_cache(maxsize=None)
def _lcapy_solve(topology, shape, diff):
    """lcapy's H with the op-amp gain as a symbol: one solve serves gbn=True and gbn=False."""
    netlist, out_node = TOPOLOGIES[topology].netlist(shape, diff)
    text, gains = lcapy_netlist(netlist)
    return Circuit(text).transfer("in", 0, out_node, 0).sympy, gains


def lcapy_transfer(topology, shape, diff=False, gbn=True):
    """H(s) from lcapy, in boxbiq's own sympy symbols.

    gbn=True puts A(s) = GBn/s in each op-amp's gain; gbn=False takes every gain A to infinity together
    (H is rational in A: the ratio of the leading coefficients in A).
    """
    h, a = _own_symbols(*_lcapy_solve(topology, shape, diff))
    if gbn:
        return sp.cancel(sp.together(h.xreplace({a: GBn / s})))
    return _ideal_limit(h, a)


def _own_symbols(h, gains):
    """(H, A): lcapy's H in boxbiq's own symbols, every op-amp gain one symbol A."""
    names = {x.name: x for x in h.free_symbols}
    subs = {names[n]: sp.Symbol(n, positive=True) for n in names if n not in gains and n != "s"}
    if "s" in names:
        subs[names["s"]] = s
    a = sp.Symbol("A_common", positive=True)
    return sp.cancel(sp.together(h.xreplace(subs).xreplace({names[g]: a for g in gains if g in names}))), a


def _ideal_limit(h, a):
    """H as A goes to infinity (H is rational in A: the ratio of the leading coefficients in A)."""
    num, den = sp.fraction(h)
    num, den = sp.Poly(num, a), sp.Poly(den, a)
    if num.degree() > den.degree():
        raise ValueError("H grows without bound with the op-amp gain")
    lead_num = num.LC() if num.degree() == den.degree() else sp.Integer(0)
    return sp.cancel(lead_num / den.LC())


def difference(topology, shape, diff=False, gbn=True):
    """Numerator of boxbiq's H(s) minus lcapy's, expanded: 0 when they agree."""
    n1, d1 = sp.fraction(TOPOLOGIES[topology].transfer(shape, diff, gbn))
    n2, d2 = sp.fraction(lcapy_transfer(topology, shape, diff, gbn))
    return sp.expand(n1 * d2 - n2 * d1)


def lcapy_transfer_of(netlist, out_node):
    """H(s) of any netlist in boxbiq's language from lcapy, ideal op-amps, in boxbiq's own sympy symbols (the
    complements of boxbiq/complement.py)."""
    text, gains = lcapy_netlist(netlist)
    return _ideal_limit(*_own_symbols(Circuit(text).transfer("in", 0, out_node, 0).sympy, gains))
