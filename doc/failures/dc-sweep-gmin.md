# DC sweeps fell back to gmin stepping at every point

With the load instance of the next cell on the outputs, a DC sweep of the input CM at 20 mV steps, or any sweep run after an `op` in the same deck, needed gmin stepping at every point. A gm_cm run took seven minutes and a trim search 12 minutes a range (runs at tt during the build, before the commit of 2026-12-24 that holds the fix; their outputs were not kept).

Cause: not found. The same sweep converges directly without the load instance, and at 50 mV steps with no `op` before it (6 of 126 points need gmin stepping).

First fix, in the benches: the gm sweeps stepped 50 mV, and the trim body took its mid-supply pair from the sweeps instead of from operating points, and a gm_cm run took about 15 s outside the sign-off. Under the sign-off's start-up file, which puts the simulator in its HSPICE mode, the DC sweeps again needed gmin stepping at every point.

Fix as built, in the benches, not in the circuit: gm_cm and the trim body ramp the input CM in a transient at 50 mV/us while the differential input toggles +/-5 mV every 0.5 us, and read each pair of output currents at the end of a half period. Through the handover the gm control has not settled by then, so these benches understate the static variation (README, section 3). The trim body holds the CM at VDD/2 for 2 us first for its mid-supply pair.
