# ---------------------------------------------------------------------------
# no_corners.toml
# Corner file with an empty corner list
# ---------------------------------------------------------------------------

corner = []
