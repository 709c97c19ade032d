# ==============================================================================
# inactive_garbled.toml            an inactive level that is no logic level
# ==============================================================================

[th22s_x1]
inputs   = "A B SET"
output   = "Y"
set      = "SET | A & B"
reset    = "!SET & !A & !B"
override = "SET"
inactive = "low"
