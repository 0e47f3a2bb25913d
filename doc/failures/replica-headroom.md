# Replica left saturation at input CM 0.1 V

With the replica drains on the translinear loop's NMOS diode (W = 1 um, L = 8 um, about 1.3 V), the replica PMOS was in triode for input CM below 0.3 V. The loop then saw a falling I_P, raised I_N, and the fold stage received an N-pair copy that the N pair (off at that CM) could not take, so the outputs ran to VDD at CM 0.1 V (tt, high range). Figures before the fix are from simulations at tt of the design as it then stood, before the commit of 2026-12-24 that holds the fix; their outputs were not kept.

Fix: the replica drains into a low-voltage NMOS diode (three W = 8 um, L = 2 um instances, about 0.8 V), and a mirror passes one third of that current to the loop diode. The replica stays saturated down to CM 0.1 V at every corner of the first sweep.
