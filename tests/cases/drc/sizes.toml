# Sizes at which the generators must draw a cell clean in the kit's DRC. `umpire-adders draw-cases`
# draws each case under its own name, and `signoff run signoff/cases.toml --only drc` checks them.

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
