# Sizes at which the generators must draw a cell clean in the kit's DRC. A case sets the widths, the
# lengths or both, in um, of some devices of the cell's committed schematic, and every other device
# keeps its committed size. `umpire-adders draw-cases` draws each case under its own name, and
# `signoff run signoff/cases.toml --only drc` checks them.

[[case]]
name = "um_fa_mirror_1_next1"
cell = "um_fa_mirror_1"
reason = "second shortest carry of the width search (point 169)"
[case.widths]
MNCCI = 0.60
MPCCI = 1.20
MNCA2 = 0.60
MNCB2 = 0.60
MPCA2 = 1.02
MPCB2 = 1.02
MNCA1 = 0.15
MNCB1 = 0.15
MPCA1 = 0.15
MPCB1 = 0.15
MNSA1 = 0.30
MNSB1 = 0.30
MNSCI1 = 0.30
MNSCN = 0.30
MNSA2 = 0.30
MNSB2 = 0.30
MNSCI2 = 0.30
MPSA1 = 0.31
MPSB1 = 0.31
MPSCI1 = 0.31
MPSCN = 0.31
MPSA2 = 0.31
MPSB2 = 0.31
MPSCI2 = 0.31

[[case]]
name = "um_fa_mirror_1_next2"
cell = "um_fa_mirror_1"
reason = "third shortest carry of the width search (point 158)"
[case.widths]
MNCCI = 0.60
MPCCI = 1.24
MNCA2 = 0.60
MNCB2 = 0.60
MPCA2 = 1.02
MPCB2 = 1.02
MNCA1 = 0.15
MNCB1 = 0.15
MPCA1 = 0.15
MPCB1 = 0.15
MNSA1 = 0.30
MNSB1 = 0.30
MNSCI1 = 0.30
MNSCN = 0.30
MNSA2 = 0.30
MNSB2 = 0.30
MNSCI2 = 0.30
MPSA1 = 0.31
MPSB1 = 0.31
MPSCI1 = 0.31
MPSCN = 0.31
MPSA2 = 0.31
MPSB2 = 0.31
MPSCI2 = 0.31

[[case]]
name = "um_fa_mirror_1_next3"
cell = "um_fa_mirror_1"
reason = "fourth shortest carry of the width search (point 184)"
[case.widths]
MNCCI = 0.60
MPCCI = 1.20
MNCA2 = 0.58
MNCB2 = 0.58
MPCA2 = 1.02
MPCB2 = 1.02
MNCA1 = 0.15
MNCB1 = 0.15
MPCA1 = 0.15
MPCB1 = 0.15
MNSA1 = 0.30
MNSB1 = 0.30
MNSCI1 = 0.30
MNSCN = 0.30
MNSA2 = 0.30
MNSB2 = 0.30
MNSCI2 = 0.30
MPSA1 = 0.31
MPSB1 = 0.31
MPSCI1 = 0.31
MPSCN = 0.31
MPSA2 = 0.31
MPSB2 = 0.31
MPSCI2 = 0.31

[[case]]
name = "um_fa_mirror_1_widest"
cell = "um_fa_mirror_1"
reason = "every group at the widest that the generator draws"
[case.widths]
MNCCI = 0.96
MPCCI = 1.24
MNCA2 = 0.61
MNCB2 = 0.61
MPCA2 = 1.03
MPCB2 = 1.03
MNCA1 = 0.61
MNCB1 = 0.61
MPCA1 = 1.03
MPCB1 = 1.03
MNSA1 = 0.61
MNSB1 = 0.61
MNSCI1 = 0.61
MNSCN = 0.61
MNSA2 = 0.61
MNSB2 = 0.61
MNSCI2 = 0.61
MPSA1 = 0.67
MPSB1 = 0.67
MPSCI1 = 0.67
MPSCN = 0.67
MPSA2 = 0.67
MPSB2 = 0.67
MPSCI2 = 0.67

[[case]]
name = "um_fa_mirror_1_narrow"
cell = "um_fa_mirror_1"
reason = "every group at 0.30 um, the narrowest that fits 17 sites"
[case.widths]
MNCCI = 0.30
MPCCI = 0.30
MNCA2 = 0.30
MNCB2 = 0.30
MPCA2 = 0.30
MPCB2 = 0.30
MNCA1 = 0.30
MNCB1 = 0.30
MPCA1 = 0.30
MPCB1 = 0.30
MNSA1 = 0.30
MNSB1 = 0.30
MNSCI1 = 0.30
MNSCN = 0.30
MNSA2 = 0.30
MNSB2 = 0.30
MNSCI2 = 0.30
MPSA1 = 0.30
MPSB1 = 0.30
MPSCI1 = 0.30
MPSCN = 0.30
MPSA2 = 0.30
MPSB2 = 0.30
MPSCI2 = 0.30

[[case]]
name = "um_fa_hampel_1_next1"
cell = "um_fa_hampel_1"
reason = "second shortest carry of the width search (point 177)"
[case.widths]
MNCCI = 0.60
MPCCI = 1.24
MNCA2 = 0.60
MNCB2 = 0.60
MPCA2 = 1.02
MPCB2 = 1.02
MNCA1 = 0.30
MNCB1 = 0.30
MPCA1 = 0.31
MPCB1 = 0.31
MNSCI1 = 0.30
MNSB1 = 0.30
MNSA1 = 0.30
MNSCN = 0.30
MNSA2 = 0.30
MNSB2 = 0.30
MNSCI2 = 0.30
MPSA2 = 0.31
MPSB2 = 0.31
MPSCI2 = 0.31
MPSCN = 0.31
MPSCI1 = 0.31
MPSB1 = 0.31
MPSA1 = 0.31

[[case]]
name = "um_fa_hampel_1_next2"
cell = "um_fa_hampel_1"
reason = "third shortest carry of the width search (point 171)"
[case.widths]
MNCCI = 0.64
MPCCI = 1.24
MNCA2 = 0.60
MNCB2 = 0.60
MPCA2 = 1.02
MPCB2 = 1.02
MNCA1 = 0.30
MNCB1 = 0.30
MPCA1 = 0.31
MPCB1 = 0.31
MNSCI1 = 0.30
MNSB1 = 0.30
MNSA1 = 0.30
MNSCN = 0.30
MNSA2 = 0.30
MNSB2 = 0.30
MNSCI2 = 0.30
MPSA2 = 0.31
MPSB2 = 0.31
MPSCI2 = 0.31
MPSCN = 0.31
MPSCI1 = 0.31
MPSB1 = 0.31
MPSA1 = 0.31

[[case]]
name = "um_fa_hampel_1_next3"
cell = "um_fa_hampel_1"
reason = "fourth shortest carry of the width search (point 164)"
[case.widths]
MNCCI = 0.60
MPCCI = 1.24
MNCA2 = 0.60
MNCB2 = 0.60
MPCA2 = 1.02
MPCB2 = 1.02
MNCA1 = 0.34
MNCB1 = 0.34
MPCA1 = 0.31
MPCB1 = 0.31
MNSCI1 = 0.30
MNSB1 = 0.30
MNSA1 = 0.30
MNSCN = 0.30
MNSA2 = 0.30
MNSB2 = 0.30
MNSCI2 = 0.30
MPSA2 = 0.31
MPSB2 = 0.31
MPSCI2 = 0.31
MPSCN = 0.31
MPSCI1 = 0.31
MPSB1 = 0.31
MPSA1 = 0.31

[[case]]
name = "um_fa_hampel_1_widest"
cell = "um_fa_hampel_1"
reason = "every group at the widest that the generator draws"
[case.widths]
MNCCI = 0.96
MPCCI = 1.24
MNCA2 = 0.61
MNCB2 = 0.61
MPCA2 = 1.03
MPCB2 = 1.03
MNCA1 = 0.61
MNCB1 = 0.61
MPCA1 = 1.03
MPCB1 = 1.03
MNSCI1 = 0.61
MNSB1 = 0.61
MNSA1 = 0.61
MNSCN = 0.61
MNSA2 = 0.61
MNSB2 = 0.61
MNSCI2 = 0.61
MPSA2 = 0.67
MPSB2 = 0.67
MPSCI2 = 0.67
MPSCN = 0.67
MPSCI1 = 0.67
MPSB1 = 0.67
MPSA1 = 0.67

[[case]]
name = "um_fa_hampel_1_narrow"
cell = "um_fa_hampel_1"
reason = "every group at 0.30 um, the narrowest at which the B pin finds its track"
[case.widths]
MNCCI = 0.30
MPCCI = 0.30
MNCA2 = 0.30
MNCB2 = 0.30
MPCA2 = 0.30
MPCB2 = 0.30
MNCA1 = 0.30
MNCB1 = 0.30
MPCA1 = 0.30
MPCB1 = 0.30
MNSCI1 = 0.30
MNSB1 = 0.30
MNSA1 = 0.30
MNSCN = 0.30
MNSA2 = 0.30
MNSB2 = 0.30
MNSCI2 = 0.30
MPSA2 = 0.30
MPSB2 = 0.30
MPSCI2 = 0.30
MPSCN = 0.30
MPSCI1 = 0.30
MPSB1 = 0.30
MPSA1 = 0.30

[[case]]
name = "um_fa_hampel_1_mpca2_l0p31"
cell = "um_fa_hampel_1"
reason = "mutant of the committed schematic (seed 1225), MPCA2 alone 0.31 um long, which widens the cell to 20 sites and drew an M1.b notch between the S pin and its column before the gap was filled"
[case.lengths]
MPCA2 = 0.31

[[case]]
name = "um_fa_hampel_1_mnsb1_w0p16"
cell = "um_fa_hampel_1"
reason = "mutant of the committed schematic (seed 1225), MNSB1 alone 0.16 um wide beside the tight column, which drew an Act.c error before the tight column kept the wider device's diffusion extension"
[case.widths]
MNSB1 = 0.16

[[case]]
name = "um_fa_mirror_1_mpscn_w0p62"
cell = "um_fa_mirror_1"
reason = "mutant of the committed schematic (seed 1224), MPSCN alone 0.62 um wide, which drew an M1.b notch between the S pin and its column before the gap was filled"
[case.widths]
MPSCN = 0.62

[[case]]
name = "um_fa_mirror_1_mpsci1_w0p62"
cell = "um_fa_mirror_1"
reason = "mutant of the committed schematic (seed 1224), MPSCI1 alone 0.62 um wide, which drew the same M1.b notch and an Act.c error beside the tight column"
[case.widths]
MPSCI1 = 0.62

[[case]]
name = "um_fa_mirror_1_mnca1_l0p26"
cell = "um_fa_mirror_1"
reason = "mutant of the committed schematic (seed 1224), MNCA1 alone 0.26 um long, which drew the same M1.b notch"
[case.lengths]
MNCA1 = 0.26

[[case]]
name = "um_fa_gla_1_mpsd_w0p28"
cell = "um_fa_gla_1"
reason = "mutant of the committed schematic, MPSD alone at 0.28 um wide, which drew M1.b errors before the notch at the D jumper's landing was filled"
[case.widths]
MPSD = 0.28

[[case]]
name = "um_fa_gla_1_mnsf_l0p26"
cell = "um_fa_gla_1"
reason = "mutant of the committed schematic, MNSF alone at 0.26 um long, which drew M1.b errors before the notch at the F jumper's landing was filled"
[case.lengths]
MNSF = 0.26

[[case]]
name = "um_fa_gla_1_mnsd_w0p18"
cell = "um_fa_gla_1"
reason = "mutant of the committed schematic, MNSD alone at 0.18 um wide, which drew Act.c and M1.b errors before the wider device beside SN1 was given its drain extension"
[case.widths]
MNSD = 0.18

[[case]]
name = "um_fa_gla_1_mnse_w0p18"
cell = "um_fa_gla_1"
reason = "mutant of the committed schematic, MNSE alone at 0.18 um wide, which drew Act.c errors before the wider device beside SN1 was given its drain extension"
[case.widths]
MNSE = 0.18

[[case]]
name = "um_fa_gla_1_least"
cell = "um_fa_gla_1"
reason = "every device at 0.15 by 0.13 um, the least of the sizing loop's range"
[case.widths]
MNA = 0.15
MPA = 0.15
MNB = 0.15
MPB = 0.15
MNC = 0.15
MPC = 0.15
MNX = 0.15
MPX = 0.15
MND1 = 0.15
MND2 = 0.15
MPD = 0.15
MNE = 0.15
MPE = 0.15
MNF = 0.15
MPF = 0.15
MNEN = 0.15
MPEN = 0.15
MNCO = 0.15
MPCO = 0.15
MNSD = 0.15
MNSE = 0.15
MNSF = 0.15
MPSD = 0.15
MPSE = 0.15
MPSF = 0.15
MNS = 0.15
MPS = 0.15
[case.lengths]
MNA = 0.13
MPA = 0.13
MNB = 0.13
MPB = 0.13
MNC = 0.13
MPC = 0.13
MNX = 0.13
MPX = 0.13
MND1 = 0.13
MND2 = 0.13
MPD = 0.13
MNE = 0.13
MPE = 0.13
MNF = 0.13
MPF = 0.13
MNEN = 0.13
MPEN = 0.13
MNCO = 0.13
MPCO = 0.13
MNSD = 0.13
MNSE = 0.13
MNSF = 0.13
MPSD = 0.13
MPSE = 0.13
MPSF = 0.13
MNS = 0.13
MPS = 0.13

[[case]]
name = "um_fa_gla_1_greatest"
cell = "um_fa_gla_1"
reason = "the ganged stage and the decoders at 2.4 by 2.5 um with the series NMOS of INV_d as wide as its row, the output stage as wide as its rows and 0.5 um long"
[case.widths]
MNA = 2.40
MPA = 2.40
MNB = 2.40
MPB = 2.40
MNC = 2.40
MPC = 2.40
MNX = 2.40
MPX = 2.40
MND1 = 0.96
MND2 = 0.96
MPD = 2.40
MNE = 2.40
MPE = 2.40
MNF = 2.40
MPF = 2.40
MNEN = 0.96
MPEN = 1.24
MNCO = 0.96
MPCO = 1.24
MNSD = 0.96
MNSE = 0.96
MNSF = 0.96
MPSD = 1.24
MPSE = 1.24
MPSF = 1.24
MNS = 0.96
MPS = 1.24
[case.lengths]
MNA = 2.50
MPA = 2.50
MNB = 2.50
MPB = 2.50
MNC = 2.50
MPC = 2.50
MNX = 2.50
MPX = 2.50
MND1 = 2.50
MND2 = 2.50
MPD = 2.50
MNE = 2.50
MPE = 2.50
MNF = 2.50
MPF = 2.50
MNEN = 0.50
MPEN = 0.50
MNCO = 0.50
MPCO = 0.50
MNSD = 0.50
MNSE = 0.50
MNSF = 0.50
MPSD = 0.50
MPSE = 0.50
MPSF = 0.50
MNS = 0.50
MPS = 0.50

[[case]]
name = "um_fa_gla_1_wide_short"
cell = "um_fa_gla_1"
reason = "the ganged stage and the decoders at 2.4 by 0.13 um, with the series NMOS of INV_d as wide as its row"
[case.widths]
MNA = 2.40
MPA = 2.40
MNB = 2.40
MPB = 2.40
MNC = 2.40
MPC = 2.40
MNX = 2.40
MPX = 2.40
MND1 = 0.96
MND2 = 0.96
MPD = 2.40
MNE = 2.40
MPE = 2.40
MNF = 2.40
MPF = 2.40
[case.lengths]
MNA = 0.13
MPA = 0.13
MNB = 0.13
MPB = 0.13
MNC = 0.13
MPC = 0.13
MNX = 0.13
MPX = 0.13
MND1 = 0.13
MND2 = 0.13
MPD = 0.13
MNE = 0.13
MPE = 0.13
MNF = 0.13
MPF = 0.13

[[case]]
name = "um_fa_gla_1_narrow_long"
cell = "um_fa_gla_1"
reason = "the ganged stage and the decoders at 0.15 by 2.5 um"
[case.widths]
MNA = 0.15
MPA = 0.15
MNB = 0.15
MPB = 0.15
MNC = 0.15
MPC = 0.15
MNX = 0.15
MPX = 0.15
MND1 = 0.15
MND2 = 0.15
MPD = 0.15
MNE = 0.15
MPE = 0.15
MNF = 0.15
MPF = 0.15
[case.lengths]
MNA = 2.50
MPA = 2.50
MNB = 2.50
MPB = 2.50
MNC = 2.50
MPC = 2.50
MNX = 2.50
MPX = 2.50
MND1 = 2.50
MND2 = 2.50
MPD = 2.50
MNE = 2.50
MPE = 2.50
MNF = 2.50
MPF = 2.50

[[case]]
name = "um_fa_gla_1_two_fingers"
cell = "um_fa_gla_1"
reason = "the ganged stage and the decoders 10 nm wider than their rows, in two fingers each, beside the series NMOS of INV_d as wide as its row"
[case.widths]
MNA = 0.97
MPA = 1.25
MNB = 0.97
MPB = 1.25
MNC = 0.97
MPC = 1.25
MNX = 0.97
MPX = 1.25
MND1 = 0.96
MND2 = 0.96
MPD = 1.25
MNE = 0.97
MPE = 1.25
MNF = 0.97
MPF = 1.25
[case.lengths]
MNA = 0.13
MPA = 0.13
MNB = 0.13
MPB = 0.13
MNC = 0.13
MPC = 0.13
MNX = 0.13
MPX = 0.13
MND1 = 0.13
MND2 = 0.13
MPD = 0.13
MNE = 0.13
MPE = 0.13
MNF = 0.13
MPF = 0.13

[[case]]
name = "um_fa_gla_1_mixed_fingers"
cell = "um_fa_gla_1"
reason = "one, two and three fingers beside one another, at mixed lengths"
[case.widths]
MNA = 0.97
MPA = 1.25
MNB = 1.92
MPB = 2.40
MNC = 1.93
MPC = 0.50
MNX = 2.40
MPX = 1.24
MND1 = 0.96
MND2 = 0.96
MPD = 2.00
MNE = 1.20
MPE = 0.15
MNF = 2.20
MPF = 1.30
[case.lengths]
MNA = 0.13
MPA = 0.30
MNB = 0.50
MPB = 0.13
MNC = 1.00
MPC = 0.14
MNX = 0.20
MPX = 2.50
MND1 = 0.13
MND2 = 0.13
MPD = 0.60
MNE = 0.13
MPE = 0.13
MNF = 0.25
MPF = 1.50

[[case]]
name = "um_fa_gla_1_search"
cell = "um_fa_gla_1"
reason = "a point of the schematic search, far from the committed sizes in INV_x and the decoders"
[case.widths]
MNA = 0.15
MPA = 0.17
MNB = 0.15
MPB = 0.17
MNC = 0.15
MPC = 0.17
MNX = 1.20
MPX = 1.20
MND1 = 0.20
MND2 = 0.20
MPD = 2.00
MNE = 0.60
MPE = 0.60
MNF = 2.40
MPF = 0.20
[case.lengths]
MNA = 2.00
MPA = 0.42
MNB = 2.00
MPB = 0.42
MNC = 2.00
MPC = 0.42
MNX = 1.40
MPX = 0.70
MND1 = 0.13
MND2 = 0.13
MPD = 0.30
MNE = 0.18
MPE = 0.13
MNF = 1.00
MPF = 0.13

[[case]]
name = "um_fa_gla_1_long_gates"
cell = "um_fa_gla_1"
reason = "the ganged stage and the decoders at 0.15 by 20 um, the longest that the generator draws, which holds MPF lengthened 24 times by the inv_f_oversized_logic fault"
[case.widths]
MNA = 0.15
MPA = 0.15
MNB = 0.15
MPB = 0.15
MNC = 0.15
MPC = 0.15
MNX = 0.15
MPX = 0.15
MND1 = 0.15
MND2 = 0.15
MPD = 0.15
MNE = 0.15
MPE = 0.15
MNF = 0.15
MPF = 0.15
[case.lengths]
MNA = 20.00
MPA = 20.00
MNB = 20.00
MPB = 20.00
MNC = 20.00
MPC = 20.00
MNX = 20.00
MPX = 20.00
MND1 = 20.00
MND2 = 20.00
MPD = 20.00
MNE = 20.00
MPE = 20.00
MNF = 20.00
MPF = 20.00

[[case]]
name = "um_fa_gla_1_stack_least"
cell = "um_fa_gla_1"
reason = "the series NMOS of INV_d at 0.15 by 0.13 um, the least of the sizing loop's range, beside MPD at 1.50 by 0.32 um in two fingers"
[case.widths]
MPD = 1.50
MND1 = 0.15
MND2 = 0.15
[case.lengths]
MPD = 0.32
MND1 = 0.13
MND2 = 0.13

[[case]]
name = "um_fa_gla_1_stack_widest"
cell = "um_fa_gla_1"
reason = "the series NMOS of INV_d at 0.96 um, as wide as its row and the widest that the generator draws, beside MPD at 1.50 by 0.32 um in two fingers"
[case.widths]
MPD = 1.50
MND1 = 0.96
MND2 = 0.96
[case.lengths]
MPD = 0.32
MND1 = 0.13
MND2 = 0.13

[[case]]
name = "um_fa_gla_1_stack_long"
cell = "um_fa_gla_1"
reason = "the series NMOS of INV_d 2.5 um long, the longest of the sizing loop's range, beside MPD at 1.50 by 0.32 um in two fingers"
[case.widths]
MPD = 1.50
[case.lengths]
MPD = 0.32
MND1 = 2.50
MND2 = 2.50

[[case]]
name = "um_fa_gla_1_stack_mpd_unfolded"
cell = "um_fa_gla_1"
reason = "MPD as wide as its row, one device, beside the series NMOS of INV_d at 0.96 by 0.13 um"
[case.widths]
MND1 = 0.96
MND2 = 0.96
MPD = 1.24
[case.lengths]
MND1 = 0.13
MND2 = 0.13
MPD = 0.13

[[case]]
name = "um_fa_gla_1_stack_mpd_narrow"
cell = "um_fa_gla_1"
reason = "MPD at 0.15 by 0.13 um, one device narrower than the series NMOS of INV_d beside it at 0.96 by 2.5 um"
[case.widths]
MND1 = 0.96
MND2 = 0.96
MPD = 0.15
[case.lengths]
MND1 = 2.50
MND2 = 2.50
MPD = 0.13

[[case]]
name = "um_fa_gla_1_stack_mpd_split"
cell = "um_fa_gla_1"
reason = "MPD 10 nm wider than its row, in two fingers, beside the series NMOS of INV_d at 0.15 by 2.5 um"
[case.widths]
MND1 = 0.15
MND2 = 0.15
MPD = 1.25
[case.lengths]
MND1 = 2.50
MND2 = 2.50
MPD = 0.13

[[case]]
name = "um_fa_gla_1_stack_mpd_folded"
cell = "um_fa_gla_1"
reason = "MPD at 2.4 by 2.5 um in two fingers beside the series NMOS of INV_d at 0.15 by 0.13 um"
[case.widths]
MND1 = 0.15
MND2 = 0.15
MPD = 2.40
[case.lengths]
MND1 = 0.13
MND2 = 0.13
MPD = 2.50
