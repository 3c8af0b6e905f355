# ---------------------------------------------------------------------------
# variant.toml
# Configuration named from its [vars]
# ---------------------------------------------------------------------------
include = "tests/cases/gate_guard/gates.toml"
name    = "pad-$variant"
kind    = "models"
kit     = "sky130"

[vars]
variant = "dense"
