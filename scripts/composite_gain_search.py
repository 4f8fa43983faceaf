#!/usr/bin/env python3
"""The search behind boxbiq.sens's non-inverting composite of gain K: every network of two op-amps (A1 out m,
A2 out o, the amplifier's output), the amplifier's own divider (Rf = (K - 1) R from o to the tap x, Rg = R from
x to 0 or to m) and at most one more divider (alpha R from Y in {o, m} to the tap k, R from k to X), each
op-amp input on p (the amplifier's input, which nothing loads), 0, x, k, m or o. Printed, one a line: each
network whose gain is exactly K with ideal op-amps and, with A1 = A2 = A and alpha chosen, K (1 - c/A^2 + ...);
with its alpha, its c, the first-order error when A1 != A2, and whether it is stable at K = 3 with A = GB/s.

    PYTHONPATH=. .venv/bin/python scripts/composite_gain_search.py      (about seven minutes)
"""

import itertools

import numpy as np
import sympy as sp

A1, A2, K, ALPHA, X_INV, S = sp.symbols("A1 A2 K alpha x s")
INPUTS = ("p", "0", "x", "k", "m", "o")
DIVIDERS = [None] + [(y, x) for y in ("o", "m") for x in ("0", "m", "o", "x") if x != y]


def gain(divider, bottom, a, b, a1=A1, a2=A2):
    """V(o)/V(p) of one network, or None where the nodal equations have no single solution."""
    vm, vo, vx, vk = sp.symbols("vm vo vx vk")
    v = {"p": sp.Integer(1), "0": sp.Integer(0), "m": vm, "o": vo, "x": vx, "k": vk}
    eqs = [vm - a1 * (v[a[0]] - v[a[1]]), vo - a2 * (v[b[0]] - v[b[1]])]
    kcl_x = (vx - vo) / (K - 1) + (vx - v[bottom])
    unknowns = [vm, vo, vx]
    if divider:
        y, x = divider
        kcl_k = (vk - v[y]) / ALPHA + (vk - v[x])
        if x == "x":
            kcl_x += vx - vk
        eqs.append(kcl_k)
        unknowns.append(vk)
    eqs.append(kcl_x)
    sol = sp.linsolve(eqs, unknowns)
    if not sol or len(sol) != 1:
        return None
    out = list(sol)[0][1]
    if out.free_symbols & set(unknowns):
        return None
    return sp.cancel(sp.together(out))


def stable_at_three(divider, bottom, a, b, alpha):
    """All poles in the left half-plane at K = 3 with A1 = A2 = GB/s, GB = 1."""
    h = gain(divider, bottom, a, b, a1=1 / S, a2=1 / S)
    if h is None:
        return False
    den = sp.fraction(sp.cancel(h.subs(ALPHA, alpha).subs(K, 3)))[1]
    coeffs = [complex(c) for c in sp.Poly(den, S).all_coeffs()]
    return bool(np.all(np.real(np.roots(coeffs)) < 0)) if len(coeffs) > 1 else True


def main():
    found = 0
    for divider in DIVIDERS:
        for bottom in ("0", "m"):
            for a in itertools.permutations(INPUTS, 2):
                for b in itertools.permutations(INPUTS, 2):
                    used = set(a) | set(b)
                    if (divider is None) == ("k" in used) or "p" not in used:
                        continue      # a tap that nothing reads, a read of no tap, or no input
                    if "m" not in used and bottom != "m" and not (divider and "m" in divider):
                        continue      # A1 drives nothing
                    h = gain(divider, bottom, a, b)
                    if h is None:
                        continue
                    g = sp.cancel(h.subs({A1: 1 / X_INV, A2: 1 / X_INV}) / K)
                    series = sp.series(g, X_INV, 0, 3).removeO()
                    if sp.simplify(series.coeff(X_INV, 0) - 1) != 0:
                        continue      # not K with ideal op-amps
                    first = sp.simplify(series.coeff(X_INV, 1))
                    alphas = [sp.Integer(1)] if first == 0 else [
                        r for r in sp.solve(first, ALPHA) if not r.has(X_INV) and r.subs(K, 3).is_positive]
                    if not divider and first != 0:
                        continue
                    for alpha in alphas:
                        c = sp.factor(sp.simplify(-series.coeff(X_INV, 2).subs(ALPHA, alpha)))
                        mismatch = sp.factor(sp.simplify(sp.series(
                            (h.subs(ALPHA, alpha) / K).subs({A1: 1 / (X_INV * (1 + sp.Symbol("d"))),
                                                             A2: 1 / X_INV}), X_INV, 0, 2).removeO().coeff(X_INV, 1)))
                        found += 1
                        print(f"divider {divider}, Rg to {bottom}: A1 (+{a[0]}, -{a[1]}) -> m, "
                              f"A2 (+{b[0]}, -{b[1]}) -> o: alpha = {alpha}, error c/A^2 with c = {c}, "
                              f"A1 = A2/(1 + d): first order {mismatch}/A2, "
                              f"stable at K = 3: {stable_at_three(divider, bottom, a, b, alpha)}", flush=True)
    print(f"networks_found = {found}")


if __name__ == "__main__":
    main()
