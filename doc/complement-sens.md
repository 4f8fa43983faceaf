# boxbiq complement and boxbiq sens

## complement: the complementary network

`boxbiq complement bp.json --to notch|allpass` (`boxbiq/complement.py`). The passive network's input and
ground are swapped: every element end and every op-amp input on ground goes to the input, and every one
on the input goes to ground. The op-amp outputs stay referenced to ground. With ideal op-amps the new
transfer function is Hc = 1 − H. This follows the reference slides "Second-order Active Filter (Biquad)",
from Advanced Analog IC Design for Communications (T.-H. Kuo, NCKU), section "Generation of transfer
function poles", on the complementary network. The tests derive Hc in sympy from the swapped netlist and
show that Hc − (1 − H) cancels to 0 with ideal op-amps.

- A notch needs H(jw0) = +1 and an allpass needs +2. The command sets the bandpass's centre gain to what
  is needed and reports it:
  - Tow-Thomas: Rin = Rq/gain, in whole units for the fully differential design.
  - Sallen-Key and MFB: the input divider is split again, with R1 ∥ R4 (R1 ∥ R5) kept, so the poles do
    not move.
- A design compensated for its GB (`--gbn`) is treated in two steps. The centre gain is set on the ideal
  values, and then the design is compensated again with a design that keeps the gain:
  - Tow-Thomas: R12 and R21 together; Rq and Rin together.
  - Sallen-Key: R1 and R4; R2 and R3.
  - MFB: R1 and R5; R6.
  Setting Rin on the compensated Tow-Thomas would move the pair: by −0.39% in w0 for the notch and −1.58%
  for the allpass at GBn 60, Q 0.707 (`pytest -s tests/test_complement.py`, 2026-12-25).
- An inverting bandpass gives 1 + |H| at w0, which is no notch. This holds for the MFB, centre gain −2Q²,
  and for the Tow-Thomas's bp output, −Rq/Rin (design review R6). For a fully differential design
  (`--diff`: Tow-Thomas or MFB) the command swaps INP and INN first. A single-ended inverting bandpass is
  refused, and so is any design that is not a bandpass.
- The Sallen-Key bandpass (`boxbiq/theory/sallen_key.py`) is a positive-feedback (EPF) circuit with a gain
  K = 3 amplifier built from the op-amp and two resistors. At K = 1 its Q can't pass 1/2 and its centre
  gain stays below 1.
- With A = GBn/s the complement is not exact. Hc − (1 − H) at w0 is about 6.3/GBn (Sallen-Key), 6.2/GBn
  (Tow-Thomas) and 19/GBn (MFB). The op-amp outputs stay on ground where the exact complement would need
  them on the input.
- A fully differential design (`--diff`) is not complemented by the swap. The swap would put each
  op-amp's non-inverting input on the input, and a fully differential OTA has no such pin: both of its
  inputs are the network's virtual grounds. The command writes a second construction instead, described
  below. The swap of the half circuit is still derived, as a check of the derivation only
  (`Complemented.half_circuit_netlist`), and nothing is built from it.

### The fully differential construction

The complement keeps the bandpass's network and its output node. The input is fed forward into the
network's own nodes (the virtual grounds), from INP and INN or from the two crossed (−V(in), free in a
differential circuit). The elements that each design adds are listed in the design JSON
(`complement.feedforward`), with the complement's half circuit (`complement.netlist`):

- Tow-Thomas: Cff1 = C1 from the crossed input into x1 (the s² term); Rff2 = R21 from the crossed input
  into x2 (the s⁰ term, through the second integrator and R12); and into x1 a conductance of 1/Rin − 1/Rq
  (the s term). Rin itself goes. For the notch (Rin = Rq) that conductance is 0 and Rff1 is left open; for
  the allpass (Rin = Rq/2) Rff1 = Rq, from the input. Every Tow-Thomas bandpass admits it. In a unit-based
  design each element is a whole number of units: Cff1 as many cap_cmim as C1, Rff2 as many rppd as R21,
  Rff1 as many as Rq.
- MFB: Cff = C2 C3/(C2 + C3) and Rff = R6, both from the crossed input into x (the s² and s⁰ terms). The
  divider at node a is split again, with 1/R1 + 1/R5 kept so that the poles stay: R1 takes a drive of
  1/R1 + (1/R1 + 1/R5) C2/(C2 + C3) from the input. That drive can't be more than 1/R1 + 1/R5, which needs
  Q² C3/C2 at least the centre gain (1 for the notch, 2 for the allpass). Below that the design is refused
  with the one line "no fully differential notch (allpass): node a would need a drive of … more than its own
  conductance". At exactly Q² C3/C2 = 1 the notch leaves R5 open. Any other passive feed into node a adds
  to its admittance and moves the poles.
- Sallen-Key: single-ended, so the swap stands.

The tests derive Hc − (1 − H) in sympy, with each new element written in the bandpass's symbols, and it
cancels to 0 for both designs and both targets. lcapy's own analysis of the written netlist gives the same
0. A wrong sense (Cff1 from the input instead of the crossed input) does not cancel.

With A = GBn/s, the feedforward loads the virtual grounds, so the complement's pole pair is not the
bandpass's. `compensate_complement` places the complement's pair on w0 and Q as its own circuit:

- Tow-Thomas: R12, R21 and Rff2 are scaled together, and so are Rq and Rff1.
- MFB: R1 and R5 together, and R6 with Rff scaled against 1/R1 + 1/R5. The divider is then split again, so
  that the zeros stay on w0 with the notch's 0 or the allpass's −1/Q as their s term. With one op-amp those
  zeros are the ideal network's at any GB, because a zero output holds x at 0.

The Tow-Thomas's zeros are not placed at finite GB (pending row boxbiq:complement:gbn_zeros).

ngspice: each bandpass and its complement are built in one deck. The Sallen-Key uses the theory's netlists
with controlled-source op-amps. The fully differential designs are built as full circuits: each node twice,
one element between the sides where the half circuit has one on ground (R doubled, C halved), and each
op-amp a differential VCVS with its own output common-mode loop (`ota_fd_1p`, VCM 0.6 V). A0 is 1e6 and GBn
1e6. Run: `pytest -s tests/test_complement.py -k ngspice` at commit 9a9a3f9 (the fully differential
construction), 2026-12-25 17:44 UTC.

| bandpass | notch: \|Hc(f0)\| | allpass: ripple of \|Hc\|, f0/100 to 100 f0 | allpass: phase at f0 |
|---|---|---|---|
| Sallen-Key, Q 0.707 (swap) | −201.7 dB | 4.2e-5 dB | −180.000° |
| Tow-Thomas diff, Q 2 (fully differential) | −104.0 dB | 2.3e-5 dB | −180.001° |
| MFB diff, Q 3 (fully differential) | −218.9 dB | 3.1e-4 dB | −180.002° |

In the fully differential decks the outputs' common mode sits within 0.0006 mV of VCM, and under a
differential drive the complement's output common mode stays below 1e-15 of the input. The issue's bars
are below −40 dB for the notch and flat within 0.1 dB for the allpass; all rows meet them.

At GBn 100, uncompensated, ngspice's notch depth is the theory's (from the generated coefficients of the
sympy Hc): −26.66 dB for the Tow-Thomas. The one-op-amp notches are below −219 dB (the theory gives an
exact 0), since their notch zeros come from the passive network alone. Same run.

The fully differential complements compensated at GBn 100 (`compensate_complement`), in ngspice and in the
theory with the same values. Same run.

| complement | \|Hc(f0)\| ngspice / theory | ripple of \|Hc\| ngspice / theory | phase at f0 |
|---|---|---|---|
| Tow-Thomas diff, Q 2, notch | −33.00 / −33.00 dB | — | −152.2° |
| Tow-Thomas diff, Q 2, allpass | 0.658 / 0.659 dB | 7.676 / 7.676 dB | −179.99° |
| MFB diff, Q 3, notch | −218.8 dB / exact 0 | — | −186.3° |
| MFB diff, Q 3, allpass | −0.754 / −0.754 dB | 6.398 / 6.398 dB | −181.05° |

The poles sit on w0 and Q in every row. The sweep to 100 f0 reaches the op-amps' own poles, near 55 w0
(MFB) and 50 and 102 w0 (Tow-Thomas). |Hc| at 100 f0 is −7.0 to −7.2 dB in all four theory rows, so the
ripple column at GBn 100 measures the op-amp, not the complement. The MFB's zeros are exact: (s² + 1) for
the notch, (s² − s/3 + 1) for the allpass. The Tow-Thomas's zeros are not placed: the notch's zero pair sits at
1.0027 w0 with a real part of +0.0049, which leaves it 33 dB deep, short of the −40 dB bar, and the allpass
reads +0.66 dB at f0. These are figures, not limits. They stay in pending row boxbiq:complement:gbn_zeros
until the zeros are placed too. Poles and zeros: numpy roots of the same coefficients, 2026-12-25 17:46 UTC.

## sens: errors against 1/A

`boxbiq sens bp.json [--composite] [--plot FILE]` (`boxbiq/sens.py`). The op-amp is a gain A that does not
depend on frequency, swept over 13 points from 1e2 to 1e5. The command reports dw0/w0 and dQ/Q of the
dominant pair against the same values with ideal op-amps, and the slope of log|error| against log|1/A|.
With `--composite` it also studies the same biquad with each op-amp replaced by a composite amplifier of
two op-amps of gain A each. The reference slides above say, in "Multiamplifier Biquads", that a composite
makes the errors go as |1/A|² where a single-amplifier biquad's go as |1/A|.

The composite is chosen by how the op-amp is used, and each is derived in sympy:

| use | found in | composite | gain |
|---|---|---|---|
| inverting (V+ on ground) | MFB, Tow-Thomas | A1 amplifies V−, A2 takes A1's output and V− | A_c = A2 (1 + A1) |
| follower (V− on the output) | unity-gain Sallen-Key | A2 drives, A1 buffers the output into A2's V− | A2 (1 + A1)/(1 + A1 + A1 A2) |
| non-inverting at gain K (V− on Rf to the output and Rg to ground) | Sallen-Key bandpass, K = 3 | the divider stays, A2 drives with V− on a copy of it (Rf from the output, Rg to A1's output), and A1 compares the divider's tap with V+ | K A2 (A1 (K − 1) + K)/(A1 A2 (K − 1) + K A2 + K²) |

The follower's error goes as 1/(A² + A + 1) only while A1 = A2. The non-inverting composite's error is
K²/(A1 A2 (K − 1) + K A2 + K²), which is 4.5/A² at K = 3 whether or not the two op-amps match. It needs the
two dividers matched instead. A copy at gain K′ adds (K − K′)/((K′ − 1) A1) to the error. With A = GB/s
its pair has Q = √(K − 1), 1.41 at K = 3, so a loop round it stays stable. `scripts/composite_gain_search.py`
tries every network of two op-amps, the amplifier's own divider and one more divider. Of those whose gain
is exactly K with ideal op-amps and whose error goes as 1/A², this is the only one that keeps the
first-order error at nil with unmatched op-amps and a stable pair with A = GB/s.

All three follow the idea of active compensation in "Gain-bandwidth compensation of the infinite-gain
multiple-feedback low-pass active RC filter", Chapter 2, section 2.3. The thesis text carries no drawing
of its circuits, so these are not claimed to be its circuits. An op-amp used in none of the three ways is
refused with an error that names its inputs. A V− node holding anything other than the two divider
resistors counts as such a use.

Where w0 does not move with A, no w0 slope is given, and the command says why. This holds for the MFB
bandpass, the unity-gain Sallen-Key and the Sallen-Key bandpass, whose w0² = (1/R)(1/Rp + 1/R) does not
contain K.

Slopes of the study (`.venv/bin/python -m pytest tests/test_sens.py`, 2026-12-25 17:29 UTC; Q 2, A from
1e2 to 1e5): single 0.983 to 0.999, composite 1.998 to 1.999, for every topology studied. The Sallen-Key
bandpass gives 0.983 and 1.998 for dQ/Q. `doc/sens.png` shows the MFB lowpass; its caption names the command,
commit and date that made it (`make doc/sens.png`).

ngspice check (`PYTHONPATH=. .venv/bin/python scripts/sens_spice.py`, 2026-12-25 17:28 UTC): controlled-source
op-amps of gain A (no pole) at A = 1e2, 1e3 and 1e4. The pair is fitted by linear least squares of a
second-order rational function, which is exact for these second-order builds (residual below 1e-12).

| bandpass | build | slope dw0/w0, ngspice / study | slope dQ/Q, ngspice / study |
|---|---|---|---|
| Tow-Thomas, single-ended, Q 2 | single | 0.994205 / 0.994205 | 0.984640 / 0.984640 |
| Tow-Thomas, single-ended, Q 2 | composite | 1.997803 / 1.997803 | 1.997702 / 1.997702 |
| MFB, Q 2 | single | w0 does not move | 0.981482 / 0.981482 |
| MFB, Q 2 | composite | w0 does not move | 1.997668 / 1.997668 |
| Sallen-Key, K = 3, Q 2 | single | w0 does not move | 0.966177 / 0.966177 |
| Sallen-Key, K = 3, Q 2 | composite | w0 does not move | 1.996254 / 1.996253 |

The errors of each run agree with the study within 4.3e-6 relative, the largest being the Sallen-Key
composite's dQ/Q of 2.1e-7 at A = 1e4. The issue's bar is 5%, and the slopes agree within 9.3e-7 against
its 0.1. Where w0 does not move, ngspice reads dw0/w0 below 1e-14, and the script fails above 1e-12. Over
1e2 to 1e4 the Sallen-Key bandpass's single slope is 0.966, against 0.983 over the study's 1e2 to 1e5,
because its Q error is 12% at A = 1e2. The study is for a gain that does not depend on frequency only. The
GB/s forms of the composites are derived in sympy or on paper and not run. The script is not run in CI; its judging (each
bound with a case just past it, the worst in both orders, a figure that is not a finite number, a slope on
one side only) is tested by `tests/test_sens_spice_script.py` on made-up records. Rerun after that change at
2026-12-25 17:47 UTC: the same slopes and worst figures.
