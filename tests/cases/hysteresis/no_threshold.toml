# ==============================================================================
# no_threshold.toml                function table with no threshold gate
# ==============================================================================

[nand2_x1]
inputs   = "A B"
output   = "Y"
function = "!(A & B)"
