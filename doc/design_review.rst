==========================================
Woodgrain-span design review
==========================================

1  Findings on the plan
=======================

The plan was read by three reviewers who had no part in it, one for
ordinary operation, one for limits and mode changes and one for the
budgets. They worked by hand and ran no simulation. The table below
gives each finding with its failing case, the fix as built and the run
or test that now covers it. Figures are the tt figures of run W3, the
whole sign-off of 2026-12-25 started at 11:11 (wg_input extracted, the
other cells schematic with estimated wire loads), unless the row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 33 33

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - The budget put both pairs at I_T at mid-supply, but a fixed P tail
       keeps the P pair on alone up to about 1.8 to 2.1 V.
     - serious
     - The P tails are fixed sources of 3 I_T. The handover sits near
       VDD - Vsg_P - Vdsat. At tt the unit-1 P pair carries 5.59 uA at
       VDD/2 and the N command is 0.13 uA; at 2.2 V they are 1.44 uA and
       2.49 uA, and at VDD - 0.1 V 0 and 5.88 uA (high range).
     - gm_cm prints the unit-1 P pair current and the N command at CM
       0.1 V, 1.0 V, VDD/2, 2.2 V and VDD - 0.1 V (``tail_n_ua_0`` to
       ``tail_p_ua_4``), read as three times the ICN and ICP copies,
       because wg_input is simulated from its extraction.
   * - 2
     - A 4:1 rail ratio with the square-root law leaves gm 11 to 18 %
       high at the rails, because the pairs work in moderate inversion.
     - serious
     - k was set from the simulated gm of one unit pair against its tail
       current (``make char``, benches/char/unit_pair_gm.sp, tt, on the
       first cut's W = 7 um and 2.6 um, L = 2 um devices): k = 2.93, and
       the design uses k = 3. The pairs are now twice as wide and long
       (P W = 14 um, N W = 5.2 um, L = 4 um), the same W/L. N-pair
       bodies are tied to their sources. gm_flat is 7.1 % (low range)
       and 7.4 % (high range) at tt and 6.8 to 13.2 % over the corners.
     - gm_flat at every corner, gm_flat_stretch (met at tt, 7.4 %
       against 8 %), gm_flat_tt, and gm_flat_mismatch (open).
   * - 3
     - CMO as a mirror-load output would be a second dominant pole, and
       three poles at 2.5 times crossover cost 65 degrees.
     - serious
     - The DDA ends in a diode (XMO) that mirrors into the CMFB share of
       the sinks. Phase margin at tt is 77.1 degrees (high range) and
       84.9 degrees (low range), worst of the three CMs, and at least
       74.2 degrees at every corner.
     - cmfb_pm at CM 0.3 V, VDD/2 and VDD - 0.3 V, both ranges, every
       corner.
   * - 4
     - The tail reference had three values; built from the DAC equation
       gm would be 17 % high at typical.
     - moderate
     - wg_bias gives I_T = (3/16) IREF (30 + code)/46, 1.875 uA at code
       16. function_tt is 2.7 % (high) and 3.9 % (low) at tt, and
       function at most 23.3 % (ff_cold).
     - function_tt, function.
   * - 5
     - Without copies of the pair currents the fold-branch current I_C
       falls to a quarter at the top of the range.
     - serious
     - ICN and ICP carry a third of the unit-1 N and P pair currents to
       the fold stage, where each unit adds 3/2 of them to its sources
       and sinks, switched with range. I_C in the unit-1 cascode is
       4.5 to 4.8 uA over CM 0.2 V to VDD - 0.2 V at tt, and the lowest
       gain at tt is 65.7 dB (high range) and 66.9 dB (low range).
     - dc_gain, which prints the unit-1 cascode current (``fold_ua``)
       at every CM of the gain sweep, and cmfb_pm at three CMs.
   * - 6
     - A square-root trim law picks a wrong code at the fast and slow
       corners.
     - serious
     - No law is assumed. The trim procedure (wgmeas/trim_code.py) takes
       the range and one gm measured at code 16 at mid-supply, and picks
       the code through one committed table of gm(code)/gm(16) a range
       (wgmeas/trim_map.csv, written by tools/make_trim_map.py from the
       gm_code run at tt of 2026-12-25 at 10:16). The trim bench calls it
       with that gm alone at every corner. trim_error is at most 0.94 %
       and trim_flat at most 14.7 % (ff_cold, high range).
     - trim_error and trim_flat at every corner and both ranges; the
       pytest cases of the procedure (tests/test_trim_code.py).
   * - 7
     - A power-up switch released by the loop's own current never
       releases at CM 0 V, and the planned fault would move no figure.
     - moderate
     - The switch (XMSU) is driven by a power-on pulse that releases at
       about \|Vtp\| + Vtn. Every current of the loop and the fold stage
       comes from IREF through mirrors, so the first cut had no
       zero-current state for the switch to guard: a startup run at tt
       on a copy with XMSU deleted (2026-12-25, first cut) gave the same
       figures as with it. The planted circuit fault is therefore the
       I_N clamp left out, in the schematic and in the layout. It is
       caught by gm_flat_tt: a gm_cm run at tt on a patched copy of the
       built design (2026-12-25) gave 30.4 % (low range) and 33.5 %
       (high range).
     - startup_ocm and startup_gm with input CM at each rail; the fault
       ``clamp_left_out``.

2  Cases from the second review
===============================

A second reading of the plan raised four more cases. Each was run in
the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Result
     - Row
   * - 1
     - The power-on pulse is spent before a late IREF arrives, so a
       zero-current state is never left.
     - Already handled: the built loop and fold stage have no
       zero-current state. With IREF held off for 5 us after the supply
       ramp and input CM at VDD, gm at VDD/2 and at VDD - 0.3 V is within
       0.56 % of the references at tt and 0.96 % at every corner.
     - startup_late_iref (project row, 2 %).
   * - 2
     - Start-up rows measure gm at VDD/2, where only the P pair works,
       and compare the circuit with itself.
     - Fixed: after each power-up gm is also measured at VDD - 0.3 V
       against an operating point (0.56 % at tt), and the output CM there
       against the operating point (0.38 mV).
     - startup_gm_top (2 %) and startup_ocm_top (10 mV), project rows.
   * - 3
     - The trim procedure is told the corner, which a user trimming a
       chip does not know.
     - Fixed: the trim bench measures gm at code 16 at mid-supply and
       hands that value and the range, nothing else, to the procedure,
       which applies the same map at every corner. trim_error is at most
       0.94 % over the corners.
     - trim_error (2.5 %) and trim_step (project row, 2 %).
   * - 4
     - The gm control is tested for stability only where it is idle.
     - Fixed: the gmstep bench finds the CM where the unit-1 N and P
       pair currents are equal (read through ICN and ICP) and steps the
       input CM into it from 0.1 V below. gm settles within 2 % in
       0.25 us (low range) and 0.36 us (high range) at tt.
     - gm_loop_handover (project row, 1 us).

3  Findings on the revised plan
===============================

The revised plan was read against the specification and the first
cut's measured figures by a reviewer who had no part in it. The table
gives each finding with the fix as built and the run that covers it,
from run W3 unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 33 33

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 8
     - A zero N command while the P pair is whole deepens the handover
       dip, and the clamp would then never act.
     - serious
     - The N residual is kept and now tracks the P current: ML1 and ML4
       are long (L = 16 um) devices at nearly the same current density,
       and ML3 and ML4 were centred over the five corners. The N command
       at VDD/2 is 0.07 to 0.20 uA over the corners and ranges, against
       0.17 to 0.63 uA in the first cut. The clamp still acts at the top
       of the range, and its planted fault is caught (30.4 and 33.4 %).
     - gm_flat at every corner (6.8 to 13.2 %), gm_flat_mismatch, the
       fault ``clamp_left_out``.
   * - 9
     - The matching budget did not add up: with the first cut's
       sensitivity the worst of 40 samples lands on the limit.
     - serious
     - The loop devices, the replica and its mirrors, the pairs and the
       P tails have four times the first cut's gate area at the same
       W/L. The worst sample fell from 51.6 % to 24.8 % in run W2 (10 of
       40 samples over 15 %). Run W3, with the DAC and CMFB changes of
       findings 11 and 13, has 15 of 40 over and a worst sample of
       27.5 %. The clamp comparator XMK1 is the most
       sensitive device and must stay small for the speed of the control
       (doc/failures, mismatch at the handover).
     - gm_flat_mismatch, 20 samples in each range: met since the N
       command path was rebuilt (section 4, row 14a).
   * - 10
     - Mirrors sized to the budget make the gm control too slow.
     - serious
     - Shown in the CM ramp: with every mirror at four times its area the
       handover dipped to 22.6 uS at tt in the high range, and after
       extraction the clamp node made gm overshoot for 1.2 us at ss_cold.
       The devices on FB, NL, NT and CQ are small and short, and the
       clamp comparison is doubled so that CQ charges twice as fast.
       gmstep was run at every corner on the schematic before the layout
       and on the extracted cell after it.
     - gm_loop_settle (at most 0.87 us, ss_hot) and gm_loop_handover
       (at most 0.41 us) at every corner.
   * - 11
     - Trim steps too coarse for the one-measurement procedure.
     - serious
     - N0 = 30 on a reference of N0 + 16 units, so code 16 still gives
       (3/16) IREF; N0 = 32 since the rebuilt gm control raised gm at
       mid-supply (doc/failures, trim step over 2 % at ff_cold), with
       trim_step at most 1.91 % at ff_cold in the run named there. The
       W3 figures that follow are those of N0 = 30. The step at the code that the procedure picks is at
       most 1.92 % (ff_cold, high range), and the DAC reaches gm factors
       of 0.78 to 1.16 about code 16 at tt. Lowering the design centre
       instead slowed the gm control at ss_cold past gm_loop_settle
       (doc/failures, design centre lowered). With N0 = 30 a half MSB no
       longer moves gm past function_tt (6.6 and 7.6 %), and that fault
       is a listed miss; model_agreement_tt catches the same patch.
     - trim_step (project row, 2 %) and trim_error at every corner and
       both ranges.
   * - 12
     - CI would not finish on a 2-core machine.
     - serious
     - The CM sweeps take a 100 ns step between the input toggles, and
       THD, start-up and the function bench 50 ns, all with Gear's
       method, because the trapezoidal rule rings in the loop of output
       capacitors and the sense source at larger steps. The trim bench
       measures code 16 at mid-supply and sweeps only the code that the
       procedure picks. Run W2 took 7 min 22 s of wall time on 8 cores
       (50 core-minutes of user time), against 46 min for the first cut.
       Run W3, which adds the gm_code and model benches and two model
       faults, took 18 min 12 s (121.7 core-minutes), under the 25
       minutes of the budget.
     - the wall time of each whole run, read from its log.
   * - 13
     - Found in run W2, not in the plan: the output CM sits 76 mV below
       VCM at ff_hot, because the CMFB's output mirror XMX1 sees 2.75 V
       and its impact-ionisation current (0.42 uA) reaches CMO.
     - serious
     - A diode-connected PMOS (XMX2) between XMX1 and CMO lowers the
       XMX1 drain voltage by one gate-source voltage (doc/failures,
       output common mode low at 3.6 V). function_ocm is at most 22.2 mV
       (ff_hot, high range). Two crossings outside the specification's
       corners still miss it (34.4 and 35.2 mV).
     - function_ocm at every corner; the open item
       ``crossing_function_ocm``.

4  Findings on the landed design of run W3
==========================================

A reading of run W3's design and its operating points raised the cases
below. Each has its fix as built and the run or test that covers it;
figures are from run W4, the whole sign-off of 2026-12-25 started at
18:04, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 33 33

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 14a
     - The matching budget had no line for the clamp comparison, and the
       control path did not run at several times I_T: the N-only
       plateau current had a sigma of 12 % and 15 of 40 samples
       exceeded 15 %.
     - serious
     - FB carries the unit's whole I_N through three-part mirrors of 16
       to 32 um2 a part, the N-tail master and tails are 1:1 parts, and
       the clamp is a series device (XMK2) whose gate comes from a copy
       of itself over a copy of the master at 3 x 17/16 I_T, so no
       comparator node remains (doc/failures, N command path too coarse
       for matching). The worst of the 40 sign-off samples is
       10.4 % (sample 4, low range).
     - gm_flat_mismatch; make mismatch-yield (100 of 100 within 15 % in
       each range, worst 11.67 %).
   * - 14b
     - Impact ionisation in XMK1, XMK1B (23 to 30 % of drain current) and
       XMK4 (4.5 to 9.5 %) at ff_hot.
     - serious
     - XMK1 and XMK1B are gone, and XMK4 now sits above the series
       device XMK2 with L = 4 um. An operating point of the whole
       circuit at ff_hot (3.6 V, 85 C, high range, code 16, input CM
       0.1, 1.8, 2.2, 2.6 and 3.5 V; scratch deck on the schematic,
       2026-12-25) gives at most 0.44 % of drain current into the
       substrate for any wg_input device (XMI2, an inverter device
       that carries no current), and at most 0.04 % for every device
       that carries bias current.
     - the operating point named; not a row.
   * - 14c
     - P-tail headroom at ss_cold: the handover starts at VDD/2.
     - moderate
     - Not mended. Widening the tails changed the P current at VDD/2 by
       0.5 %, because the pair's source-gate voltage leaves the tails
       about 0.1 V (doc/failures, P tails out of saturation at VDD/2 at
       ss_cold). The equal-current point of the handover, which gmstep
       finds, lies at 2.15 V at tt, 1.73 V at ss_cold, 1.90 V at
       ss_hot (schematic runs of 2026-12-25); the handover spans about
       0.2 V below and 0.2 V above it. The finding 1 text of 1.8 to
       2.1 V holds at tt only.
     - trim_error at ss_cold; the open item ``p_tail_headroom``.
   * - 14d
     - Wiring on the control nodes: NL 35 fF, LS 91 fF, CQ 36 fF, NT
       42 fF, FB 26 fF, mostly long lanes.
     - moderate
     - The control devices form one block beside the loop with rows
       of one group each, and the build fails if a gate net runs within
       0.8 um (m2) or 1.0 um (m3) of its own stage's drain. CQ is gone.
       The extracted nodes hold FB 33.5 fF, NL 19.8 fF, LS 67.3 fF,
       NT 39.9 fF and NY 20.3 fF, of which about half is inside the
       kit's device cells and the LS n-well, so 15 fF is not reached.
     - signoff extract of wg_input; the open item ``control_wiring``.
   * - 14e
     - Five placement faults: the FB mirror and clamp not
       common-centroid, XMRC, XMPR and XMRD not symmetric, row B2 not
       centred, the replica not interleaved with pair 1 and XMRP0 and
       XMRP1 in one part each, ML3 turned against ML2.
     - moderate
     - The PMOS FB row is F2 K4 K4 F3 F2 F2 K4 between dummies, the
       clamp pairs K2 K0 K0 - K2 K2 K0, the diodes K5 K7 K7 CN K5 K5 K7,
       each with its centroids on one x (the build checks them), the
       reference row has XMRC, XMPR and XMRD symmetric with the clamp
       references and unit-1 tails beyond, the tail rows are centred on
       the arrays' axis with the units interleaved, the replica and
       pair 1 are ABBA across rows PU1 and PR, XMRP0 and XMRP1 are two
       parts each placed ABBA, and ML3 is drawn as ML2. One procedure
       draws the P and N unit rows.
     - DRC, LVS and input_gm_flat of the analog configuration; the
       layout fault ``input_crossed_gates``.
   * - 14f
     - The bench fed IREF from an ideal source on the ramped supply, so
       the pin sat at 1.18 V at VDD = 0.165 V.
     - moderate
     - The fixture feeds both IREF pins through a PMOS mirror of kit
       devices on VDD (ratio within 0.71 % at every corner). startup
       now takes each final value from an operating point at the same
       input CM and prints the late-IREF settling time.
     - startup_ocm, startup_late_settle (project row, 5 us) and the
       other start-up rows.
   * - 14g
     - Found in this work: the CM-sweep benches paired samples 25 mV of
       CM apart, so a mismatched sample's offset drift across the
       handover entered gm at 2.5 times its slope (a sample read 20.0 uS
       where two operating points gave 25.85 uS).
     - serious
     - benches/cm_samples.inc interpolates the negative sample to the CM
       of each positive one (doc/failures, gm read low on the CM ramp).
       The model bench keeps the old pairing, which its fit reads and
       which no offset drift disturbs without mismatch.
     - tests/test_ngspice_decks.py (a current with a CM-driven offset
       reads 100 uS, where the old pairing reads 90 uS).
   * - 14h
     - gm_flat and its curves are read on a 50 mV/us CM ramp that the gm
       control lags through the handover, understating the static
       variation.
     - moderate
     - Stated in the README and datasheet. A static reference is not
       built.
     - none

5  Review of the changed gm control
===================================

The rebuilt N command path was read against the specification and the
plan by a reviewer who had no part in it, with hand calculation and
scratch simulations (40 threshold-offset samples a range at tt, DC
sweeps at five corners, the project's gmstep, startup and gm_cm decks on
the schematic). Its findings and the action taken are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - The 50 mV/us ramp lags the N command by 10 to 18 mV in the
       handover, so the ramp reads 8.1 % where a DC sweep gives 5.9 %
       (tt, stage alone).
     - moderate
     - Not changed. The locked rows are judged on the ramp as it is,
       and gm_flat holds at every corner with the lag included.
     - gm_flat, gm_flat_mismatch.
   * - R2
     - The N-only plateau does not track temperature: N-only over
       P-only gm is 0.905 at ss_hot and 1.00 at the cold corners.
     - moderate
     - Not changed; the landed design behaved the same. The hot corners
       set the plateau as the minimum of gm_flat as read on the CM ramp
       of run W4.
     - gm_flat at every corner.
   * - R3
     - The clamp knee gives a peak whose top 1 % is about 25 mV wide,
       narrower than the sweep's 50 mV pitch.
     - minor
     - Not changed. The sweep pitch is the bench's own and is kept.
     - gm_flat.
   * - R4
     - XMF3 at W/L = 1 leaves 0.048 V of margin at ss_cold, and ML2 is
       7 % low inside the handover at code 31.
     - minor
     - Built: XMF2, XMF3 and XMK4 are W = 8, L = 4. It also mended a
       model_agreement miss at ss_cold (doc/failures, model agreement
       lost at ss_cold).
     - model_agreement at ss_cold.
   * - R5
     - Unequal drain voltages give the N command a gain of 1.038 at
       ss_cold and 1.077 at ff_hot.
     - minor
     - Not changed; under 1 point of gm variation.
     - gm_flat at every corner.
   * - R6
     - The matching budget no longer describes the design: the N
       command's sigma is 5.9 to 10.3 %, but gm's sensitivity to it is
       0.22, not 1.25.
     - minor
     - The 40 sign-off samples and the yield record are the check.
     - gm_flat_mismatch, make mismatch-yield.

Checked and found sound by the same review: headroom of every stage at
ss_cold and 3.0 V, the clamp level (3.11 to 3.22 I_T over the corners)
and its sigma (2.6 to 2.8 %), impact ionisation at ff_hot, CM steps
within 1 us, and start-up with no new zero-current state.

6  Review findings 14 to 18 of the plan
=======================================

The third review of the plan added five findings. Their state is:

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - #
     - Finding
     - State
   * - 14
     - cmfb_offset as first written could not be met.
     - Open: wg_cmfb is not drawn (open item ``wg_cmfb``).
   * - 15
     - The replica line of the matching budget was 1.4 to 1.9 %.
     - The rebuilt path meets gm_flat_mismatch with the replica as it
       was; covered by gm_flat_mismatch and make mismatch-yield.
   * - 16
     - A 3-degree excess-phase target contradicts the pair area.
     - Open: the gm_ac bench is not built (open item ``gm_ac``).
   * - 17
     - The I_T side of the clamp comparison cannot run at a high
       overdrive.
     - The comparison is gone. The clamp level comes from XMRK, XMK0
       and XMK7, static devices of 68 and 32 um2 a part, and its sigma
       is 2.6 to 2.8 % of current (section 5); covered by
       gm_flat_mismatch and startup_ocm.
   * - 18
     - fold_gain read 6 dB high as first worded.
     - Open: wg_fcasc is not drawn (open item ``wg_fcasc``).
