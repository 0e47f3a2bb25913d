# Trim step over 2 % at ff_cold after the gm control rebuild

The rebuilt gm control carries a larger N residual below the handover, which raises gm at mid-supply by about 3 % at tt. The trim procedure then picked code 1 at ff_cold in the low range, where a step of the N0 = 30 DAC is 2.04 % of gm (extracted cell, `signoff sim ... trim gm_code --corner ff_cold`, 2026-12-25), over the 2 % of trim_step. A loop constant with less residual (ML3 W = 2.1 um, ML4 W = 1.42 um) lowered gm by 2.2 % and kept the steps under 2 %, but trim_flat rose to 16.7 % at ff_cold, because the handover dip deepens at low codes.

Fix: N0 = 32 on a reference of N0 + 16 = 48 units, so code 16 still gives (3/16) IREF and every step shrinks by 30/32. trim_step at ff_cold is 1.91 % at code 1, and the DAC reaches gm factors of about 0.78 to 1.16 about code 16. The model and its fit carry N0 = 32, and the trim map was rebuilt from the gm_code run at tt (make trim-map).
