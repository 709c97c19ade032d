# ==============================================================================
# port_missing.toml                th22r_x1 with an input its netlist lacks
# ==============================================================================

[th22r_x1]
inputs   = "A B CLR"
output   = "Y"
set      = "A & B & !CLR"
reset    = "CLR | !A & !B"
override = "CLR"
inactive = 0
