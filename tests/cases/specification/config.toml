include = "tests/cases/specification/limits.toml"

[[corner]]
name = "tt"
lib = ["views/lib/umpire_adders_tt_1p20V_25C.lib"]

[[spec]]
name = "gla_margin_mismatch_slow"
figure = "gla_levels.margin_min_mv"
min = 0
samples = 30
cell = "um_fa_gla_1"
