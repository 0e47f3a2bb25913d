# Mismatch samples that dip or peak at the handover

In the first cut 12 of the 40 fixed-seed samples of gm_cm at tt exceeded 15 % (worst 51.6 %, sample 9, low range, run S). Part of that was numerical: with Gear's method the same sample gives 48.1 % and the count is 10 of 40 (gm_cm runs of 2026-12-25 on the first cut). The failing samples dip to 17 to 22 uS or peak to 29 to 33 uS inside the 0.2 V of the handover, and some also move the N-only gm by 4 to 8 %.

A DC sweep of wg_input alone (drains held, ideal tail reference, a scratch deck that is not kept) with each device's width moved by 2 % in turn ranks the clamp comparator XMK1 first (gm at the handover moves by 1.7 %), then ML4, the replica mirrors XMRN1, XMRP0 and XMRP1, the loop references XMRC and XMRD and the P pair of unit 1 (0.4 to 1 % each).

Three attempts are recorded. All runs are `signoff sim signoff/woodgrain.toml gm_cm --corner tt` (20 samples a range) or the whole run W2.

| Attempt | Change | Samples over 15 % | Worst |
|---|---|---|---|
| 1 | loop, replica chain, every mirror, the pairs and the P tails at four times the first cut's gate area, same W/L (schematic with estimated wire loads) | 9 of 40 | 34.5 % |
| 2 | as 1, with the clamp comparator and N-tail feed XMK1, XMK4 at W = 16 um, L = 4 um and the clamp reference pair XMK0, XMK2 at W = 16 um, L = 8 um | 27 of 40 | 56.1 % |
| 3 | as 1, with the FB, NL and clamp devices small again for the speed of the gm control (notes on loop speed and on the slow clamp node), extracted wg_input, run W2 | 10 of 40 | 24.8 % |

Attempt 2 made FB drive four times the gate area at the small N current where the handover starts, and the reference pair's L moved its ratio to XMRK, so gm_flat at tt itself rose to 21 %. Attempt 3 is the built design. The clamp compares two copies of FB that must be small, for speed, and matched to a fraction of a per cent. A clamp that does not engage inside the handover, or a faster control path at a higher current, was the next step. It was built: the N command path now runs at the unit's I_N with a series clamp, and gm_flat_mismatch is met (doc/failures, N command path too coarse for matching).
