# P-pair replica read 30 % of the tail instead of 25 %

The first replica of the unit-1 P pair was two devices of W = 2.33 um, one third of a pair device, so that it would carry a quarter of the tail. At the operating point (tt, CM 1.0 V) it carried 2.26 uA of 7.48 uA, and the loop and the fold-stage copy ICP were 19 % high, so the bottom sinks took 0.75 uA a side more than the P pair delivered and the output CM sat 180 mV below VCM.

Cause: the g5v0d10v5 PMOS has a strong narrow-width effect. At equal bias a W = 2.33 um device conducts 0.26 uA/um against 0.14 uA/um for W = 7 um, found by a three-device operating point at tt. Figures before the fix are from simulations at tt of the design as it then stood, before the commit of 2026-12-24 that holds the fix; their outputs were not kept.

Fix: the replica devices are copies of the pair devices (W = 7 um), the unit-1 tail carries 3 I_T for the pair and 3 I_T for the replica, and the replica current is divided by three in an NMOS mirror of identical instances. Every PMOS mirror in the signal path now uses instances of W = 8 um or more (the fold copies W = 8 to 12 um instead of 4 to 6 um).
