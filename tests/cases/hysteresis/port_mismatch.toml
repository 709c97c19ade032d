# ==============================================================================
# port_mismatch.toml               th22_x1 with an input its netlist lacks
# ==============================================================================

[th22_x1]
inputs = "A C"
output = "Y"
set    = "A & C"
reset  = "!A & !C"
