# Output CM error at the fast corners

The first CMFB took 0.3 I_C of each bottom sink through CMI, and its DDA pairs ran at 0.35 V overdrive. The fold stage's top and bottom currents are set by separate mirrors, so their difference moves with the corner, and the DDA must be unbalanced to make it up. With a loop transconductance of a few uS the output CM sat 147 mV below VCM at ff_hot in the high range and 141 mV in the low range (func bench, the whole sign-off run of 2026-12-24 before this fix).

Fix: in unit 1 the CMFB now carries the whole of I_C at the bottom, and the DDA pairs run at 0.2 V overdrive (W = 2 um, L = 4 um). Units 2 to 4 keep 0.3 I_C through CMI, because giving them the whole sink moved the high range's crossover close to the fold pole (phase margin 49 to 56 degrees at ff_cold and tt, from cmfb runs of that trial, whose outputs were not kept). In the whole sign-off run of 2026-12-24 started at 23:00 the phase margin is 75.9 to 81.6 degrees in the high range and 84.6 to 86.7 in the low range over the corners, and the CM error at ff_hot is 62.6 mV (low range) and 74.9 mV (high range), and 39.6 and 44.9 mV at ff_cold, still over the 30 mV of function_ocm, so that row stays open at the fast corners.
