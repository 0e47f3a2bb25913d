# Slow clamp node after extraction

With the loop sizes of the note on loop speed, gm_loop_settle was met on the schematic (0.77 us at tt, worst corner) but missed on the extracted wg_input: 1.07 us at tt after the first extraction, and 1.19 and 1.22 us at ss_cold, 1.02 and 1.03 us at ss_hot (low and high range) in the whole run of 2026-12-25 started at 06:48. The extraction adds 27 to 91 fF on the loop and mirror nets (FB 27 fF, NL 36 fF, CQ 32 fF, NT 41 fF, LS 91 fF), where the estimates were 2 to 10 fF.

Two causes were found in gmstep at ss_cold. After the step to VDD - 0.3 V the N command rises past I_T before the clamp node CQ has charged, because CQ starts at 0 V and charges only with the excess of I_N/3 over I_T. gm then overshoots its final value by 2.1 % about 1 us after the step. The devices on FB and NL also load those nodes, which the extraction made slower still.

Fix: the FB mirrors (XMF2, XMF3, XMK1, XMK4) are W = 6 um, L = 1.5 um, ML5, XMF1 and the clamp pair XMK3, XMK6 are W = 4 um, L = 1 um, and the clamp comparison is doubled (XMK1B, XMK2B, XMK3B), so CQ charges with twice the excess while XMK6 still removes it once. In the layout the short NMOS devices sit in one column under each other, because rings of different lengths on a shared edge broke licon.2. An intermediate attempt with only the smaller devices reached 1.05 us at ss_cold (an overshoot of 2.1 % against the 2 % band). With the doubled comparison gmstep gives 0.72 us at tt, 0.72 us at ss_cold and 0.87 us at ss_hot on the extracted cell (`signoff sim ... gmstep --corner C`, 2026-12-25).
