# ---------------------------------------------------------------------------
# garbled.toml
# Included file that is not TOML
# ---------------------------------------------------------------------------
[[spec]
name   = "vt_load_line"
about  = "accuracy gate: worst last row of the V-t tables against the load line
