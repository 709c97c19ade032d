# ==============================================================================
# sg13g2_maximal.drc              maximal deck of the test kit
# ==============================================================================

-> do
    Cont_Act.ext_not(SVaricap).ext_separation(GP_Nsram, 0.11.um)
end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.11")
-> do
    Cont_SQ.ext_space(0.18.um)
end.().output("Cnt.b", "Min. Cont space = 0.18")
-> do
    Cont_not_Act_GP.dup
end.().output("Cnt.g", "Cont must be within Activ or GatPoly")
