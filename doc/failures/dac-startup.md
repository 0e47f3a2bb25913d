# Low range missed the start-up time by the DAC's gate charge

In the low range the output CM settled 5.26 us after the start of the supply ramp (tt, input CM at 0 V), over the 5 us limit. The trim DAC's 73 unit devices (W = 1 um, L = 20 um) hang on one gate node that the 1.875 uA link current charges, so I_T was within 1 % only 2.8 us after the ramp started. Figures before the fix are from simulations at tt of the design as it then stood, before the commit of 2026-12-24 that holds the fix; their outputs were not kept.

Fix: the units are W = 0.5 um, L = 10 um, a quarter of the gate area at the same current density. The same run then settled in 4.69 us. In the whole sign-off run of 2026-12-24 started at 23:00, after the CMFB change of the output CM note, startup_ocm is 1.27 us (low range) and 1.46 us (high range) at tt, worst of both input CMs, and at most 4.79 us over the corners (ss_cold, high range). The matching of the units is poorer (about twice the sigma of I_T), which the trim range covers.
