# ==============================================================================
# odd_data.toml                    threshold gate that all inputs high do not set
# ==============================================================================

[th22_x1]
inputs = "A B"
output = "Y"
set    = "A & !B"
reset  = "!A & !B"
