# ==============================================================================
# garbled_operator.toml            th33_x1 with an operator the reader lacks
# ==============================================================================

[th33_x1]
inputs = "A B C"
output = "Y"
set    = "A & B ^ C"
reset  = "!A & !B & !C"
