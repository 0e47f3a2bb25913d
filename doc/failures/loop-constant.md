# gm dip and hump from the loop constant

The translinear loop sets sqrt(I_N) + sqrt(I_P) to a constant fixed by its two reference branches. With the loop's reference devices at W = 1 um the N pair came in late and gm fell 25 % in the handover (tt, high range, CM 2.2 V). At W = 0.6 um the N pair kept 3.6 uA a unit while the P pair was fully on and gm rose 28 % between CM 0.9 V and 2.0 V. The pairs work near an inversion coefficient of 5, where gm follows the current to a power of about 0.68, not 0.5, so no loop constant makes the sum exactly flat.

Fix: the reference devices of the loop (ML1, ML2) are W = 0.8 um, which leaves a 5 % dip near the handover and a 3 % rise at the rails: 9.1 % at tt in the high range, 9.0 % in the low range, from the DC sweep of the whole circuit. The result is sensitive to the constant, so the corner and mismatch runs of gm_flat are the check on it.
