from ..cells import CellError
from . import fa_gla, fa_hampel, fa_mirror, maj3_gla

GENERATORS = {
    "um_maj3_gla_1": maj3_gla.draw,
    "um_fa_gla_1": fa_gla.draw,
    "um_fa_mirror_1": fa_mirror.draw,
    "um_fa_hampel_1": fa_hampel.draw,
}


def get(name):
    if name not in GENERATORS:
        raise CellError(f"no generator draws {name}")
    return GENERATORS[name]
