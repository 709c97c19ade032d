# ==============================================================================
# stage-empty.toml                 stage list that names no cell
# ==============================================================================

[library]
cells = []
