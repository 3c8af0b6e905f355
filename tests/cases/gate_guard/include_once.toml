# ---------------------------------------------------------------------------
# include_once.toml
# Configuration whose accuracy gate is in an included file
# ---------------------------------------------------------------------------
include = "tests/cases/gate_guard/gates.toml"
kind    = "models"
kit     = "sky130"

[[spec]]
name   = "iv_rows"
figure = "model.iv_rows_max"
max    = 100
about  = "rows of the largest I-V table"
