# ==============================================================================
# weak_override.toml               an override pin that forces no one level
# ==============================================================================

[th22r_x1]
inputs   = "A B RST"
output   = "Y"
set      = "A & B & !RST"
reset    = "RST & !A & !B"
override = "RST"
inactive = 0
