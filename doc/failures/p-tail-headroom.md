# P tails out of saturation at VDD/2 at ss_cold

At ss_cold (3.0 V, -40 C) the unit-1 P pair carries 5.63 uA at CM 0.1 V, 5.50 uA at 1.0 V and 5.24 uA at VDD/2 (high range, gm_cm of the rebuilt input stage, schematic, 2026-12-25), so the handover starts at VDD/2, where the trim procedure measures gm. The P tails' source node sits at CM + Vsg of the pair, about 2.9 V at CM 1.5 V, which leaves the tails about 0.1 V.

One attempt is recorded. Every P tail, the reference XMPR and its copies were widened from W = 16 um to 24 um at L = 4 um, which lowers their saturation voltage by about a fifth. The P current at VDD/2 moved from 5.243 to 5.267 uA and gm_flat from 10.36 to 10.36 % (same run). The drop is set by the pair's source-gate voltage, not by the tail's saturation voltage, so the width was left at 16 um. A lower Vsg needs wider P pairs, which change the pair ratio k and the input capacitance, and was not tried.

Not mended. trim_error at ss_cold holds with the gm measured there, because the procedure's map is relative to code 16 at the same CM. The design review table states the handover's CM range at each corner.
