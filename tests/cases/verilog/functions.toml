# ==============================================================================
# functions.toml                   function table case with one complex gate
# ==============================================================================

[aoi222_x1]
inputs   = "A1 A2 B1 B2 C1 C2"
output   = "Y"
function = "!(A1 & A2 | B1 & B2 | C1 & C2)"
