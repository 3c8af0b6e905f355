# ---------------------------------------------------------------------------
# gates.toml
# Accuracy gate of the included files
# ---------------------------------------------------------------------------
[[spec]]
name   = "dc_level"
figure = "model.dc_level_error_ratio"
max    = 1
about  = "accuracy gate: worst DC level of the played-back tables over its bound"
