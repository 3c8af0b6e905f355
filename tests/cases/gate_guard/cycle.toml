# ---------------------------------------------------------------------------
# cycle.toml
# Configuration whose includes lead back to it
# ---------------------------------------------------------------------------
include = "tests/cases/gate_guard/cycle_back.toml"
kind    = "models"
kit     = "sky130"

[[spec]]
name   = "dc_level"
figure = "model.dc_level_error_ratio"
max    = 1
about  = "accuracy gate: worst DC level of the played-back tables over its bound"
