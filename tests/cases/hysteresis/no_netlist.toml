# ==============================================================================
# no_netlist.toml                  threshold gate with no cell netlist
# ==============================================================================

[nocell_x1]
inputs = "A B"
output = "Y"
set    = "A & B"
reset  = "!A & !B"
