# ------------------------------------------------------------------
#  limits.toml   locked rows of the yield summary tests
# ------------------------------------------------------------------
[[spec]]
name    = "gm_flat_mismatch"
figure  = "gm_cm.var_pct"
max     = 15
unit    = "%"
samples = 20

[[spec]]
name   = "dc_gain"
figure = "gain.a0_db"
min    = 50
unit   = "dB"
