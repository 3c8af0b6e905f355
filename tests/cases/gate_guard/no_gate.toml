# ---------------------------------------------------------------------------
# no_gate.toml
# Configuration whose rows hold no accuracy gate
# ---------------------------------------------------------------------------
include = "tests/cases/gate_guard/rows.toml"
kind    = "models"
kit     = "sky130"

[[spec]]
name   = "dc_level"
figure = "model.dc_level_error_ratio"
max    = 1
about  = "worst DC level of the played-back tables over its bound"
