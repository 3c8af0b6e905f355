# ---------------------------------------------------------------------------
# empty.toml
# Corner file with no corner at all
# ---------------------------------------------------------------------------
