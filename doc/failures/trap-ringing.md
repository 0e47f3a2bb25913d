# Point-to-point ringing of the gm step

The whole sign-off run of 2026-12-24 started at 23:00, whose settling measure takes the last time outside the 2 % band, gave gm_loop_settle 10 us, the whole window, after the step from VDD - 0.3 V down to 0.3 V in the high range at every corner, and 8.5 us in the low range at ff_cold. The gm read from i(vsense) alternated from one time point to the next between 28 and 170 uS at tt, about a correct mean of 99 uS, and the swing decayed by only a few percent in 10 us. The outputs are joined through the 0 V source and each carries 2 pF and the next cell's input, so the current in that source closes a loop of capacitors, where the trapezoidal rule is known to ring after a fast edge. The circuit was not ringing: a copy of that run's tt high-range deck with Gear's method settled within 2 % in 0.07 us after the same step, and its gm stayed within 0.02 % of the final value from 1 us after it.

Fix: the gmstep deck integrates with Gear's method (`.option method=gear`). `signoff sim signoff/woodgrain.toml gmstep --corner C`, run once at each corner afterwards, gave gm_loop_settle at most 0.47 us (ff_cold, low range) and gm_loop_handover at most 0.17 us (ff_hot, high range). The other benches keep the default method: gm_cm ramps slowly, thd and func drive sines, and the start-up and late-IREF figures are read after the supply ramp has settled.
