# ==============================================================================
# 5_14_cont.drc                   two Cont rules of the test kit
# ==============================================================================

# Rule Cnt.a: Min. and max. Cont width is 0.16µm
logger.info('Executing rule Cnt.a')
cnt_a_value = drc_rules['Cnt_a'].to_f
cnt_a_l = cont_sq.without_bbox_width(cnt_a_value.um)
cnt_a_l.output('Cnt.a', "5.14. Cnt.a : Min. and max. Cont width: #{cnt_a_value} µm")

# Rule Cnt.b: Min. Cont space is 0.18µm
logger.info('Executing rule Cnt.b')
cnt_b_value = drc_rules['Cnt_b'].to_f
cnt_b_l = cont_sq.space(cnt_b_value.um, euclidian)
cnt_b_l.output('Cnt.b', "5.14. Cnt.b : Min. Cont space: #{cnt_b_value} µm")
