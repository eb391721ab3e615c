# Metal1 and Metal2..3 rules in the style of the kit's modular decks

m1_b_value = drc_rules['M1_b'].to_f
m1_b_l = metal1_drw.space(m1_b_value.um, euclidian)
m1_b_l.output('M1.b', "M1.b: Min. Metal1 space or notch: #{m1_b_value} um")

m1_e_value = drc_rules['M1_e'].to_f
m1_e_width = drc_rules['M1_e_w'].to_f / 2
m1_e_l = metal1_drw.space(m1_e_value.um, euclidian)
m1_e_l.output('M1.e',
              "M1.e: Min. space of Metal1 wider than #{m1_e_width} um: #{m1_e_value} um")

mets_lay = [metal2_drw, metal3_drw]
metal_start_index = 2

mets_lay.each_with_index do |met_lay, index|
  met_no = index + metal_start_index
  mn_a_value = drc_rules['Mn_a'].to_f
  mn_a_l = met_lay.width(mn_a_value.um, euclidian)
  mn_a_l.output("M#{met_no}.a", "M#{met_no}.a: Min. Metal#{met_no} width: #{mn_a_value} um")
end
