# ---------------------------------------------------------------------------
# signoff.toml
# Configuration that signoff names main
# ---------------------------------------------------------------------------
include = "tests/cases/gate_guard/gates.toml"
kind    = "models"
kit     = "sky130"
