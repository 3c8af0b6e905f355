# ---------------------------------------------------------------------------
# include_twice.toml
# Configuration whose accuracy gate is two includes down
# ---------------------------------------------------------------------------
include = ["tests/cases/gate_guard/rows.toml", "tests/cases/gate_guard/middle.toml"]
kind    = "models"
kit     = "sky130"
