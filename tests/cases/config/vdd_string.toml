# ---------------------------------------------------------------------------
# vdd_string.toml
# Corner set whose max corner gives vdd as text
# ---------------------------------------------------------------------------

[[corner]]
name    = "typ"
process = "tt"
vdd     = 3.3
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
vdd     = "3.6"
temp    = -40
params  = {vccd = 1.98}
