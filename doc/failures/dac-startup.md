# Low range missed the start-up time by the DAC's gate charge

In the low range the output CM settled 5.26 us after the start of the supply ramp (tt, input CM at 0 V), over the 5 us limit. The trim DAC's 73 unit devices (W = 1 um, L = 20 um) hang on one gate node that the 1.875 uA link current charges, so I_T was within 1 % only 2.8 us after the ramp started.

Fix: the units are W = 0.5 um, L = 10 um, a quarter of the gate area at the same current density. The same run settles in 4.69 us. The matching of the units is poorer (about twice the sigma of I_T), which the trim range covers.
