# ---------------------------------------------------------------------------
# no_vdd.toml
# Corner set whose min corner gives no vdd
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
temp    = 125
params  = {vccd = 1.62}

[[corner]]
name    = "max"
process = "ff"
vdd     = 3.6
temp    = -40
params  = {vccd = 1.98}
