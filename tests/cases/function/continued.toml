# ==============================================================================
# continued.toml                   th22r_x1 as in the library table
# ==============================================================================

[th22r_x1]
inputs   = "A B RST"
output   = "Y"
set      = "A & B & !RST"
reset    = "RST | !A & !B"
override = "RST"
inactive = 0
