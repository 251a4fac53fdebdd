# deck written for the rule-table tests
  m1_b_l.output('M1.b', "5.16. M1.b: Min. Metal1 space or notch: #{m1_b_value}μm.")
  cnt_a_l.output('Cnt.a', "5.14. Cnt.a : Min. and max. Cont width: #{cnt_a_value} µm")
  lu_a_l.output('LU.a', "Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie = 20.00")
  odd_l.output('Odd.a', "Odd.a spacing of something")
  quoted_l.output('Quo.a', "Min. quoted space = 0.25")
  layer_polys.ongrid(grid).output("#{base_name}_Offgrid", "offgrid")
  mets_lay = [metal2_drw, metal3_drw]
  metal_start_index = 2
  mets_lay.each_with_index do |met_lay, index|
    met_no = index + metal_start_index
    mn_a_l.output("M#{met_no}.a", "5.17. M#{met_no}.a: Min. Metal#{met_no} width: #{mn_a_value} um.")
  end
