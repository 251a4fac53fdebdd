include = "tests/cases/specification/limits.toml"

[[spec]]
name = "gla_margin"
figure = "gla_levels.margin_min_mv"
min = 20
cell = "um_fa_gla_1"
