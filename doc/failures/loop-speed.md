# Handover dip from a slow gm control after scaling the loop

Scaling every loop, replica, mirror and pair device by two in W and L (four times the gate area, for matching) and re-centring ML3 and ML4 gave 7.8 to 10.7 % over the five corners in a DC sweep of wg_input alone, and 14.1 % in the worst of 20 fixed-seed samples at tt. In the gm_cm bench of the whole circuit the same design gave 12.5 and 17.3 % at tt, 13.1 and 18.4 % at ss_cold, 16.9 and 23.2 % at ss_hot, 13.1 and 17.0 % at ff_cold and 15.6 and 22.7 % at ff_hot (low and high range; runs of 2026-12-25 with `signoff sim ... gm_cm --corner C --samples 0`). Every sweep shows a narrow dip at the handover (22.6 uS at 2.1 V at tt in the high range, against 25.2 uS on either side), which the DC sweep does not have. The longer P tails make the P current collapse over a narrower CM step, and the four times larger mirrors follow it more slowly as the CM ramps at 50 mV/us, so the N command lags the P current.

Fix: the devices on FB and NL (XMF1 to XMF3, XMK1, XMK4, ML5) and the N tails with their master XMK5, the clamp XMK3 and XMK6 and the ICN copy XMCN went back to the first cut's gate area or less, while the loop, the replica chain, the pairs and the P tails kept the larger sizes. A centring search over ML3 and ML4 gave ML3 W = 1.81 um and ML4 W = 1.36 um. The final sizes of the FB, NL and clamp devices came from the extracted cell and are given in the note on the slow clamp node. The figures of the finished design are those of the whole run named in the README.
