# ---------------------------------------------------------------------------
# zero_vdd.toml
# Corner set whose typ corner has no supply
# ---------------------------------------------------------------------------

[[corner]]
name    = "typ"
process = "tt"
vdd     = 0.0
temp    = 25
params  = {vccd = 1.8}

[[corner]]
name    = "min"
process = "ss"
vdd     = 3.0
temp    = 125
params  = {vccd = 1.62}

[[corner]]
name    = "max"
process = "ff"
vdd     = 3.6
temp    = -40
params  = {vccd = 1.98}
