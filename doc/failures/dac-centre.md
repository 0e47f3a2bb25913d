# Design centre lowered, gm control slowed at ss_cold

With N0 = 27 the trim procedure picked code 3 at ff_cold, where the step is 2.04 % (low range) and 2.05 % (high range) of gm, over the 2 % that the trim_step row allows (`signoff sim` of gm_code at every corner, 2026-12-25 at 08:46). The first fix lowered the design centre instead of raising N0: a reference of N0 + 19 = 47 units with N0 = 28, so that code 16 gave 44/47 of (3/16) IREF and gm sat on target at tt (0.2 % and 0.9 % from it in func). ff_cold then picked code 5 with a step of 1.85 %, and trim_error and trim_flat held at every corner.

That cost the gm control its speed at ss_cold. gmstep at code 16 runs the loop and its clamp at the lower I_T, and gm_loop_settle went from 0.66 and 0.72 us to 1.005 and 1.037 us (low and high range) against 1 us (`signoff sim` of gmstep at every corner, 2026-12-25 at 10:12). The same run with the reference at N0 + 16 units, for N0 = 27 and for N0 = 30, gave 0.66 and 0.72 us again, so the current and not the DAC's own capacitance was the cause. The crossing at ss, -40 C with res and cap low missed the row in the same way (1.04 us).

Fix: the reference stays at N0 + 16 units, so code 16 gives (3/16) IREF as the architecture's law states, and N0 = 30 makes the steps small enough on its own. ff_cold then needs about 32 units, so its code lands near 2 with a step near 1.9 %, and the DAC reaches gm factors of about 0.77 to 1.17 about code 16.
