# ==============================================================================
# override_not_input.toml          an override pin that is not an input
# ==============================================================================

[th22s_x1]
inputs   = "A B"
output   = "Y"
set      = "A & B"
reset    = "!A & !B"
override = "SET"
inactive = 0
