# Point-to-point ringing of the gm step

The whole sign-off run of 2026-12-24 started at 23:00, whose settling measure takes the last time outside the 2 % band, gave gm_loop_settle 10 us, the whole window, after the step from VDD - 0.3 V down to 0.3 V in the high range at every corner, and 8.5 us in the low range at ff_cold. The gm read from i(vsense) alternated from one time point to the next between 28 and 170 uS at tt, about a correct mean of 99 uS, and the swing decayed by only a few percent in 10 us. The outputs are joined through the 0 V source and each carries 2 pF and the next cell's input, so the current in that source closes a loop of capacitors, where the trapezoidal rule is known to ring after a fast edge. The circuit was not ringing: a copy of that run's tt high-range deck with Gear's method settled within 2 % in 0.07 us after the same step, and its gm stayed within 0.02 % of the final value from 1 us after it.

Fix: the gmstep deck integrates with Gear's method (`.option method=gear`). `signoff sim signoff/woodgrain.toml gmstep --corner C`, run once at each corner afterwards, gave gm_loop_settle at most 0.47 us (ff_cold, low range) and gm_loop_handover at most 0.17 us (ff_hot, high range). The transient benches gm_cm, thd, startup and func and the trim body later moved to Gear's method too, so that their steps can grow between edges (100 ns in the CM sweeps, 50 ns elsewhere). At such steps the trapezoidal rule rang point to point in the same loop, by 40 nA on 250 nA in a gm_cm copy at 100 ns, and in the thd and startup copies at 50 ns it held the step near 8 ns. It also rang in v(outp) at the old 20 ns step of func, by 0.4 mV peak to peak, which ocm_err_mv had read as output-CM error.
