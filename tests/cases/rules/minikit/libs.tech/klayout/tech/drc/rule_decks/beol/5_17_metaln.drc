# ==============================================================================
# 5_17_metaln.drc                 numbered Metaln loop of the test kit
# ==============================================================================

mets_lay = [metal2_drw, metal3_drw]
metal_start_index = 2

mets_lay.each_with_index do |met_lay, index|
  met_no = index + metal_start_index

  # Rule Mn.a: Min. Metaln width is 0.20µm
  logger.info("Executing rule M#{met_no}.a")
  mn_a_value = drc_rules['Mn_a'].to_f
  mn_a_l = met_lay.width(mn_a_value.um, euclidian)
  mn_a_l.output("M#{met_no}.a", "5.17. M#{met_no}.a: Min. Metal#{met_no} width: #{mn_a_value} μm.")
end
