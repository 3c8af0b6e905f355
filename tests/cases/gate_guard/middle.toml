# ---------------------------------------------------------------------------
# middle.toml
# Included file that includes the accuracy gate
# ---------------------------------------------------------------------------
include = "tests/cases/gate_guard/gates.toml"
