# ==============================================================================
# maximal_message_edited.drc      maximal deck, message and check differ
# ==============================================================================

-> do
    Cont_Act.ext_not(SVaricap).ext_separation(GP_Nsram, 0.11.um)
end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.12")
