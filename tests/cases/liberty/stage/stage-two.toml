# ==============================================================================
# stage-two.toml                   stage list of the stage-library tests
# ==============================================================================

[library]
cells = ["th22s_x1", "th22_x1"]
