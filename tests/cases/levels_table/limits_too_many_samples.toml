[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "gla_margin_mismatch"
figure = "gla_levels.margin_min_mv"
min = 0
samples = 31
cell = "um_fa_gla_1"
