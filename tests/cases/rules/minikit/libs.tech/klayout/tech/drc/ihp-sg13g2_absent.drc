# ==============================================================================
# ihp-sg13g2_absent.drc           main deck including an absent file
# ==============================================================================

# %include rule_decks/feol/absent.drc
