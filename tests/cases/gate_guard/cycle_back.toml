# ---------------------------------------------------------------------------
# cycle_back.toml
# Included file that includes cycle.toml
# ---------------------------------------------------------------------------
include = "tests/cases/gate_guard/cycle.toml"
