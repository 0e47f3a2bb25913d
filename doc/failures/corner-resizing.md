# gm flatness at the corners, first attempt: resizing the first-cut loop

The first cut held gm within 8.6 and 8.9 % at tt but 14.7 to 21.6 % at ss_cold, ss_hot and ff_cold (whole sign-off run of 2026-12-24 started at 23:00). Two causes were found in a DC CM sweep of wg_input alone (drains held at VDD - 0.45 V and 0.45 V, an ideal 1.875 uA tail reference, every corner; a scratch deck that is not kept). The loop reference device ML1 (three W = 0.8 um devices at I_T) and the replica device ML4 (one W = 1 um device at I_P/3) work at different current densities, so the designed N residual is the difference of two large overdrives. At ss_cold the overdrives shrink and the residual grew from 0.17 uA to 0.59 uA a unit. Also the N-only gm at the top moves against the P-only gm at the bottom with temperature: the ratio was 1.07 to 1.10 at -40 C and 0.93 to 0.95 at 85 C, whatever the N pair width (1.5 to 6 um gave 1.13 to 1.16 from cold to hot).

Attempt: a coordinate search over the widths of ML3 and ML4 and the clamp reference XMRK, with the P tails and every ITAIL mirror at W = 16 um, L = 4 um, in the same DC sweep. The best point (ML3 W = 1.17 um, ML4 W = 0.91 um) gave 12.1 to 15.6 % over the five corners, both ranges. It was not kept, because it leaves no margin for mismatch and extraction.

A second attempt added a 0.33 I_T offset to ML1 and ML4 so that ML4 never leaves strong inversion and the loop sets the N-only current itself. With its own search (ML3, ML4, clamp and offset) it reached 11.9 to 17.2 %: the N-only current then follows the loop's overdrives, which move with process (N to P ratio 0.90 at tt, 1.09 at ss_cold). Not kept.

A third attempt made ML1 and ML4 identical, so that their gate voltages cancel when the P pair is whole, and set the residual by the width ratio of ML3 to ML2 (1 to 16, 33 and 66). The replica current at the top of the P-only range is 2 to 6 % below I_T because the P tail sags, and the residual then grows exponentially in the weakly inverted ML3: 10.5 to 37.6 % over the corners. Not kept.
