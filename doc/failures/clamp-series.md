# Series I_N clamp limited below I_T

The first clamp took the smaller of the loop current and I_T by stacking a mirror of the loop diode on an I_T sink. Both devices ran at the same gate-source voltage, so the node between them sat at tens of millivolts, the I_T sink was in triode, and the N tails stopped at 0.82 I_T instead of I_T (tt, input CM at VDD - 0.1 V). Figures before the fix are from simulations at tt of the design as it then stood, before the commit of 2026-12-24 that holds the fix; their outputs were not kept.

Fix: the clamp subtracts instead. A copy of the loop current meets an I_T sink, only the excess above I_T reaches a diode, and a mirror of that diode removes the excess from the N-tail master. The clamp sits beside the loop and holds the tails at 3 I_T within the mirror accuracy.
