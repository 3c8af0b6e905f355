# ---------------------------------------------------------------------------
# nameless.toml
# Configuration with a [[spec]] row that has no name
# ---------------------------------------------------------------------------
kind = "models"
kit  = "sky130"

[[spec]]
name   = "dc_level"
figure = "model.dc_level_error_ratio"
max    = 1
about  = "accuracy gate: worst DC level of the played-back tables over its bound"

[[spec]]
figure = "model.vt_load_line_error_share"
max    = 0.01
about  = "accuracy gate: worst last row of the V-t tables against the load line"
