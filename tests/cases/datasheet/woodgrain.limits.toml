# Locked part of the datasheet case: three corners and the specification's rows.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "gm_flat"
figure = "gm_cm.var_pct"
max = 15
unit = "%"
at = {rng = [0, 1]}
about = "gm variation over input CM, code 16"

[[spec]]
name = "gm_flat_mismatch"
figure = "gm_cm.var_pct"
max = 15
unit = "%"
at = {rng = [0, 1]}
samples = 4
about = "gm variation over input CM in every fixed-seed sample"

[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 1.0
unit = "%"
at = {rng = [0, 1]}
about = "THD at 100 mVpp, worst of three CMs"

[[spec]]
name = "dc_gain"
figure = "gain.a0_db"
min = 50
unit = "dB"
at = {rng = [0, 1]}
about = "lowest differential DC gain over input CM"

[[spec]]
name = "power"
figure = "power.p_mw"
max = 1.2
unit = "mW"
at = {rng = 1}
corners = ["tt"]
reason = "stated at typical"
about = "supply power in the high range"

[[spec]]
name = "model_agreement"
figure = "model.gm_err_pct"
max = 3
unit = "%"
at = {rng = [0, 1]}
about = "worst |gm_model/gm - 1| over the CM sweep"
