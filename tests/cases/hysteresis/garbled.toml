# ==============================================================================
# garbled.toml                     function table with an unclosed table header
# ==============================================================================

[th22_x1
inputs = "A B"
output = "Y"
set    = "A & B"
reset  = "!A & !B"
