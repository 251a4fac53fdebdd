# deck written for the rule-table tests
  m1_b_l.output('M1.b', "5.16. M1.b: Min. Metal1 space or notch: #{m1_b_value}μm.")
  cnt_a_l.output('Cnt.a', "5.14. Cnt.a : Min. and max. Cont width: #{cnt_a_value} µm")
  lu_a_l.output('LU.a', "Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie = 20.00")
  odd_l.output('Odd.a', "Odd.a spacing of something")
  quoted_l.output('Quo.a', "Min. quoted space = 0.25")
  layer_polys.ongrid(grid).output("#{base_name}_Offgrid", "offgrid")
