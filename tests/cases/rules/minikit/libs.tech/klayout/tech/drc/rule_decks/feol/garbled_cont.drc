# ==============================================================================
# garbled_cont.drc                Cont rule with a garbled value line
# ==============================================================================

# Rule Cnt.a: Min. and max. Cont width is 0.16µm
logger.info('Executing rule Cnt.a')
cnt_a_value = drc_rules['Cnt_a'.to_f
cnt_a_l = cont_sq.without_bbox_width(cnt_a_value.um)
cnt_a_l.output('Cnt.a', "5.14. Cnt.a : Min. and max. Cont width: #{cnt_a_value} µm")
