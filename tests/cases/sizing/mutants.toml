# Mutants of the adder's schematic from the random draw at review, which passed drc, lvs and logic. Each
# scales one size of the committed schematic by the factor that the draw applied to the sizes committed then.

[[mutant]]
name = "mnc_short"
device = "MNC"
size = "l"
factor = 0.5
reason = "MNC at l = 0.46 um of 0.92 um, least margin 5.6 mV at tt"

[[mutant]]
name = "mpd_narrow"
device = "MPD"
size = "w"
factor = 0.5
reason = "MPD at w = 0.62 um of 1.24 um, least margin 9.3 mV at ss"

[[mutant]]
name = "mpf_wide"
device = "MPF"
size = "w"
factor = 2.0
reason = "MPF at w = 0.40 um of 0.20 um, least margin 30.8 mV at tt and 35.5 mV at ss"
