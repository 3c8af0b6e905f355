# ---------------------------------------------------------------------------
# three_forms.toml
# Three accuracy gates in three forms of TOML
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
about  = 'accuracy gate: worst DC level of the played-back tables over its bound'

[[spec]]
about  = "accuracy gate: worst last row of the V-t tables against the load line"
name   = "vt_load_line"
figure = "model.vt_load_line_error_share"
max    = 0.01

[[spec]]
  name   = "dc_solver"
  figure = "model.dc_solver_error_mv"
  max    = 0.001
  about  = "accuracy gate: worst DC level of the playback circuit against the load-line solve"
