# ==============================================================================
# ihp-sg13g2.drc                  main deck of the small test kit
# ==============================================================================

# %include rule_decks/feol/5_14_cont.drc
# %include rule_decks/beol/5_17_metaln.drc
