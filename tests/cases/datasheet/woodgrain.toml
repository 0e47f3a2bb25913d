# ------------------------------------------------------------------
#  woodgrain.toml   configuration of the datasheet case
# ------------------------------------------------------------------
include = "tests/cases/datasheet/woodgrain.limits.toml"

[[cell]]
name      = "wg_bias"
schematic = "spice/wg_bias.spice"

[[cell]]
name       = "wg_input"
schematic  = "spice/wg_input.spice"
layout     = "build/layout/wg_input.gds"
parasitics = "c"

[[bench]]
name = "gm_cm"
deck = "benches/gm_cm.sp"

[[bench]]
name = "thd"
deck = "benches/thd.sp"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name = "gm_code"
deck = "benches/gm_code.sp"

[[bench]]
name    = "model"
command = "python3 -m wgmeas.model"
cell    = ["wg_bias", "wg_input"]

[[spec]]
name    = "gm_flat_stretch"
figure  = "gm_cm.var_pct"
max     = 8
unit    = "%"
at      = {rng = [0, 1]}
corners = ["tt"]
stretch = true
reason  = "stated at typical"
about   = "stretch: gm variation over input CM at typical"

[[spec]]
name   = "trim_step"
figure = "gm_code.step_pct"
max    = 2
unit   = "%"
at     = {rng = [0, 1]}
about  = "largest gm step at the picked code"

[[spec]]
name   = "later_row"
figure = "later.value_pct"
max    = 1
unit   = "%"
at     = {rng = [0, 1]}
about  = "a row whose bench is not built"
