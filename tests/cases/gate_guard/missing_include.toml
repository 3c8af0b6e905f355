# ---------------------------------------------------------------------------
# missing_include.toml
# Configuration that includes a missing file
# ---------------------------------------------------------------------------
include = ["tests/cases/gate_guard/gates.toml", "tests/cases/gate_guard/no_such_file.toml"]
kind    = "models"
kit     = "sky130"
