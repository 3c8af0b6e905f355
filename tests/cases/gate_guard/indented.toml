# ---------------------------------------------------------------------------
# indented.toml
# Accuracy gate with indented keys
# ---------------------------------------------------------------------------
kind = "models"
kit  = "sky130"

[[spec]]
  name   = "iv_rows"
  figure = "model.iv_rows_max"
  max    = 100
  about  = "rows of the largest I-V table"

[[spec]]
  name   = "dc_level"
  figure = "model.dc_level_error_ratio"
  max    = 1
  about  = "accuracy gate: worst DC level of the played-back tables over its bound"
