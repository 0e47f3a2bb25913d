==========================================
Woodgrain-span design review
==========================================

1  Findings on the plan
=======================

The plan was read by three reviewers who had no part in it, one for
ordinary operation, one for limits and mode changes and one for the
budgets. They worked by hand and ran no simulation. The table below
gives each finding with its failing case, the fix as built and the run
or test that now covers it. Figures are the tt figures of the whole
``signoff run signoff/woodgrain.toml`` of 2026-12-24 started at 23:00,
on the schematic, unless the row names another run.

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
       VDD - Vsg_P - Vdsat. At tt the unit-1 pairs carry 5.48 uA (P) and
       0.18 uA (N) at VDD/2, 1.44 uA and 2.22 uA at 2.2 V, and 0 and
       6.17 uA at VDD - 0.1 V (high range).
     - gm_cm prints the unit-1 N and P pair currents at CM 0.1 V,
       1.0 V, VDD/2, 2.2 V and VDD - 0.1 V (``tail_n_ua_0`` to
       ``tail_p_ua_4``).
   * - 2
     - A 4:1 rail ratio with the square-root law leaves gm 11 to 18 %
       high at the rails, because the pairs work in moderate inversion.
     - serious
     - k was set from the simulated gm of one unit pair against its tail
       current (``make char``, benches/char/unit_pair_gm.sp, tt, run again
       on 2026-12-25). With
       P devices W = 7 um and N devices W = 2.6 um, L = 2 um, the two pairs give 25.0 uS together at I_T = 1.875 uA (12.4 uS P,
       12.6 uS N), and one P pair gives 25.0 uS at 5.5 uA, so k = 2.93. The design uses k = 3. N-pair
       bodies are tied to their sources. The loop devices run at about
       0.3 V overdrive. gm_flat is 8.9 % (high
       range) and 8.6 % (low range) at tt, and 7.5 to 21.6 % over the
       corners.
     - gm_flat, gm_flat_mismatch, gm_flat_stretch (the stretch row is missed at tt, 8.9 % against 8 %; gm_flat and
       gm_flat_mismatch are missed at some corners and samples and
       listed as open), and gm_flat_tt, the gm_flat limit at typical.
   * - 3
     - CMO as a mirror-load output would be a second dominant pole, and
       three poles at 2.5 times crossover cost 65 degrees.
     - serious
     - The DDA ends in a diode (XMO) that mirrors into the CMFB share of
       the sinks. Phase margin at tt is 79.4 degrees (high range) and
       85.9 degrees (low range), worst of the three CMs, and at least
       75.9 degrees at every corner.
     - cmfb_pm at CM 0.3 V, VDD/2 and VDD - 0.3 V, both ranges, every
       corner.
   * - 4
     - The tail reference had three values; built from the DAC equation
       gm would be 17 % high at typical.
     - moderate
     - wg_bias gives I_T = (3/16) IREF (13 + code)/29, 1.875 uA at code
       16. function_tt is 1.7 % (high) and 3.1 % (low) at tt.
     - function_tt, function.
   * - 5
     - Without copies of the pair currents the fold-branch current I_C
       falls to a quarter at the top of the range.
     - serious
     - ICN and ICP carry a third of the unit-1 N and P pair currents to
       the fold stage, where each unit adds 3/2 of them to its sources
       and sinks, switched with range. I_C in the unit-1 cascode is
       4.5 to 4.8 uA over CM 0.2 V to VDD - 0.2 V at tt, and the lowest
       gain is 65.4 dB (high range) and 66.7 dB (low range).
     - dc_gain, which prints the unit-1 cascode current (``fold_ua``)
       at every CM of the gain sweep, and cmfb_pm at three CMs.
   * - 6
     - A square-root trim law picks a wrong code at the fast and slow
       corners.
     - serious
     - The trim bench searches the code by simulation at the corner's
       own conditions, so no law is assumed. The one-measurement
       procedure with a committed gm-to-code map is not built yet and
       is listed as open.
     - trim_error and trim_flat at every corner and both ranges; the
       pytest cases of the search.
   * - 7
     - A power-up switch released by the loop's own current never
       releases at CM 0 V, and the planned fault would move no figure.
     - moderate
     - The switch (XMSU) is driven by a power-on pulse that releases at
       about |Vtp| + Vtn. Every current of the loop and the fold stage
       comes from IREF through mirrors, so the built circuit has no
       zero-current state for the switch to guard. ``signoff sim signoff/woodgrain.toml startup --corner tt`` on a copy
       with XMSU deleted (2026-12-25) gave startup_ocm 1.27 us (low
       range) and 1.46 us (high range), worst of both input CMs, against
       1.27 us and 1.46 us of the whole run, and startup_gm at most
       0.009 % in both. The switch moves no
       figure, so the planted circuit fault is the I_N clamp left out. It is
       caught by gm_flat_tt: ``signoff sim signoff/woodgrain.toml gm_cm --corner tt`` on a copy
       with the clamp deleted (2026-12-24) gave 40.8 % (low range) and
       41.7 % (high range).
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
       ramp and input CM at VDD, gm at VDD/2 is within 0.01 % and at
       VDD - 0.3 V within 0.54 % of the references at tt.
     - startup_late_iref (project row, 2 %).
   * - 2
     - Start-up rows measure gm at VDD/2, where only the P pair works,
       and compare the circuit with itself.
     - Fixed: after each power-up gm is also measured at VDD - 0.3 V
       against an operating point (0.54 % at tt), and the output CM there
       against the operating point (0.05 mV).
     - startup_gm_top (2 %) and startup_ocm_top (10 mV), project rows.
   * - 3
     - The trim procedure is told the corner, which a user trimming a
       chip does not know.
     - Not built yet: the trim bench is still a search at the corner's
       own conditions. The one-measurement procedure with one map a
       range, used unchanged at every corner, is listed as open.
     - open item ``trim_procedure``.
   * - 4
     - The gm control is tested for stability only where it is idle.
     - Fixed: the gmstep bench finds the CM where the unit-1 N and P
       pair currents are equal (2.17 V at tt) and steps the input CM
       into it from 0.1 V below. gm settles within 2 % in 0.16 us at tt (gmstep run at tt after the
       deck moved to Gear's method, 2026-12-24).
     - gm_loop_handover (project row, 1 us).
