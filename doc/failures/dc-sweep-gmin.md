# DC sweeps fell back to gmin stepping at every point

With the load instance of the next cell on the outputs, a DC sweep of the input CM at 20 mV steps, or any sweep run after an `op` in the same deck, needed gmin stepping at every point. A gm_cm run took seven minutes and a trim search 12 minutes a range.

Cause: not found. The same sweep converges directly without the load instance, and at 50 mV steps with no `op` before it (6 of 126 points need gmin stepping).

Fix in the benches, not in the circuit: the gm sweeps step 50 mV, and the trim body takes its mid-supply pair from the sweeps instead of from operating points. A gm_cm run takes about 15 s.
