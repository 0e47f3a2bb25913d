# gm dip and hump from the loop constant

The translinear loop sets sqrt(I_N) + sqrt(I_P) to a constant fixed by its two reference branches. With the loop's reference devices at W = 1 um the N pair came in late and gm fell 25 % in the handover (tt, high range, CM 2.2 V). At W = 0.6 um the N pair kept 3.6 uA a unit while the P pair was fully on and gm rose 28 % between CM 0.9 V and 2.0 V. The pairs work near an inversion coefficient of 5, where gm follows the current to a power of about 0.68, not 0.5, so no loop constant makes the sum exactly flat. Figures before the fix are from simulations at tt of the design as it then stood, before the commit of 2026-12-24 that holds the fix; their outputs were not kept.

Fix: the reference devices of the loop (ML1, ML2) are W = 0.8 um, which leaves a dip of about 5 % near the handover and a rise of about 3 % towards the rails. In the whole sign-off run of 2026-12-24 started at 23:00, gm_flat is 8.9 % at tt in the high range and 8.6 % in the low range (gm_cm bench, transient CM ramp). The result is sensitive to the constant, so the corner and mismatch runs of gm_flat are the check on it.
