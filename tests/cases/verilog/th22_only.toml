# ==============================================================================
# th22_only.toml                   function table of th22_x1 alone
# ==============================================================================
# A table that lacks aoi222_x1, for the test of a Liberty cell outside the
# function table.

[th22_x1]
inputs = "A B"
output = "Y"
set    = "A & B"
reset  = "!A & !B"
