# ==============================================================================
# th23.toml                        function table of a 2-of-3 threshold gate
# ==============================================================================

[th23_x1]
inputs = "A B C"
output = "Y"
set    = "(A & B) | (A & C) | (B & C)"
reset  = "!A & !B & !C"
