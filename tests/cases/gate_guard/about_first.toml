# ---------------------------------------------------------------------------
# about_first.toml
# Accuracy gate whose about comes before its name
# ---------------------------------------------------------------------------
kind = "models"
kit  = "sky130"

[[spec]]
name   = "iv_rows"
figure = "model.iv_rows_max"
max    = 100
about  = "rows of the largest I-V table"

[[spec]]
about  = "accuracy gate: worst DC level of the played-back tables over its bound"
name   = "dc_level"
figure = "model.dc_level_error_ratio"
max    = 1
