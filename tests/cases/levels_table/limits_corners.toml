[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "gla_margin"
figure = "gla_levels.margin_min_mv"
min = 25
cell = "um_fa_gla_1"

[[spec]]
name = "maj3_gla_margin"
figure = "maj3_levels.margin_min_mv"
min = 25
cell = "um_maj3_gla_1"
