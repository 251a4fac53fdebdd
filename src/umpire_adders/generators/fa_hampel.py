from ..layout import BREAK, D, G
from .fa_mirror import join, place, wire


# The columns and tracks of the mirror adder. Each gate's pull-up is the dual of its pull-down, so the
# carry gate's PMOS row starts on PC2 and the sum gate's ends on PS3, and a break parts each of them
# from its inverter.
SLOTS = [
    D("CO", "CO", name="co_out", full=True), G("MNCO", "MPCO", name="co"), D("VSS", "VDD"),
    BREAK,
    D("VSS", "PC2", name="c2l"), G("MNCA1", "MPCA1", name="a1"), D("NC1", "PC1", name="c1", bare=("n", "p")),
    G("MNCB1", "MPCB1", name="b1"), D("CN", "CN", name="cn"), G("MNCCI", "MPCCI", name="ci"),
    D("NC2", "PC2", name="c2a"), G("MNCA2", "MPCA2", name="a2"), D("VSS", "VDD"), G("MNCB2", "MPCB2", name="b2"),
    D("NC2", "PC2", name="c2b"),
    BREAK,
    D("VSS", "VDD"), G("MNSB2", "MPSB2", name="sb2"), D("NS3", "PS3", name="s3a"), G("MNSA2", "MPSA2", name="sa2"),
    D("VSS", "VDD"), G("MNSCI2", "MPSCI2", name="sci2"), D("NS3", "PS3", name="s3b"), G("MNSCN", "MPSCN", name="scn"),
    D("SN", "SN", name="sn"), G("MNSCI1", "MPSCI1", name="sci1"), D("NS1", "PS1", name="s1", bare=("n", "p"), tight=True),
    G("MNSB1", "MPSB1", name="sb1"), D("NS2", "PS2", name="s2", bare=("n", "p")),
    G("MNSA1", "MPSA1", name="sa1"), D("VSS", "PS3", name="s3c"),
    BREAK,
    D("VSS", "VDD"), G("MNS", "MPS", name="s"), D("S", "S", name="s_out", full=True),
]

JOINS = {"n": (("c2a", "c2b"), ("s3a", "s3b")), "p": (("c2l", "c2a", "c2b"), ("s3a", "s3b", "s3c"))}


def draw(schematic, table=None, template=None):
    canvas, stack, level = place(schematic, SLOTS, table, template)
    r = canvas.r

    # the parallel branches' shared nodes, joined above the NMOS and below the PMOS contacts
    for row, groups in JOINS.items():
        for columns in groups:
            join(stack, level, columns, (row,))

    # CN and SN rise on Metal2 over the input tracks to a landing on their PMOS contact, because the
    # PMOS join level passes their column; CN also lands on its own track, the top one
    flat = (r("via1_size") + 2 * r("via1_metal1_enclosure")) // 2
    for column, heights in (("cn", (level.cn,)), ("sn", ())):
        xc = stack.x[stack[column]]
        n, p = stack.strip(stack[column], "n"), stack.strip(stack[column], "p")
        canvas.m1(n.x0, n.y1, n.x1, level.landing_n)
        canvas.riser(xc, (level.landing_n, *heights, p.y0 + flat))

        # the landing and the lone contact under it are too small for M1.d, so the landing grows
        # up to the highest signal Metal1 and as wide as the area asks
        top = canvas.t.height - canvas.t.rail_half - r("metal1_space")
        width = canvas.pad_width_for_area(top - p.y0)
        canvas.m1(xc - width // 2, p.y0, xc - width // 2 + width, top)

    wire(canvas, stack, level)
    return canvas
