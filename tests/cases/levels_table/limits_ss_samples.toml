kind = "cells"
kit = "ihp-sg13g2"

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
name = "gla_margin_mismatch"
figure = "gla_levels.margin_min_mv"
min = 0
samples = 30
corners = ["ss"]
cell = "um_fa_gla_1"

[[spec]]
name = "gla_output_errors_mismatch"
figure = "gla_levels.output_errors"
max = 0
samples = 30
cell = "um_fa_gla_1"

[[spec]]
name = "gla_margin_supply"
figure = "gla_levels.margin_min_mv"
min = 25
cell = "um_fa_gla_1"
at = {vdd = [1.14, 1.26]}
corners = ["tt"]

[[spec]]
name = "gla2_margin"
figure = "gla2_levels.margin_min_mv"
min = 25
cell = "um_fa_gla_1"

[[spec]]
name = "maj3_gla_margin"
figure = "maj3_levels.margin_min_mv"
min = 25
cell = "um_maj3_gla_1"
