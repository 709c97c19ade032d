# ==============================================================================
# ihp-sg13g2_garbled.drc          main deck with a garbled rule file
# ==============================================================================

# %include rule_decks/feol/garbled_cont.drc
