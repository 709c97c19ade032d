# ==============================================================================
# maximal_cnt_a_disagree.drc      maximal deck disagreeing on Cnt.a
# ==============================================================================

-> do
    Cont_Act.ext_not(SVaricap).ext_separation(GP_Nsram, 0.11.um)
end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.11")
-> do
    Cont_SQ.ext_rectangles(false, false, [["==", 0.17.um]], [["==", 0.17.um]], nil, inverted: true)
end.().output("Cnt.a", "Min. and max. Cont width = 0.17")
