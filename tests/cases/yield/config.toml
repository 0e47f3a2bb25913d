# ------------------------------------------------------------------
#  config.toml   configuration stand-in for the yield summary tests
# ------------------------------------------------------------------
include = "tests/cases/yield/limits.toml"

[[spec]]
name   = "gm_flat_tt"
figure = "gm_cm.var_pct"
max    = 15
unit   = "%"
