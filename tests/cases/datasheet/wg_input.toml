# ------------------------------------------------------------------
#  wg_input.toml   analog configuration of the datasheet case
# ------------------------------------------------------------------
kind = "analog"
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

[[cell]]
name      = "wg_input"
schematic = "spice/wg_input.spice"
layout    = "build/layout/wg_input.gds"

[[bench]]
name = "input_gm"
deck = "benches/input_gm.sp"

[[spec]]
name   = "input_gm_flat"
figure = "input_gm.var_pct"
max    = 15
unit   = "%"
at     = {rng = [0, 1]}
about  = "gm of the input stage alone over input CM"
