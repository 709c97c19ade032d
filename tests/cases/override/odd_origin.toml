# ==============================================================================
# odd_origin.toml                  override gate whose DATA origin holds
# ==============================================================================

# Y rises only on A alone, so all inputs high with RST low holds rather than sets

[odd_x1]
inputs   = "A B RST"
output   = "Y"
set      = "A & !B & !RST"
reset    = "RST | !A & !B"
override = "RST"
inactive = 0
