# ---------------------------------------------------------------------------
# rows.toml
# Included rows that gate nothing
# ---------------------------------------------------------------------------
[[spec]]
name   = "iv_rows"
figure = "model.iv_rows_max"
max    = 100
about  = "rows of the largest I-V table"
