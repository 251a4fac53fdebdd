kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "gla_margin"
figure = "gla_levels.margin_min_mv"
min = 25
cell = "um_fa_gla_1"
