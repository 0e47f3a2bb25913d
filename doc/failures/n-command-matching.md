# N command path too coarse for matching, and too slow once enlarged

In run W3, 15 of the 40 fixed-seed samples of gm_cm at tt exceeded 15 %. The unit-1 N current at the top of the range, which the clamp sets, had a sigma of 0.70 uA on 5.87 uA, and 0.33 uA on 2.5 uA at CM 2.2 V, while the P current's sigma was 2.5 % (gm_cm at tt of 2026-12-25 at 14:10 on the design of run W3). The path from the loop output to the N tails ran at I_N/3 through three mirrors of 4 to 9 um2 devices in moderate inversion (gm/Id of 14 to 18 per volt at CM 2.2 V), each with 4 to 6 % sigma of current. The clamp subtracted the excess of one copy of FB from another, so at the top of the range the two copies' mismatch, times the whole FB current, reached the tails. A DC sweep of wg_input alone with a 1-sigma gate offset on each device in turn (a scratch deck, not kept) ranked ML5, XMK4, XMK3, XMF2, XMK6 and XMK1 first, each moving the variation by 0.9 to 3.5 points.

Fix: FB carries the unit's whole I_N (XMF1A-C against ML5), so its PMOS mirror and the N-tail master run at three times the current at 16 um2 a part, and the clamp became a series device. XMK2 sits between the FB copy XMK4 and the master diode XMK5. Its gate comes from a stack of the same devices at 3 x 17/16 I_T (XMRK, XMK0 over XMK7), so it is in triode below that current and saturates at it, and no comparator node remains. The N tails are W = 2 um, L = 4 um parts of the master's own size.

Three attempts are recorded, the first two on the schematic of wg_input (`signoff sim` of scratch copies, 2026-12-25).

| Attempt | Sizes | gm_cm at tt, no mismatch | 40 samples |
|---|---|---|---|
| 1 | ML5 and XMF1 W = 3, L = 6; FB PMOS W = 6, L = 4; tails and master W = 4, L = 8; ML3, ML4 and XMRK as before | 11.5 and 13.4 % | worst 14.7 % in a DC sweep of wg_input alone |
| 2 | ML5 and XMF1 W = 2, L = 6; FB PMOS W = 4, L = 4; tails and master W = 2, L = 4; ML3 W = 2 um, ML4 W = 1.5 um, XMRK W = 17 um | 5.9 and 5.7 % | 0 of 40 over 15 %, worst 10.4 % |
| 3 | as 2, with the FB PMOS at W = 8, L = 4 (note on model agreement at ss_cold), drawn and extracted | see the README's run | 100 of 100 within 15 % in each range in make mismatch-yield |

Attempt 1 matched but lagged the 50 mV/us ramp. At CM 2.05 V the phase of NT against the input CM was -14 degrees at 100 kHz, against -7 degrees in run W3's design, because NT carried 32 um2 tail parts. The DC sweep of the same sizes gave 8.9 %, so the transient lost 4.5 points to the lag. Attempt 2 cut the gate area on NL, FB and NT by a half to a quarter and re-centred ML3, ML4 and the clamp level on the transient sweep. Its 40 samples are counted with the sampling of the note on offset drift on the CM ramp. Attempt 3 is the built design. The figures of the drawn cell are those of the whole run named in the README.
