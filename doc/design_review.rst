Design review
=============

Every finding of the design reviews of lp1m and its tool stands here, one row each: the first round
(R1 to R12), the second round (the two cases on the phase-margin benches), the third round (R13 to R16),
the fourth round on the per-position OTAs, the GB choice, the tracking bias and verify (R17 to R21), the
fifth round on chan4 (R22 to R26) and the sixth on gmc1m (R27 to R31). The rows B1 to B13 are findings
made while the block and its checks were built or at the review of a landing, M1 to M4 come from a read of
the measurement code at commit 61d25b1, and D1 to D3 are the survivors of a random fault draw. A row is covered only when the test or run that it names exists in the
project and passes. A part that is not built yet is named with its row in ``signoff/pending``, which CI
prints.

Unless a row says otherwise, its figures come from the extracted lp1m in one run: ``signoff run signoff/lp1m.toml`` (by ``make test``), 2026-12-25 17:14 UTC, commit cefe4d0. An earlier
run at 16:25 UTC (commit 61d25b1) gave the same figures, except that its gain_db was the fit's K (row M4).

Severity is *high* where the fault would let a broken block pass a binding row or a planted fault go
unseen, *medium* where it breaks a stretch row, a command or the CI budget, and *low* where it only
misstates an estimate.

.. list-table::
   :header-rows: 1
   :widths: 5 28 6 25 26 10

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
     - state
   * - R1
     - The f0 row could not see the compensation. With f0_pred taken from replicas of the drawn,
       compensated R12 and R21, tt at GB 60 MHz reads −4.6% uncompensated, −4.8% compensated and
       −4.4% with the sign flipped, so the clean and the faulty design both fail f0_error.
     - high
     - f0_pred = 1 MHz × R0·C0/(R·C), from unit replicas at the corner and R0·C0 at tt, 27 °C,
       kept in the design JSON.
     - The ac bench on the extracted lp1m: f0_err_pct −0.68% at tt, −2.24% to +0.25% over the
       corners, and the fault gb_sign_flip, which signoff catches on f0_error at every corner, −6.41%
       to −8.59% (ss_hot the farthest; ``signoff run signoff/lp1m.toml``, 2026-12-26 02:26 UTC).
     - covered
   * - R2
     - The compensation places the pole pair, while the bench read the −90° point, which lies 2.2%
       below the pair at GBn 60 (ss_hot reads −3.9% to −4.5%, Q 0.736 to 0.741).
     - high
     - The bench fits a cubic numerator over the pair, (n0 + n1·s + n2·s² + n3·s³)/(s²/ω0² + s/(ω0·Q) + 1),
       over 0.2 to 2·f0 and prints the pair. The −90° point is printed for comparison only.
     - ``tests/test_fit_pair.py`` (a known fourth-order response, lp1m's poles and zeros at ss_hot, the
       block's own responses against a vector fit, and garbled, empty, missing and NaN responses) and
       ``tests/test_ac_figures.py`` (the fit through the ac bench's post-script on a controlled-source
       lp1m with known poles, −0.0001% in f0 with ``pytest -s tests/test_ac_figures.py`` on 2026-12-26,
       and fit_rms just past 1%, which fails). The ac bench prints the fitted pair, and f0_90_hz for
       comparison only.
     - covered
   * - R3
     - "The complex pair of the cubic" is wrong for two OTAs. The Tow-Thomas with two one-pole OTAs
       is quartic, its fast pair (−61.6 ± 0.77j) is complex too, and one root selection steered the
       fast pair (+6058%).
     - high
     - The dominant pair is the complex pair of smallest \|s\|. Every other pole must lie at least
       5× farther out and in the left half-plane, or the step fails. Continuation runs in scaled
       coefficients.
     - ``tests/test_compensate.py``: ``test_tow_thomas_diff_gbn60_both_pairs_and_compensated``,
       ``test_dominant_pair_picks_smallest_abs_s``, ``test_dominant_pair_separation_lost``
     - covered
   * - R4
     - rppd_drop was undone by the compensation. A unit of R12 dropped in the design step is solved
       back to f0 and Q by ``boxbiq ota``, so spec:q passes and the fault entry fails CI.
     - high
     - The drop is planted after compensation, in build's netlist and layout alike.
     - The fault rppd_drop, planted in build's netlist and layout after the compensation (RQP keeps
       five segments, the sixth strapped out in the layout), which signoff catches on q at every corner
       (0.6413 at ff_cold to 0.6559), and ``tests/test_faults.py`` on the patched copy.
     - covered
   * - R5
     - The guard-ring rule passed with the OTA's ring deleted. With ota_fd's ptap ring removed, every
       NMOS of lp1m still lies inside the block's outer ptap ring, so ``make rules`` passes and LU.b
       is silent.
     - high
     - The ring must be of the device's own kind, in its own cell, within 10 µm, enclosing no device
       of another cell.
     - ``rules/guard_ring.py`` in ``make rules``, with ``tests/test_guard_ring.py`` (clean lp1m and
       ota_fd pass; lp1m with one OTA's ptap rings deleted and the outer ring kept fails with "guard
       ring"; drawn cases of a gap, the wrong kind, 9.9 and 10.1 µm, another cell's device, a ring not
       tied to its supply) and the fault guard_ring_delete in ``signoff run``.
     - covered
   * - R6
     - The complement of an MFB bandpass is no notch. With H(jω0) = −2 it gives Hc = 1 + 2·bp, a gain
       of 3 at ω0.
     - medium
     - A notch needs H(jω0) = +1 and an allpass +2. ``--diff`` swaps INP and INN first, and a
       single-ended inverting bandpass is refused. Since issue 21 a ``--diff`` design is complemented
       by feeding the input forward into its virtual grounds, which a fully differential OTA can draw
       (doc/complement-sens.md, The fully differential construction).
     - ``tests/test_complement.py`` (Sallen-Key bandpass to a notch, doubled bandpass to an allpass,
       single-ended MFB and Tow-Thomas refused, MFB and Tow-Thomas ``--diff`` to a notch and an
       allpass as full circuits with fully differential VCVS op-amps, each with its ngspice run; the
       MFB below Q² C3/C2 = 1 or 2 refused) and
       ``tests/test_cli.py::test_complement_refused_and_nothing_written``
     - covered
   * - R7
     - The Design B rows cannot all be parsed from the thesis text. It has 41 Q entries and 35 GB/f0
       entries, the GBn 5 block has no heading, and a column parser shifts every later row.
     - medium
     - ``scripts/extract_design_b.py`` infers that block's GBn from the table's order, says so in the
       fixture's header and checks the row count.
     - ``tests/test_design_b.py::test_fixture_header_and_rows`` (51 rows, the GBn 5 block inferred).
       Two rows do not reproduce to 1e-4 and are listed misses.
     - covered, with the two rows listed in ``boxbiq:fixture:design_b``
   * - R8
     - Rin was left out of the compensation. R12 × 0.974 with Rin fixed gives \|H(0)\| −0.23 dB at
       every corner, which fails the ±0.2 dB stretch row.
     - medium
     - Rin scales with R12.
     - ``tests/test_cli.py::test_lp1m_units_and_values`` (R12/Rin = 1 after compensation),
       ``tests/test_confirm_compensated.py::test_dc_gain_is_r12_over_rin`` and the ac bench on the
       extracted lp1m: gain_db (\|H\| at 10 kHz) −0.020 to −0.031 dB over the corners (stretch row
       passband_gain, ±0.2 dB), and ``tests/test_ac_figures.py::test_gain_against_the_resistor_ratio``.
     - covered
   * - R9
     - The OTA noise is about twice the plan's figure. A PMOS of 80 µm at 25 µA gives 24.5 nV/√Hz at
       10 kHz (29.7 at ss, 125 °C), OTA1's noise gain is 3.3, and the total reaches 110 to
       125 µVrms at ss_hot, not 90.
     - high
     - The PMOS input pair is at least 36 µm² each, at minimum load length, as constraints of
       ``boxbiq/ota/size.py``.
     - ``tests/test_size.py::test_input_pair_area`` and
       ``tests/test_cli.py::test_committed_design_was_sized_by_boxbiq_ota`` (40.9 µm² in
       ``designs/lp1m.json``). The noise bench on the extracted lp1m reads 61.4 to 96.1 µVrms over the
       corners (ss_hot the worst) against the 150 µVrms row, and ``make check-noise`` holds the bench's
       deck and post-script to the resistor noise in closed form on a controlled-source build, within 1%.
     - covered
   * - R10
     - The CI fault stage costs three times its budget: three rebuild faults and the guard ring come
       to about 25 min, and a patched ``compensate.py`` that re-runs the gm/ID sweep in every copy
       would exceed it.
     - medium
     - The gm/ID tables are their own make target, depending only on their generator and the kit's
       models. Every stage prints its wall time, and extraction is "c" unless a bench shows that
       wiring resistance matters.
     - ``scripts/stage`` and ``build/stage-times.txt``, printed by ``.ci/run``. ``make gmid`` depends
       only on ``boxbiq/ota/gmid.py`` and the kit's model files. The six faults take 220 s of the run,
       and ``.ci/run`` on a fresh clone took 12.5 min on 8 cores (2026-12-25, commit 89dfb7d), against
       the 60 min limit.
     - partly: not measured on 2 cores (``boxbiq:ci:budget``)
   * - R11
     - Frequencies parse wrongly. quantiphy reads "1meg" as 0.001 with unit "eg", and "1mhz",
       "−1MHz", "nan" and "inf" are accepted.
     - medium
     - ``boxbiq/units.py`` accepts Hz or no unit, "meg" explicitly, and finite positive values only.
     - ``tests/test_units.py`` (each input of the finding, and 1meg) and
       ``tests/test_cli.py::test_refused_with_exit_1_and_nothing_written``
     - covered
   * - R12
     - The area estimate left no room for routing. The 8 × 8 cap_cmim array is 0.06 mm², and with
       channels on TopMetal1 the block comes to 0.15 to 0.19 mm².
     - low
     - Route over the array on Metal1 to Metal4. The row is a stretch row, so it is measured and
       printed.
     - lp1m.area_um2 from ``signoff run``: 136018 µm² (the 8 × 8 array routed over on Metal1 to Metal4,
       no TopMetal channels, the pins at the block's edge).
     - covered: the stretch row area is met
   * - case 1
     - The common-mode probe must break the CMFB loop. A probe between the output pins and the
       filter breaks only the path through the filter, because ota_fd holds its whole CMFB.
       ``signoff sim signoff/lp1m.toml ota_char --schematic --at review_cm_outputs=1`` (2026-12-25,
       five corners) reads a CM loop gain of −50 to −57 dB at DC and at most −38 to −41 dB there.
       It never crosses unity, so it would pass a CMFB loop that oscillates, while the CMFB loop
       probed at the sense pins crosses at 12 to 14 MHz with 66 to 71°.
     - high
     - ota_fd has separate sense pins SNSP and SNSN, which the level above joins to OUTP and OUTN.
       The CM probe sits in those sense connections.
     - ``benches/ota_char.sp`` and the loop bench of lp1m (``benches/loop.py``) put the CM probe
       in each OTA's sense connections, on the extracted block at every corner: pm_cm1 66.9 to
       70.3°, pm_cm2 61.3 to 65.9° (sf_hot the least of both). ``tests/test_loop_bench.py`` reads
       74.31° for a stand-in CM loop of known margin 74.32°.
     - covered
   * - case 2
     - The top-level wiring load on the outputs was left out: the plan's loop bench put ideal wires
       between the extracted OTAs. ``signoff sim signoff/lp1m.toml ota_char --schematic --at
       cwire=0.3e-12`` (2026-12-25, five corners) shows that 0.3 pF more on each output costs 3.0 to
       3.2° of pm_dm (ss_hot 60.9° to 57.7°).
     - medium
     - The loop bench must add lp1m's extracted top-level capacitances, to ground and between nets,
       to the matching nodes at every corner.
     - The loop bench keeps every extracted capacitance of lp1m on its own node at every corner, and
       its check run equals the ac bench's response within 1e-6. The project's rows
       ota_fd_pm_dm_wired and ota_fd_pm_cm_wired also hold ota_fd with 0.53 pF on each output
       (57.5° DM at ss_hot, 63.3° CM at sf_hot).
     - covered
   * - R13
     - rppd_drop as one R12 segment cannot break Q. Dropped on one half, it lowers the differential
       R12 by 6.7%, not 12.5%. A closed-loop run with extracted OTAs gave Q 0.7351 at tt, 0.7395 at
       ss_hot and 0.7327 at ff_cold, all inside 0.67165 to 0.74235, and f0 +3.16%, +2.78% and
       +3.37%.
     - high
     - The fault rppd_drop drops one segment of Rq on one half (Q about 0.645 at tt). The R12 reading
       stays as a second fault, rppd_drop_r12, which must fail f0_error. This table will give its
       measured Q.
     - The faults rppd_drop (spec:q, caught at every corner) and rppd_drop_r12 (spec:f0_error, +1.03% to
       +3.66%, outside at ff_cold and fs_cold, ``signoff run signoff/lp1m.toml``, 2026-12-26 02:26 to
       02:32 UTC). The R12 reading's Q in the same run is 0.7391 tt, 0.7525 ss_hot, 0.7319 ff_cold,
       0.7428 sf_hot and 0.7372 fs_cold, so it leaves the q row at ss_hot and sf_hot. Before the
       compensation counted the cap array's wiring, rppd_drop_r12 passed f0_error at every corner.
     - covered
   * - R14
     - A replica "of the drawn size" carries the compensation. Taken from a drawn R12 segment
       (0.974 Ru), the clean design reads −2.7% at tt and −3.7% at ss_hot, which fails, while
       gb_sign_flip reads −2.5% at tt, which passes.
     - high
     - The replicas are at the ideal unit size. Their w and l are written to the design JSON before
       compensation and read by the ac bench.
     - ``tests/test_ac_figures.py`` (R14 case): the replica in the design JSON's block section is one
       segment at the ideal unit value, and each drawn segment differs from it by its resistor's
       compensation ratio in ohm and in length. The ac bench reads the replica's size from
       ``build/netlist/lp1m_bench.spice``, which ``boxbiq build`` writes from the block section.
     - covered
   * - R15
     - miller_half is absorbed by the sizing it patches. With Cc halved before sizing, GB is 120 MHz,
       the sizer doubles gm6, the compensation solves again at GBn 120 and the margin is back at 60
       to 65° (1.2 mA), so no row fails.
     - high
     - Cc is patched in what build writes (netlist and layout), after sizing and compensation. A
       two-pole estimate gives 65° to 50°.
     - ``tests/faults/miller_half.patch`` halves Cc in what build draws, after sizing and
       compensation, and ``tests/test_faults.py`` checks on the patched copy that Cc is half and
       every MOS size and the compensated resistors are unchanged. signoff catches it on
       phase_margin_dm2 (entry miller_half_dm2, 45.7 to 49.7°) but not on phase_margin_dm1, where
       OTA1's DM loop keeps 57.6 to 62.6°. OTA1 is not given less margin to make dm1 catch it. On the
       re-sized block (each position sized for its own loads, its second stage at the load's class-A
       current, rz on the second pole) neither entry catches it: with Cc halved dm1 keeps 65.6 to 73.8°
       and dm2 70.9 to 76.7° (``signoff run signoff/lp1m.toml``, 2026-12-25 20:41 to 20:46 UTC), as the
       sizing predicted at ss (66.8° and 69.2°). The same patch takes OTA1's CM loop to 44.9° at ss_hot,
       and the entry miller_half_cm1 catches it on phase_margin_cm1.
     - partly: ``lp1m:faults:miller_half``, ``lp1m:faults:miller_half_dm2``
   * - R16
     - The startup bench passes railed or ringing outputs. OUTP at VDD and OUTN at 0 V read
       VOCM = VDD/2 exactly, and a ±100 mV CM limit cycle sampled at one instant passes for about 6%
       of phases.
     - high
     - Over the last 10 µs the bench reports the largest \|VOCM − VDD/2\|, the largest
       \|OUTP − OUTN\| and the peak-to-peak of each output. A small differential step must then
       settle to the DC gain.
     - ``benches/startup.sp`` with the project's rows startup_vod, startup_outp_pp, startup_outn_pp
       (50 mV) and startup_settle (1%) beside the startup row, all held at the five corners on the
       extracted lp1m and at ss, 3.0 V, −40 C (``doc/lp1m.md``, section Start-up, 2026-12-25).
       ``tests/test_startup.py`` runs the deck with a railed pair, which passes the startup row and
       fails startup_vod, and with a ±100 mV CM limit cycle that reads 0 mV at 40 us and fails the
       startup row and both swing rows.
     - covered
   * - B1
     - Found while building lp1m: the cap array's wiring lies in parallel with each bank (144 to 147 fF
       between each virtual ground and its bank's bottom plates). It raised C1 and C2 by about 1.4%,
       which lowers f0 by about as much, and hid the fault rppd_drop_r12 inside f0_error at every
       corner.
     - high
     - The compensation counts C1 and C2 as drawn, whole units plus 145.5 and 146.7 fF
       (``boxbiq/block.py``). ``make check-wiring`` fails when the extraction moves more than 10% from
       those figures.
     - ``scripts/compare_wiring.py`` with ``tests/test_compare_wiring.py``, ``make check-wiring`` in
       ``make test``, and the ac bench on the extracted lp1m (−0.68% at tt, 2026-12-26 02:26 UTC).
     - covered
   * - B2
     - Found while building lp1m: each OTA output carries 433 to 527 fF of extracted wiring, more than
       the 0.3 pF that the row of case 2 assumed.
     - medium
     - The rows ota_fd_pm_dm_wired and ota_fd_pm_cm_wired also hold ota_fd with 0.53 pF on each output,
       all of it to ground.
     - ``signoff run``: 57.5° DM at ss_hot and 63.3° CM at sf_hot with 0.53 pF, and the loop bench
       with the extracted capacitances on their own nodes.
     - covered
   * - B3
     - Found while writing ``rules/wide_space.py``: the kit's deck that signoff applies measures the
       wide-line spaces with shielding on, so it can find no space between two wide lines. A one-off run
       of the deck on a drawn case gave no M1.e marker for two 0.31 µm lines 0.20 µm apart.
     - medium
     - None in signoff, which the project never edits. ``rules/wide_space.py`` measures unshielded on
       every GDS.
     - ``tests/test_wide_space.py`` and ``make rules``.
     - open: ``boxbiq:rule:kit_deck_wide_space`` (tool)
   * - B4
     - Found while writing ``rules/latchup.py``: the kit's LU.b flags an N+ area only when no part of it
       reaches the grown ties, so a long N+ strip with one end near a tie passes.
     - medium
     - None in signoff. ``rules/latchup.py`` measures every point of N+ Activ.
     - ``tests/test_latchup.py`` and ``make rules``.
     - open: ``boxbiq:rule:kit_deck_lu_b`` (tool)
   * - B5
     - Found by the op bench: the output common mode sat 11 to 18 mV above VDD/2, because ota_fd's
       first-stage loads copy the CMFB diodes at 1.255 while the tails are at 1.189. With the narrower
       CMFB error pair of B8 it sits 14 to 22 mV above.
     - low
     - None yet. A load-to-diode ratio equal to the tail ratio in ``boxbiq/ota/size.py`` would remove
       most of it.
     - The project's rows output_cm and output_cm_mismatch (50 mV) hold it: 14.4 to 21.8 mV over the
       corners (ss_hot the worst), 26.5 mV in the worst of 40 samples.
     - open, held by its rows
   * - B6
     - Found by the op bench: the output offset under mismatch misses the 5 mV of the stretch row
       output_offset in 16 of 40 samples (largest 14.94 mV).
     - medium
     - None yet. Each OTA would need well under half its present input offset.
     - The stretch row output_offset in ``signoff run``.
     - not met: ``boxbiq:stretch:output_offset``
   * - B7
     - Found by the ac bench: the project's aim of 0.5% in f0 is missed at ss_hot (−1.65%), sf_hot
       (−0.70%) and ff_cold (+0.59%) on the one-sizing block, and at tt (−0.68%), sf_hot (−1.27%) and
       ss_hot (−2.24%) on the re-sized block (2026-12-26 02:26 to 02:31 UTC, the runs named in lp1m:
       fully differential Tow-Thomas lowpass, section Before and after the per-position sizing). Over the
       corners the OTA's GB does not follow 1/RC.
     - low
     - None yet. The constant-gm bias of R18 (``boxbiq:bias:tracking``) is to close it. GB is not raised
       for the aim (R17).
     - The ac bench in ``signoff run``.
     - not met: ``boxbiq:aim:f0_half_percent``
   * - B8
     - Found by the loop bench: the CMFB loop of OTA2, which drives the block's outputs with their loads
       and about 0.53 pF of wiring each, read 54.58° at sf_hot, below the 55° of phase_margin_cm2.
       The sizing had predicted 61.4° there for the same loop, 6.8 to 6.9° more than the extraction at
       tt, ss_hot and sf_hot.
     - high
     - ``boxbiq/ota/size.py`` asks the predicted CM margin for 69° (60° on the extracted block plus
       the 9° the prediction has read high) and tries narrower error pairs (gm/ID 7.5 down to 6) after
       the wider ones. lp1m's error pair went from 25.8 µm at gm/ID 8 to 13.36 µm at gm/ID 6, the tail
       stays at 40 µA. The output common mode moved from 11 to 18 mV to 14 to 22 mV above VDD/2.
     - The loop bench in ``signoff run``: phase_margin_cm2 61.34° at sf_hot, every loop above 60° at
       every corner.
       ``tests/test_size.py`` checks the order of the choices and the 69° and headroom limits just past.
     - covered
   * - B9
     - Found by the crossings study: at ff, 125 °C, 3.6 V the right-half-plane pole of OTA1's CM loop
       gain lies near 5 Hz, so the loop bench's first point (10 Hz) reads −137.7° and 115.8 dB. The bench
       refuses a phase more than 45° from 0 and −180° there, and this run came within 2.3° of it.
     - low
     - None. A refusal fails the row, so the weakness can only cost a false failure. The margin at the
       crossing (69.9°) and the start-up bench at the same crossing, which settles, are in
       ``doc/crossings.md``.
     - ``doc/crossings.md`` (runs of 2026-12-25, outside CI).
     - open
   * - B10
     - Found while building the noise bench: ngspice-45 prints an integrated total for each OSDI device
       (PSP, r3_cmc) that, summed over the extracted lp1m, is 2.8 times the output total at tt, while the
       device's individual sources add up to it.
     - medium
     - The post-script sums the sources and leaves the device totals out.
     - ``tests/test_noise_figures.py``: one rppd segment's sources give 4kTR within 0.1%; every run
       fails unless the sources add up to ngspice's total within 1e-6.
     - covered
   * - B11
     - Found at the review of the second landing: the sizing refused a design that keeps its margin with
       Cc halved. It lowered its aim from 62.5 to 61 and 60° until Cc at half its value gave less than
       50°, and refused the design otherwise (``boxbiq ota`` on a 5 MHz, Q 0.707 lowpass: "Cc at half
       its value leaves 75.5 deg at ss"). A sizing rule that exists to keep a planted fault visible makes
       the design weaker.
     - high
     - The check and the fallback are gone. The margin is aimed at 62.5° (60 to 65) for the design's own
       reasons, and the margin with Cc halved is only predicted, recorded in the design JSON and printed
       by ``boxbiq ota`` (48.6° at ss for lp1m). lp1m's sizing does not move: ``boxbiq ota`` on
       ``build/lp1m.synth.json`` writes a file byte for byte equal to ``designs/lp1m.json``
       (``.venv/bin/boxbiq ota build/lp1m.synth.json --corners tt,ss,ff --tables build/gmid -o
       /tmp/lp1m_check.json``, then ``cmp``, 2026-12-25 16:31 UTC).
     - ``tests/test_size.py::test_margin_with_cc_halved_is_measured_not_a_refusal`` (a light load on the
       synthetic tables: sized at 62.5°, 51.6° with Cc halved, where the old rule sized it at 60°)
     - covered
   * - B12
     - The ac fit, a pair with a delay, read the block's zero pair as f0 a point high at ss_hot.
     - high
     - The fit takes a cubic numerator and refuses one with a zero in its window.
     - ``tests/test_fit_pair.py``
     - covered
   * - B13
     - IBIAS was given without a tolerance, while 10% less fails f0 under mismatch at ss_hot.
     - medium
     - The Ports table says the figures hold for exactly 10 uA and less lowers f0.
     - lp1m: fully differential Tow-Thomas lowpass, section Ports.
     - covered
   * - M1
     - The loop bench passed a sign-reversed OTA1 loop. Every probe could start at 0 or −180°, and the
       margin had no upper bound, so a reversed OTA1 loop that starts at 0° read about 254° and passed the
       55° rows.
     - high
     - Each probe has its own start phase in ``benches/loop.py``, worked out from the circuit for the DM
       loop of OTA1 (−180°: with OTA1's outputs held, OTA2 at its open-loop gain drives OTA1's inputs back
       through the crossed R12, a negative admittance at the break), 0° for OTA2's. OTA1's CM loop was taken
       from the runs (−179.8 to −179.9° at every corner); the re-sized block reads 0° at the corners and
       −180° at slow_cold and sf_cold, since two DC paths of opposite sign compete, so it may start at
       either, and its reversal shows in its margin alone (the phase runs on from the start). A start more
       than 45° from its own and a margin outside 0 to 180° give no figure and a non-zero exit.
     - ``tests/test_loop_bench.py``: each of the four loops reversed in the stand-in lp1m fails, whose
       OTA1 load is a negative admittance between the outputs, so that its DM loop starts at −180° (hand
       figure 67.34°) and its CM loop at 0° (69.77°); a variant with that load on each output to VSS starts
       OTA1's CM loop at −180° and reads its hand margin (80.57°); start phases just
       inside and past 45° of each probe's own; margins 0.1, 179.9 pass and 0, 180, 254° fail; a reversed
       OTA1 CM loop from either start fails on its margin.
     - covered
   * - M2
     - ``rules/latchup.py`` and ``rules/wide_space.py`` passed an empty layout. A GDS whose top cell holds
       no shape, or shapes only on a layer the rule does not read, printed "holds" and exited 0.
     - high
     - latchup.py refuses a layout with no Activ, and wide_space.py one with no shape on Metal1 to Metal5
       or TopMetal2, each with exit 2 and one line naming the layout and the missing layers.
     - ``tests/test_latchup.py`` (an empty layout, Metal1 alone) and ``tests/test_wide_space.py`` (empty,
       Activ alone, IND alone, which fail, and TopMetal2 alone, which passes), and ``make rules`` on lp1m
       and ota_fd.
     - covered
   * - M3
     - The op bench's post-script passed a supply current of the wrong sign: ``idd_a = -7e-4`` gave
       ``idd_ma = -0.7`` and exit 0, which passes supply_current at every corner.
     - high
     - ``benches/post/op_figures.py`` refuses a supply current that is not positive (the deck prints
       −i(vdd), so a real block reads positive). Note that the bias source's 10 µA is counted, so a block
       that draws nothing else still reads 0.01 mA, and the locked row has no lower limit.
     - ``tests/test_op_figures.py``: −7e-4, −1e-12, 0, −0.0 and NaN fail, 1e-6 and 1e-12 pass.
     - covered
   * - M4
     - The stretch row passband_gain names \|H(0)\|, while the ac post-script printed the fitted model's K,
       extrapolated to DC from 0.2 to 2 f0: −0.0121 dB against −0.0227 dB at 10 kHz on
       ``tests/cases/ac/lp1m_tt_h.txt``, and −0.0128 against −0.0238 dB on the extracted block at tt.
     - medium
     - gain_db is 20·log10 \|H\| at the sweep's lowest point (10 kHz, within 0.0001 dB of \|H(0)\| for any Q of
       the q row), and the run is refused when that point lies above 0.02 f0_pred. K is printed as
       gain_fit_db.
     - ``tests/test_ac_figures.py``: ``test_gain_is_the_lowest_point`` (against 20·log10 of the file's own
       first row), ``test_sweep_start_against_its_bound`` (0.91 and 1.12 times the bound), and the
       controlled-source build through the deck, within 0.001 dB of the hand \|H(0)\|.
     - covered
   * - D1
     - Random draw, seed 20261228 (a score, not a gate): block.bias.mp at half its width (8 µm) survived
       every row, supply 0.7411 against 0.7444 mA.
     - low
     - None needed. MBP0, MBP1 and MBP2 all take block.bias.mp (one bias row, each keeping four
       fingers), so the drawn mirror ratio stays 1:1. The mutant is not strictly equivalent: the diode's
       Vsd moves with its Vsg, so the supply falls 3.0 to 3.3 µA and OTA1's branch current 0.45% at every
       corner, while the margins move by 0.05° at most and f0_error by 0.012 points at most.
     - The rerun on the extracted block (the one value changed in ``build/lp1m.json``, ``make netlists
       gds``, ``signoff sim signoff/lp1m.toml loop ac op --samples 0 --out build/draw/mp_w_half``, and
       the op bench on the schematic with ``--at schematic_probes=1``, 2026-12-25 16:35 UTC)
     - harmless
   * - D2
     - Random draw, seed 20261228: the CMFB sense capacitor cs at half its area survived, no loop margin
       moving by more than 0.4°.
     - low
     - None needed. cs is sized at three times Cgg9/2 for the sense lead-lag, and halving it moves the
       DM margins up by 0.24 to 0.44° and the CM margins down by 0.16° at most (the side over √2 on the
       10 nm grid). f0_error and Q move by 0.003 or less.
     - The rerun as in D1 (``--out build/draw/cs_half``, 2026-12-25 16:37 UTC)
     - harmless
   * - D3
     - Random draw, seed 20261228: the nulling resistor rz at twice its length survived, and every margin
       rose (OTA2's DM loop 67.23° against 60.26°, least over the corners, cm2 63.95° against 61.34° at
       sf_hot), while f0_error moved from −1.025% to −1.090% at ss_hot.
     - medium
     - Not a defect of the block, because every row holds either way. The rerun confirms it: all 20
       margins rise, by 2.0 to 13.2° (OTA2's DM loop 60.26° to 68.10° at sf_hot and 61.09° to 67.23° at
       ss_hot, where the draw compared two corners), and f0_error moves by 0.04 to 0.07 points. It shows
       that rz = 0.65/gm6 leaves margin unused, which the sizing could spend on second-stage current.
       The finding goes to the per-position sizing, which now places rz with its zero on the second pole
       before the current is set (``doc/ota_size.md``, section 2a).
     - The rerun as in D1 (``--out build/draw/rz_double``, 2026-12-25 16:39 UTC);
       ``tests/test_size.py::test_rz_zero_sits_on_a_second_pole_and_in_the_left_half_plane``; the
       re-sized block's margins in the run of 20:41 UTC (rz gm6 3.0 and 5.2, DM margins 77.8 to 100.6°)
     - covered
   * - R17
     - Raising GB to meet the 0.5% drift aim hides gb_sign_flip. The residual at ss_hot is about
       −62/GBn %, so 0.5% needs GBn of 124 or more, and there a flipped sign gives −2.42% at tt, −2.92%
       at ss_hot and −2.04% at ff_cold, with Q +3.1% to +3.7%: every row passes.
     - high
     - GB comes from the binding rows and the budget (the least current), never from the aim. The aim is
       left to the tracking bias. Were GB raised for a binding row, gb_sign_flip would become a listed
       miss, never a reason for a lower GB. ``boxbiq ota`` prints the predicted flip shift at the worst
       corner.
     - ``boxbiq ota`` picks GB as the least current over its floors (``boxbiq/ota/choose.py``,
       ``tests/test_choose.py``) and prints the flip shift: f0 −6.67% at tt for the re-sized design
       (GBn 101.6 and 45.6), against −7.22% that the fault gb_sign_flip measured at tt on the re-drawn
       block (``signoff run signoff/lp1m.toml``, 2026-12-26 02:26 to 02:32 UTC), within 0.6 points. The
       fault fails f0_error at every corner (−6.41% to −8.59%).
     - covered
   * - R18
     - The tracking bias's current spread breaks the supply budget. A beta multiplier's current goes as
       1/(µ·Rb²), 1.53 to 1.72 times its tt value at ss_hot, so 0.68 mA of OTA current at tt becomes
       about 1.13 mA, and a sizing that spends its budget at tt reaches 1.57 to 1.76 mA against the
       1.5 mA row.
     - high
     - The sizing counts the bias's own worst-to-tt ratio (about 1.7, so about 0.62 mA of OTA current at
       tt at most). The study compares both biases at equal worst-corner current.
     - To build: supply_current at five corners with the bias cell, and the study's table at equal
       worst-corner current.
     - open: ``boxbiq:bias:tracking``
   * - R19
     - verify deletes the sign-off run that datasheet reads. ``signoff extract`` and ``signoff sim``
       empty their ``--out`` folder, whose default is build/signoff/NAME, so run, verify, datasheet in
       that order finds no report.json.
     - medium
     - Every extract and sim call of verify has its own ``--out`` under build/verify/NAME/. datasheet
       refuses a report older than the GDS.
     - To build: a test that runs ``signoff run``, verify and datasheet in that order and finds the
       datasheet whole.
     - open: ``boxbiq:cli:verify``, ``boxbiq:cli:datasheet``
   * - R20
     - The guard-ring rule checks nothing once the OTA cell is renamed. build will draw lp1m_ota1,
       lp1m_ota2 and lp1m_bias and no ota_fd, so a rule keyed to ota_fd checks zero devices or fails
       the clean block, and the bias cell has no ring in the plan.
     - high
     - The rule walks every MOS device of the flattened tree of the configuration's cells, prints the
       count and fails on zero. The bias cell is drawn with the ring composites.
     - ``rules/guard_ring.py`` walks every MOS device of each GDS's flattened tree, prints the count and
       fails on zero; ``tests/test_guard_ring.py`` runs it on a layout with no device and on the built
       lp1m with its OTA cell renamed. build draws lp1m_ota1 and lp1m_ota2, ``make rules`` checks all
       three cells (22 MOS devices in lp1m), and guard_ring_delete is caught on the re-drawn block (run of
       2026-12-25 20:41 UTC). Names from the design and the bias cell are still to come.
     - partly: ``boxbiq:build:design_names``, ``boxbiq:bias:tracking``
   * - R21
     - "Least current" has no noise or linearity floor. With GBn equal at every corner the drift
       criterion holds at any GB. At GBn 10 with Cc kept, gm1 falls six times and the OTA noise grows to
       about 178 µVrms, about 189 µVrms in total against 150.
     - high
     - Floors from the binding rows: gm1 from the noise budget with the in-band gains 3.3 and 1.3, the
       loop gain at 100 kHz from the THD row.
     - ``tests/test_choose.py``: a noise budget just past raises gm1, a THD floor just past raises GB, a
       drift just past raises GB, a supply budget just short is refused. The re-sized block holds the noise
       row at 105.4 µV (ss_hot) and the thd row at −69.1 dBc (ss_hot) (run of 2026-12-25 20:41 UTC); a
       first re-sizing gave each OTA the whole thd budget and read −66.5 dBc, and the floor now shares the
       row's power between the two OTAs, whose predicted sum is within 2.1 dB of the thd bench. The
       drift floor's one-pole model reads a quarter of the measured drift (``boxbiq:ota:drift_model``).
     - partly: ``boxbiq:ota:drift_model``
   * - R22
     - section_q_swap can never fail shape. \|H_A·H_B\| does not depend on the order, so two sections
       whose Q's trade are still an exact Butterworth (shape 0.000 dB, f−3dB 1.000 MHz).
     - high
     - The fault becomes section_a_rq: section A drawn with section B's Rq, so that both sections peak
       (shape about 6.2 dB).
     - To build: [[fault]] section_a_rq, which must fail chan4's shape row.
     - open: ``boxbiq:release2:chan4``
   * - R23
     - trim_bit_stuck passes every row. The MSB is 24.8% of C, and f3db_error re-centres on the remaining
       codes: tt, sf_hot and ff_cold pick codes 14, 13 and 4, fs_cold moves from 16 to 15 (+1.14%), and
       ss_hot picks 26 to 27 with shape 0.42 dB.
     - high
     - Binding rows from the every-code sweep: the largest and smallest relative step between adjacent
       codes within 1.4 and 0.6 of the mean (good steps 0.79 to 1.26, the stuck MSB 1.75). One fault
       entry, on trim_step_max.
     - To build: [[fault]] trim_bit_stuck, which must fail chan4's trim_step_max row.
     - open: ``boxbiq:release2:chan4``
   * - R24
     - A shape limit of 0.5 dB passes broken sections. Q_B ±10% reads 0.37 to 0.42 dB, and lp1m's own
       rppd_drop (Q −9%) in section B reads 0.34 dB.
     - high
     - The shape row is 0.25 dB. Q_A ±1%, Q_B ±2% and a section f0 ratio of ±1% give at most 0.19 dB.
     - To build: chan4's shape and shape_mismatch rows at 0.25 dB (locked).
     - open: ``boxbiq:release2:chan4``
   * - R25
     - The room-trim search runs at the corner's temperature. ``option temp=27``, then alterparam and
       ``reset``, brings the deck's ``.temp 125`` back, so the room code equals the corner's and a 6%
       temperature drift passes ±4%.
     - high
     - The bench steps the code with ``alter`` on its T0 to T4 sources (no reset), issues ``option
       temp`` again after anything that resets, and prints the replica rppd at both searches (ratio
       1.0205 from 27 to 125 °C).
     - To build: the room bench's printed ratio at ss_hot, and a bench test with a deck whose search
       temperature is wrong, which must fail.
     - open: ``boxbiq:release2:chan4``
   * - R26
     - chan4 breaks the 60 min CI budget. At about 10 s a solve with reset, 65 solves a run and 40 runs
       come to about 26,000 s of CPU, 54 min on 8 cores before lp1m's 13 min.
     - medium
     - ``alter`` with no reset, a coarse search sweep (0.5 to 2 MHz, 20 points a decade) and one full
       sweep at the picked code, the room search in its own bench at the five corners only, one entry
       a fault.
     - To build: CI stage times with chan4, where over 50 min is a finding.
     - open: ``boxbiq:release2:chan4``
   * - R27
     - lp1m's bench load kills a gm-C output. 20 kΩ between the outputs is 1.6 times Gm on the
       integrating node Y, which takes the pair to 1.72 MHz, Q 0.601, −10.2 dB.
     - high
     - gmc1m's table states its load: 0.5 pF on each output to VSS and nothing else. The datasheet and
       the comparison with lp1m say so.
     - To build: every gmc1m bench with that load, and the datasheet's conditions.
     - open: ``boxbiq:release2:gmc``
   * - R28
     - The parasitic compensation cannot work in whole units, so parasitic_comp_flip is unseen. 0.2 to
       0.5 pF out of 10 pF is 0.16 to 0.40 of a 1.25 pF unit, which rounds to zero.
     - high
     - Each capacitor's unit size is set continuously, the replica stays at the ideal unit size, both in
       the design JSON, and the design step prints the flip's predicted shift −2Cp/(C + 2Cp).
     - To build: [[fault]] parasitic_comp_flip on gmc1m's f0_error, and the printed shift against the
       fault's measured f0 at tt.
     - open: ``boxbiq:release2:gmc``
   * - R29
     - The f0 row cannot see an error in Gm itself. Sizing by 2/(Rs + 2/gm) gives 47.3 µS where 62.8 µS
       was meant (body effect of the degenerated sources), f0 753 kHz, while f0_err stays near 0.
     - high
     - A binding row f0_typical holds f0 against 1 MHz at tt (±3%). The stretch row f0_absolute is ±15%.
     - To build: gmc1m's f0_typical at tt.
     - open: ``boxbiq:release2:gmc``
   * - R30
     - Gm3's distortion reaches the output as fully as Gm1's. At 100 kHz X is 0.1·Y, so Gm3(Y) ≈
       Gm1(Vin), and Gm1 alone at the lower gm/ID leaves −54.3 dBc at ss_hot, 4 dB from the −50 dBc row.
     - high
     - Gm1 and Gm3 are one cell, interleaved, at the lowest gm/ID (−67.6 dBc at ss_hot in the model).
     - To build: gmc1m's thd row at five corners.
     - open: ``boxbiq:release2:gmc``
   * - R31
     - The startup row watches only Y, so a latched X passes. With X held near 0 V, Gm2's tails still
       deliver into Y, whose CMFB holds it at VDD/2, and the row reads about 0 mV on a dead block.
     - high
     - A binding row startup_x holds X's common mode from the same bench to 50 mV.
     - To build: gmc1m's startup_x at five corners and under mismatch.
     - open: ``boxbiq:release2:gmc``
