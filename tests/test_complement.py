"""boxbiq complement: Hc = 1 - H from the swapped netlist (single-ended) and from the fully differential
feedforward, the centre gain set per topology, the refusals, and the notch and allpass in ngspice (one-pole VCVS
op-amps, fully differential ones for --diff, the bandpass and its complement in one deck)."""

from __future__ import annotations

import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from boxbiq import complement as cm
from boxbiq import scale
from boxbiq.compensate import compensate, dominant_pair
from boxbiq.complement import ComplementError, complement
from boxbiq.theory import circuit, mfb, sallen_key, tow_thomas

ROOT = Path(__file__).resolve().parents[1]

# (id, topology, diff, the bandpass's values): the SK bandpass at unity centre gain, the fully differential
# Tow-Thomas (centre gain -Q) and the differential MFB half circuit (centre gain -Q^2).
BANDPASSES = [
    ("sk", "sallen-key", False, sallen_key.ideal("bp", 0.707)),
    ("tt_diff", "tow-thomas", True, tow_thomas.ideal("bp", 2.0, diff=True)),
    ("mfb_diff", "mfb", True, mfb.ideal("bp", 3.0, diff=True)),
]
IDS = [b[0] for b in BANDPASSES]


def at(expr, values, z, gbn=None):
    subs = {sp.Symbol(n, positive=True): v for n, v in values.items()}
    if gbn is not None:
        subs[circuit.GBn] = gbn
    return complex(expr.xreplace(subs).subs(circuit.s, z))


@pytest.mark.parametrize("to", ["notch", "allpass"])
@pytest.mark.parametrize("name,topology,diff,values", BANDPASSES, ids=IDS)
def test_hc_is_one_minus_h_with_ideal_op_amps(name, topology, diff, values, to):
    """The swap keeps the bandpass's symbols, so Hc - (1 - H) cancels as it stands; the fully differential
    complement's own elements are put in as the bandpass's first, and its half-circuit swap stays the check."""
    r = complement(topology, "bp", values, diff, to)
    print(f"\n{name} {to}: {r.construction}, Hc - (1 - H) = {r.difference(gbn=False)}")
    assert r.difference(gbn=False) == 0
    if r.construction == cm.SWAP:
        assert sp.cancel(r.hc - (1 - r.h)) == 0
    else:
        assert r.difference_half_circuit(gbn=False) == 0
        assert sp.cancel(r.hc - (1 - r.h)) != 0      # its elements are not the bandpass's until put in


@pytest.mark.parametrize("name,topology,diff,values", BANDPASSES, ids=IDS)
def test_finite_gb_difference(name, topology, diff, values):
    """Op-amp outputs on ground: Hc - (1 - H) is not 0 with A = GBn/s, about 1/GBn at w0; the exact complement
    (outputs on the input too) is 1 - H for any gain."""
    r = complement(topology, "bp", values, diff, "notch")
    d = r.difference(gbn=True)
    assert d != 0
    assert r.difference_exact(gbn=True) == 0
    err100, err1000 = (abs(at(d, r.values, 1j, g)) for g in (100.0, 1000.0))
    print(f"\n{name}: |Hc - (1 - H)| at w0: {err100:.4g} at GBn 100, {err1000:.4g} at GBn 1000")
    assert 1e-3 < err100 < 0.5 and err1000 == pytest.approx(err100 / 10, rel=0.05)


def test_sk_notch():
    r = complement("sallen-key", "bp", sallen_key.ideal("bp", 0.707), False, "notch")
    assert not r.swapped_inputs
    assert r.centre_gain == pytest.approx(1.0, rel=1e-12)
    num, den = r.coefficients(None)
    assert num == pytest.approx([1.0, 0.0, 1.0], abs=1e-12)      # s^2 + w0^2
    assert den == pytest.approx([1.0, 1 / 0.707, 1.0], rel=1e-12)
    # the notch's zeros come from the passive network alone (one op-amp): still on jw0 at GBn 100
    num, _ = r.coefficients(100.0)
    assert abs(np.polyval(num, 1j)) < 1e-9 * np.max(np.abs(num))


@pytest.mark.parametrize("name,topology,diff,values", BANDPASSES, ids=IDS)
def test_allpass_from_the_doubled_bandpass(name, topology, diff, values):
    r = complement(topology, "bp", values, diff, "allpass")
    assert r.centre_gain == pytest.approx(2.0, rel=1e-12)
    num, den = r.coefficients(None)
    assert num == pytest.approx(den * np.array([1, -1, 1]), rel=1e-12)   # s^2 - (w0/Q) s + w0^2


def test_sk_divider_keeps_the_poles_at_finite_gb():
    """The divider's Thevenin source is exact: the compensated SK bandpass keeps its pair at GBn 60."""
    c = compensate("sallen-key", "bp", 2.0, 60.0).compensated
    r = complement("sallen-key", "bp", c, False, "allpass")
    _, before = sallen_key.coefficients("bp", c, 60.0)
    _, after = sallen_key.coefficients("bp", r.values, 60.0)
    assert after == pytest.approx(before, rel=1e-12)
    assert r.values["R1"] * r.values["R4"] / (r.values["R1"] + r.values["R4"]) == pytest.approx(
        c["R1"] * c["R4"] / (c["R1"] + c["R4"]), rel=1e-12)


@pytest.mark.parametrize("to", ["notch", "allpass"])
def test_tow_thomas_complement_then_compensate(to):
    """Rin is in the poles at finite GB: setting it after compensation moves the pair; compensating the set
    bandpass with Rq and Rin scaled together keeps the centre gain and places the pair."""
    q, gbn = 0.707, 60.0
    after = complement("tow-thomas", "bp", compensate("tow-thomas", "bp", q, gbn, diff=True).compensated, True, to)
    moved = dominant_pair(tow_thomas.coefficients("bp", after.values, gbn, True)[1])
    print(f"\ntow-thomas diff bp Q {q} {to}, Rin set after compensation at GBn {gbn:g}: pair w0 "
          f"{(moved.w0 - 1) * 100:+.3f} %, Q {(moved.q / q - 1) * 100:+.3f} %")
    assert abs(moved.w0 - 1) > 1e-3
    ideal = complement("tow-thomas", "bp", tow_thomas.ideal("bp", q, diff=True), True, to)
    c = compensate("tow-thomas", "bp", q, gbn, diff=True, design="R12-R21-with-Rq-Rin", start=ideal.values)
    placed = dominant_pair(tow_thomas.coefficients("bp", c.compensated, gbn, True)[1])
    assert placed.w0 == pytest.approx(1.0, abs=1e-6) and placed.q == pytest.approx(q, abs=1e-6)
    again = complement("tow-thomas", "bp", c.compensated, True, to)
    assert again.values == pytest.approx(c.compensated, rel=1e-12)


def test_unit_counts():
    """lp1m's counts (Rin, R12, R21, C1 8 units, Rq 6, C2 9): Rin leaves, Cff1 = C1, Rff2 = R21 and for the
    allpass Rff1 = Rq, all in whole units (hand: 1/Rff1 = 1/Rin - 1/Rq with Rin = Rq/2)."""
    counts = scale.tow_thomas_counts(0.707)
    values, _, _ = scale.tow_thomas_from_counts(counts, 1e6)
    notch = cm.unit_counts(complement("tow-thomas", "bp", values, True, "notch"), counts)
    allpass = cm.unit_counts(complement("tow-thomas", "bp", values, True, "allpass"), counts)
    print(f"\nlp1m notch units {notch}\nlp1m allpass units {allpass}")
    assert notch == {"Cff1": 8, "R12": 8, "Rq": 6, "C1": 8, "R21": 8, "Rff2": 8, "C2": 9}
    assert allpass == {**notch, "Rff1": 6}
    odd = {**counts, "Rq": 7}       # the half-circuit swap needed Rin = 3.5 units here; Rff1 is Rq's 7
    values, _, _ = scale.tow_thomas_from_counts(odd, 1e6)
    assert cm.unit_counts(complement("tow-thomas", "bp", values, True, "allpass"), odd)["Rff1"] == 7


def test_unit_counts_refused():
    counts = scale.tow_thomas_counts(0.707)
    values, _, _ = scale.tow_thomas_from_counts(counts, 1e6)
    r = complement("tow-thomas", "bp", values, True, "allpass")
    half = dataclasses.replace(r, complement_values={**r.complement_values,
                                                     "Rff1": r.complement_values["Rff1"] * 6.5 / 6})
    with pytest.raises(ComplementError, match="Rff1 would be 6.5 unit resistors.*0.5 from a whole number"):
        cm.unit_counts(half, counts)
    with pytest.raises(ComplementError, match="Rq is 7 units in the design but its value is 6 units"):
        cm.unit_counts(r, {**counts, "Rq": 7})
    with pytest.raises(ComplementError, match="missing C2"):
        cm.unit_counts(r, {n: c for n, c in counts.items() if n != "C2"})


def test_tow_thomas_diff_notch_swaps_inputs():
    values = tow_thomas.ideal("bp", 2.0, diff=True)
    r = complement("tow-thomas", "bp", values, True, "notch")
    assert r.swapped_inputs
    assert r.centre_gain_given == pytest.approx(-2.0, rel=1e-12)      # -Rq/Rin
    assert r.centre_gain == pytest.approx(1.0, rel=1e-12)
    assert r.values["Rin"] == pytest.approx(values["Rq"], rel=1e-12)   # Rin = Rq/1
    assert {n: v for n, v in r.values.items() if n != "Rin"} == {n: v for n, v in values.items() if n != "Rin"}
    assert "INP and INN swapped" in r.notes and "Rin set to" in r.notes
    assert "Ein inx 0 in 0 -1" in r.bandpass_netlist
    num, _ = r.coefficients(None)
    assert num == pytest.approx([1.0, 0.0, 1.0], abs=1e-12)


def test_mfb_diff_notch():
    values = mfb.ideal("bp", 3.0, diff=True)
    r = complement("mfb", "bp", values, True, "notch")
    assert r.swapped_inputs and r.centre_gain_given == pytest.approx(-9.0, rel=1e-12)
    rp = values["R1"] * values["R5"] / (values["R1"] + values["R5"])
    assert r.values["R1"] * r.values["R5"] / (r.values["R1"] + r.values["R5"]) == pytest.approx(rp, rel=1e-12)
    num, _ = r.coefficients(None)
    assert num == pytest.approx([1.0, 0.0, 1.0], abs=1e-12)


@pytest.mark.parametrize("topology,diff,values,to,match", [
    ("mfb", False, mfb.ideal("bp", 2.0), "notch", "inverting bandpass"),
    ("tow-thomas", False, tow_thomas.ideal("bp", 2.0), "notch", r"inverting bandpass.*--diff"),
    ("mfb", True, mfb.ideal("bp", 0.6, diff=True), "allpass", "can give at most 0.72"),
    ("sallen-key", False, {**sallen_key.ideal("bp", 0.707), "Rf": 0.5}, "allpass", "can give at most 0.968"),
    ("sallen-key", True, sallen_key.ideal("bp", 0.707), "notch", "no fully differential"),
    ("sallen-key", False, sallen_key.ideal("bp", 0.707), "bandstop", "neither notch nor allpass"),
    ("sallen-key", False, {"R1": 1.0}, "notch", "missing"),
    ("tow-thomas", True, {**tow_thomas.ideal("bp", 2.0, diff=True), "Rq": -1.0}, "notch", "positive finite"),
    ("ladder", False, {}, "notch", "unknown topology"),
], ids=["mfb_se", "tt_se_bp", "mfb_diff_low_q", "sk_k_1.5", "sk_diff", "bandstop", "missing", "negative",
        "unknown"])
def test_refused(topology, diff, values, to, match):
    with pytest.raises(ComplementError, match=match):
        complement(topology, "bp", values, diff, to)


@pytest.mark.parametrize("topology,diff,values", [
    ("sallen-key", False, sallen_key.ideal("lp", 0.707)),
    ("tow-thomas", True, tow_thomas.ideal("lp", 0.707, diff=True)),
], ids=["sk_lp", "tt_diff_lp"])
def test_not_a_bandpass_refused(topology, diff, values):
    with pytest.raises(ComplementError, match="not a bandpass"):
        complement(topology, "lp", values, diff, "notch")


def test_complemented_netlist_swaps_back():
    text, _ = tow_thomas.netlist("bp", diff=True)
    twice = cm.complemented_netlist(cm.complemented_netlist(text))
    assert circuit.parse(twice) == circuit.parse(text)
    once = circuit.parse(cm.complemented_netlist(text))
    assert ("E1", "opamp", ("bp", "0", "in", "x1")) in [(e.name, e.kind, e.nodes) for e in once]
    assert ("E3", "vcvs", ("lpn", "in", "lp", "in")) in [(e.name, e.kind, e.nodes) for e in once]


def test_no_sympy_on_the_command_path():
    code = ("import sys\nfrom boxbiq.complement import complement\nfrom boxbiq.theory import tow_thomas\n"
            "r = complement('tow-thomas', 'bp', tow_thomas.ideal('bp', 2.0, diff=True), True, 'allpass')\n"
            "r.coefficients(60.0)\nprint('sympy' in sys.modules)\n")
    out = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    assert out.stdout.strip() == "False"


# ---------------------------------------------------------------- fully differential construction

FD = [b for b in BANDPASSES if b[2]]
FD_IDS = [b[0] for b in FD]


@pytest.mark.parametrize("to", ["notch", "allpass"])
@pytest.mark.parametrize("name,topology,diff,values", FD, ids=FD_IDS)
def test_fd_complement_is_drawable(name, topology, diff, values, to):
    """Every op-amp of the half circuit is inverting only (V+ and its reference on 0), and the input reaches the
    network only through the feedforward and the network's own input elements; the swap puts V+ on the input."""
    r = complement(topology, "bp", values, diff, to)
    assert r.construction == cm.FULLY_DIFFERENTIAL
    elements = circuit.parse(r.netlist)
    for e in elements:
        if e.kind == "opamp":
            assert e.nodes[1] == "0" and e.nodes[2] == "0", e
    fed = {e.name for e in elements if e.kind in "RC" and {"in", "inx"} & set(e.nodes)}
    own = {"tow-thomas": set(), "mfb": {"R1"}}[topology]
    print(f"\n{name} {to}: fed from the input {sorted(fed)}, feedforward {r.feedforward}")
    assert fed == set(r.feedforward) | own
    swap = circuit.parse(r.half_circuit_netlist)
    assert any(e.kind == "opamp" and e.nodes[2] == "in" for e in swap)


@pytest.mark.parametrize("to,gain", [("notch", 1.0), ("allpass", 2.0)])
def test_tow_thomas_fd_elements(to, gain):
    """Hand: Cff1 = C1 and Rff2 = R21 from the crossed input, 1/Rff1 = 1/Rin - 1/Rq with Rin = Rq/gain (open for
    the notch, Rq from the input for the allpass); Rin itself is not in the complement."""
    values = {"Rin": 0.5, "R12": 1.3, "Rq": 2.0, "C1": 0.8, "R21": 0.9, "C2": 1 / (1.3 * 0.9 * 0.8)}
    r = complement("tow-thomas", "bp", values, True, to)
    made = r.complement_values
    assert "Rin" not in made
    assert made["Cff1"] == pytest.approx(0.8, rel=1e-12) and made["Rff2"] == pytest.approx(0.9, rel=1e-12)
    if to == "notch":
        assert "Rff1" not in made and r.opened == ("Rff1",)
    else:
        assert made["Rff1"] == pytest.approx(2.0, rel=1e-12)
        assert "Rff1 in x1" in r.netlist
    q = 2.0 * math.sqrt(0.8 / (1.3 * 0.9 * values["C2"]))
    num, den = r.coefficients(None)
    assert den == pytest.approx([1.0, 1 / q, 1.0], rel=1e-12)
    assert num == pytest.approx([1.0, (1 - gain) / q, 1.0], abs=1e-12)


@pytest.mark.parametrize("q,to,admitted", [
    (math.sqrt(0.9), "notch", False), (math.sqrt(1.1), "notch", True),
    (math.sqrt(1.8), "allpass", False), (math.sqrt(2.2), "allpass", True),
], ids=["notch_q2_0.9", "notch_q2_1.1", "allpass_q2_1.8", "allpass_q2_2.2"])
def test_mfb_fd_limit(q, to, admitted):
    """Hand: node a's drive from the input, 1/R1 + (1/R1 + 1/R5) C2/(C2 + C3), passes its own conductance when
    Q^2 C3/C2 is below the centre gain (1 notch, 2 allpass); C2 = C3 here."""
    values = mfb.ideal("bp", q, diff=True)
    if not admitted:
        with pytest.raises(ComplementError, match=rf"no fully differential {to}.*Q\^2 C3/C2 = {q * q:.6g}"):
            complement("mfb", "bp", values, True, to)
        return
    r = complement("mfb", "bp", values, True, to)
    print(f"\nmfb diff Q^2 {q * q:g} {to}: R1 {r.complement_values['R1']:.6g}, R5 {r.complement_values['R5']:.6g}")
    assert r.difference(gbn=False) == 0
    num, den = r.coefficients(None)
    assert num == pytest.approx(den * np.array([1, 1 - TARGETS_GAIN[to], 1]), abs=1e-12)


TARGETS_GAIN = {"notch": 1.0, "allpass": 2.0}


def test_mfb_fd_notch_at_q_1_opens_r5():
    r = complement("mfb", "bp", mfb.ideal("bp", 1.0, diff=True), True, "notch")
    assert r.opened == ("R5",) and "R5" not in r.complement_values
    assert r.difference(gbn=False) == 0
    assert r.complement_values["R1"] == pytest.approx(0.5, rel=1e-12)    # all of 1/R1 + 1/R5 = 2 from the input


def test_fd_difference_can_fail():
    """Cff1 from the input instead of the crossed input: the s^2 term changes sign, Hc - (1 - H) is not 0."""
    r = complement("tow-thomas", "bp", tow_thomas.ideal("bp", 2.0, diff=True), True, "notch")
    wrong = r.netlist.replace("Cff1 inx x1", "Cff1 in x1")
    assert wrong != r.netlist
    d = cm.fd_difference(r.topology, r.bandpass_netlist, wrong, r.names, r.out_node, r.opened, False)
    assert d != 0


@pytest.mark.parametrize("to", ["notch", "allpass"])
@pytest.mark.parametrize("name,topology,diff,values", FD, ids=FD_IDS)
def test_fd_lcapy_from_the_netlist(name, topology, diff, values, to):
    """lcapy's own MNA of the written half circuit and of the bandpass: Hc - (1 - H) cancels to 0."""
    from boxbiq.theory import crosscheck
    r = complement(topology, "bp", values, diff, to)
    hc = crosscheck.lcapy_transfer_of(r.netlist, r.out_node)
    h = crosscheck.lcapy_transfer_of(r.bandpass_netlist, r.out_node)
    condition, put = cm.fd_substitution(topology, r.names, r.netlist, r.opened)
    d = sp.cancel(sp.together(hc.xreplace(put) - (1 - h.xreplace(condition))))
    print(f"\n{name} {to}: lcapy Hc - (1 - H) = {d}")
    assert d == 0


@pytest.mark.parametrize("name,topology,q,gbn,to", [
    ("tt_diff", "tow-thomas", 0.707, 60.0, "notch"), ("tt_diff", "tow-thomas", 2.0, 100.0, "allpass"),
    ("mfb_diff", "mfb", 3.0, 100.0, "notch"), ("mfb_diff", "mfb", 3.0, 60.0, "allpass"),
])
def test_fd_compensation_places_the_complements_pair(name, topology, q, gbn, to):
    """The feedforward loads the virtual grounds: at finite GB the complement's pair is not the bandpass's, so
    it is placed on its own. The Tow-Thomas's feedforward keeps its relation to the network (Rff2 = R21,
    Rff1 = Rq, Cff1 unchanged); the MFB's zeros stay on w0 = 1 (hand: (1/R1 + 1/R5)/Rff kept, Cff unchanged),
    with an s term of 0 for the notch."""
    values = tow_thomas.ideal("bp", q, diff=True) if topology == "tow-thomas" else mfb.ideal("bp", q, diff=True)
    r = complement(topology, "bp", values, True, to)
    drift = dominant_pair(r.coefficients(gbn)[1])
    c = cm.compensate_complement(r, q, gbn)
    placed = dominant_pair(r.coefficients(gbn, c)[1])
    print(f"\n{name} {to} Q {q} GBn {gbn:g}: ideal values w0 {drift.w0:.5f} Q {drift.q:.5f}; compensated w0 "
          f"{placed.w0:.9f} Q {placed.q:.9f}")
    assert abs(drift.w0 - 1) > 1e-3
    assert placed.w0 == pytest.approx(1.0, abs=1e-6) and placed.q == pytest.approx(q, rel=1e-6)
    if topology == "tow-thomas":
        assert c["Rff2"] == pytest.approx(c["R21"], rel=1e-12) and c["Cff1"] == r.complement_values["Cff1"]
        if to == "allpass":
            assert c["Rff1"] == pytest.approx(c["Rq"], rel=1e-12)
    else:
        def total(v):
            return 1 / v["R1"] + 1 / v["R5"]
        assert total(c) / c["Rff"] == pytest.approx(total(r.complement_values) / r.complement_values["Rff"],
                                                     rel=1e-12)
        assert c["Cff"] == r.complement_values["Cff"]
        num, _ = r.coefficients(gbn, c)
        assert len(num) == 3 and num[2] / num[0] == pytest.approx(1.0, rel=1e-9)
        s_term = 0.0 if to == "notch" else -1 / q
        assert num[1] / num[0] == pytest.approx(s_term, abs=1e-9)


def test_compensate_complement_refuses_the_swap():
    r = complement("sallen-key", "bp", sallen_key.ideal("bp", 0.707), False, "notch")
    with pytest.raises(ComplementError, match="swap keeps the bandpass's poles"):
        cm.compensate_complement(r, 0.707, 60.0)


@pytest.mark.parametrize("values,match", [
    ({**tow_thomas.ideal("bp", 2.0, diff=True), "Rq": "2k"}, "not a positive finite number"),
    ({**tow_thomas.ideal("bp", 2.0, diff=True), "Rff1": 1.0}, "unknown Rff1"),
    ({**mfb.ideal("bp", 3.0, diff=True), "R5": float("nan")}, "not a positive finite number"),
], ids=["garbled", "feedforward_given", "nan"])
def test_fd_garbled_values_refused(values, match):
    topology = "mfb" if "R6" in values else "tow-thomas"
    with pytest.raises(ComplementError, match=match):
        complement(topology, "bp", values, True, "notch")


def test_fd_not_a_bandpass_refused():
    with pytest.raises(ComplementError, match="not a bandpass"):
        complement("mfb", "hp", mfb.ideal("hp", 2.0), True, "notch")


def test_fd_deck_refuses_what_an_fd_ota_cannot_be():
    """The half-circuit swap puts V+ on the input: no fully differential build; nor any VCVS other than the
    crossed wires, nor a garbled line."""
    r = complement("tow-thomas", "bp", tow_thomas.ideal("bp", 2.0, diff=True), True, "notch")
    si = {n: 1.0 for n in r.names}
    with pytest.raises(cm.ConfirmationError, match="non-inverting input is on in"):
        cm._fd_spice_lines(r.half_circuit_netlist, "c", si)
    with pytest.raises(cm.ConfirmationError, match="other than crossed wires"):
        cm._fd_spice_lines(r.bandpass_netlist.replace("lp 0 -1", "lp 0 -2"), "bp", si)
    with pytest.raises(ValueError, match="not understood"):
        cm._fd_spice_lines(r.bandpass_netlist + "R9 x1\n", "bp", si)


def test_check_limits():
    """check(): notch depth either side of -40 dB, ripple of 0.1 dB, phase within 1 deg of -180, centre gain
    within 0.01 dB of 0 or 6.0206 dB."""
    notch = {"bp_gain_f0_db": 0.009, "hc_f0_db": -44.0, "hc_ripple_db": 44.0, "hc_phase_f0_deg": 0.0}
    assert cm.check(notch, "notch") == []
    assert "notch depth -36.00 dB" in cm.check({**notch, "hc_f0_db": -36.0}, "notch")[0]
    assert "bandpass gain" in cm.check({**notch, "bp_gain_f0_db": 0.011}, "notch")[0]
    allpass = {"bp_gain_f0_db": 6.0206, "hc_f0_db": 0.0, "hc_ripple_db": 0.09, "hc_phase_f0_deg": -180.9}
    assert cm.check(allpass, "allpass") == []
    assert "ripple 0.1100 dB" in cm.check({**allpass, "hc_ripple_db": 0.11}, "allpass")[0]
    assert "phase at f0 -181.100" in cm.check({**allpass, "hc_phase_f0_deg": -181.1}, "allpass")[0]
    assert "phase at f0 -178.900" in cm.check({**allpass, "hc_phase_f0_deg": -178.9}, "allpass")[0]
    assert len(cm.check({**allpass, "hc_ripple_db": 0.11, "hc_phase_f0_deg": -178.0}, "allpass")) == 2


# ---------------------------------------------------------------- ngspice

@pytest.mark.parametrize("to", ["notch", "allpass"])
@pytest.mark.parametrize("name,topology,diff,values", BANDPASSES, ids=IDS)
def test_ngspice(name, topology, diff, values, to, tmp_path):
    r = complement(topology, "bp", values, diff, to)
    figures = cm.confirm(r, gbn=1e6, folder=tmp_path / "run")
    print(f"\n{name} {to} GBn 1e6: " + ", ".join(f"{k} {figures[k]:.6g}" for k in (
        "bp_gain_f0_db", "hc_f0_db", "hc_ripple_db", "hc_phase_f0_deg", "sum_err")))
    assert cm.check(figures, to) == []
    if to == "notch":
        assert figures["hc_f0_db"] < -40
    else:
        assert figures["hc_ripple_db"] < 0.1 and figures["hc_phase_f0_deg"] == pytest.approx(-180, abs=1.0)
    assert figures["sum_err"] < 1e-3        # Hc + H - 1 over the sweep: A0 1e6, not infinite
    deck = (tmp_path / "run" / "confirm.sp").read_text()
    if diff:
        # the full circuit: fully differential op-amps with their own output common-mode loop
        assert deck.splitlines()[0].startswith("vcvs_complement_fd:") and "ota_fd_1p" in deck
        print(f"output common mode off vocm: bandpass {figures['ocm_err_bp_mv']:.3g} mV, complement "
              f"{figures['ocm_err_c_mv']:.3g} mV; common mode of the complement's outputs {figures['hc_ocm_max']:.3g}")
        assert figures["ocm_err_bp_mv"] < 0.01 and figures["ocm_err_c_mv"] < 0.01
        assert figures["hc_ocm_max"] < 1e-9
    else:
        assert deck.splitlines()[0].startswith("vcvs_complement:")
    spiceinit = (tmp_path / "run" / ".spiceinit").read_text()
    assert "set num_threads=1" in spiceinit and "set rndseed=1" in spiceinit


@pytest.mark.parametrize("name,topology,diff,values", BANDPASSES, ids=IDS)
def test_ngspice_notch_at_gbn_100_against_theory(name, topology, diff, values, tmp_path):
    """At GBn 100 ngspice's |Hc(j w0)| is the theory's (the generated coefficients of the sympy Hc): deep for the
    one-op-amp circuits (their zeros are the passive network's), about -28 dB for the two-integrator loop."""
    r = complement(topology, "bp", values, diff, "notch")
    figures = cm.confirm(r, gbn=100.0, folder=tmp_path / "run")
    num, den = r.coefficients(100.0)
    want_db = 20 * math.log10(max(abs(np.polyval(num, 1j) / np.polyval(den, 1j)), 1e-15))
    print(f"\n{name} notch GBn 100: ngspice {figures['hc_f0_db']:.3f} dB, theory {want_db:.3f} dB (floor -300)")
    if want_db > -100:
        assert figures["hc_f0_db"] == pytest.approx(want_db, abs=0.05)
    else:
        assert figures["hc_f0_db"] < -100


@pytest.mark.parametrize("name,topology,q,to", [
    ("tt_diff", "tow-thomas", 2.0, "notch"), ("tt_diff", "tow-thomas", 2.0, "allpass"),
    ("mfb_diff", "mfb", 3.0, "notch"), ("mfb_diff", "mfb", 3.0, "allpass"),
])
def test_ngspice_fd_compensated_at_gbn_100(name, topology, q, to, tmp_path):
    """The compensated fully differential complement at GBn 100: ngspice's |Hc(j w0)|, ripple and phase are the
    theory's (the generated coefficients of the sympy Hc, the same values)."""
    values = tow_thomas.ideal("bp", q, diff=True) if topology == "tow-thomas" else mfb.ideal("bp", q, diff=True)
    r = complement(topology, "bp", values, True, to)
    c = cm.compensate_complement(r, q, 100.0)
    figures = cm.confirm(r, gbn=100.0, folder=tmp_path / "run", values=c)
    num, den = r.coefficients(100.0, c)
    hc = np.polyval(num, 1j) / np.polyval(den, 1j)
    want_db = 20 * math.log10(max(abs(hc), 1e-15))
    w = np.logspace(-2, 2, 401)
    mag_db = 20 * np.log10(np.maximum(np.abs(np.polyval(num, 1j * w) / np.polyval(den, 1j * w)), 1e-15))
    print(f"\n{name} {to} compensated, GBn 100: |Hc(f0)| ngspice {figures['hc_f0_db']:.3f} dB, theory "
          f"{want_db:.3f} dB; ripple ngspice {figures['hc_ripple_db']:.4f} dB, theory {np.ptp(mag_db):.4f} dB; "
          f"phase at f0 {figures['hc_phase_f0_deg']:.3f} deg")
    if want_db > -100:
        assert figures["hc_f0_db"] == pytest.approx(want_db, abs=0.05)
    else:
        assert figures["hc_f0_db"] < -100
    if to == "allpass":
        assert figures["hc_ripple_db"] == pytest.approx(np.ptp(mag_db), abs=0.01)
