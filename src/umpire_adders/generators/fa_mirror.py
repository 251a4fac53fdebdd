from dataclasses import dataclass

from ..layout import BREAK, D, G, Canvas, LayoutError, Stack


SLOTS = [
    D("CO", "CO", name="co_out", full=True), G("MNCO", "MPCO", name="co"), D("VSS", "VDD"),
    G("MNCA1", "MPCA1", name="a1"), D("NC1", "PC1", name="c1", bare=("n", "p")), G("MNCB1", "MPCB1", name="b1"),
    D("CN", "CN", name="cn"), G("MNCCI", "MPCCI", name="ci"), D("NC2", "PC2", name="c2a"),
    G("MNCA2", "MPCA2", name="a2"), D("VSS", "VDD"), G("MNCB2", "MPCB2", name="b2"), D("NC2", "PC2", name="c2b"),
    BREAK,
    D("VSS", "VDD"), G("MNSB2", "MPSB2", name="sb2"), D("NS3", "PS3", name="s3a"), G("MNSA2", "MPSA2", name="sa2"),
    D("VSS", "VDD"), G("MNSCI2", "MPSCI2", name="sci2"), D("NS3", "PS3", name="s3b"), G("MNSCN", "MPSCN", name="scn"),
    D("SN", "SN", name="sn"), G("MNSCI1", "MPSCI1", name="sci1"), D("NS1", "PS1", name="s1", bare=("n", "p"), tight=True),
    G("MNSB1", "MPSB1", name="sb1"), D("NS2", "PS2", name="s2", bare=("n", "p")),
    G("MNSA1", "MPSA1", name="sa1"), D("VSS", "VDD"), G("MNS", "MPS", name="s"), D("S", "S", name="s_out", full=True),
]

INPUTS = {"A": ("a1", "a2", "sa2", "sa1"), "CI": ("ci", "sci2", "sci1"), "B": ("b1", "b2", "sb2", "sb1")}
JOINS = (("c2a", "c2b"), ("s3a", "s3b"))


@dataclass(frozen=True)
class Levels:
    """Heights of the horizontal Metal1 between the rows: a join level above each row's lone
    contacts, the A, CI, B and CN tracks between them, and the Via1 landings of the two risers."""

    join_n: int
    a: int
    ci: int
    b: int
    cn: int
    join_p: int
    landing_n: int
    landing_p: int


def levels(stack):
    r = stack.c.r
    heads = [box for (index, row), box in stack.strips.items() if not stack.slots[index].full]
    n_top = max(box.y1 for box in heads if box.y1 < stack.c.t.height // 2)
    p_bottom = min(box.y0 for box in heads if box.y0 > stack.c.t.height // 2)
    wire, space = r("metal1_width"), r("metal1_space")
    pitch = wire + space
    landing = (r("via1_size") + 2 * r("via1_metal1_enclosure")) // 2
    rows = stack.c.t.pitch_y
    join_n = n_top + space + wire // 2
    a = join_n + pitch
    # CI lies on a pin row, with room for a pin's landing between the A and B tracks
    ci = -(-(a + wire // 2 + space + landing) // rows) * rows
    b = ci + landing + space + wire // 2
    cn = b + wire // 2 + space + landing
    join_p = p_bottom - space - wire // 2
    if cn + pitch > join_p:
        raise LayoutError(f"{stack.c.name}: the four tracks and two join levels do not fit between the rows")
    return Levels(join_n, a, ci, b, cn, join_p, landing_n=a - wire // 2 - space - landing,
                  landing_p=cn + 2 * landing + space)


def draw(schematic, table=None, template=None):
    canvas, stack, level = place(schematic, SLOTS, table, template)

    # the parallel branches' shared nodes, joined above the NMOS and below the PMOS contacts
    for columns in JOINS:
        join(stack, level, columns, ("n", "p"))

    # CN and SN rise on Metal2 over the input tracks; CN lands on its own track, the top one,
    # and reaches its PMOS contact in Metal1 from there
    for column, top in (("cn", level.cn), ("sn", level.landing_p)):
        n, p = stack.strip(stack[column], "n"), stack.strip(stack[column], "p")
        canvas.m1(n.x0, n.y1, n.x1, level.landing_n)
        canvas.m1(p.x0, top, p.x1, p.y0)
        canvas.riser(stack.x[stack[column]], (level.landing_n, top))

    wire(canvas, stack, level)
    return canvas


def place(schematic, slots, table=None, template=None):
    """The canvas and the drawn stack of an adder with two output columns, and its wiring levels."""
    canvas = Canvas(schematic.name, table, template)
    stack = Stack(canvas, schematic, slots, single_contact=True)
    stack.refuse_missing()
    canvas.frame(stack.right())
    stack.draw()
    level = levels(stack)

    # outputs on their own columns
    for column in ("co_out", "s_out"):
        stack.through(stack[column])
    return canvas, stack, level


def join(stack, level, columns, rows):
    """Metal1 joining the contacts of columns in each row given, on that row's join level."""
    heights = {"n": level.join_n, "p": level.join_p}
    for column in columns:
        for row in rows:
            box = stack.strip(stack[column], row)
            stack.c.vwire(stack.x[stack[column]], box.y1 if row == "n" else box.y0, heights[row])
    for row in rows:
        stack.c.hwire(heights[row], stack.x[stack[columns[0]]], stack.x[stack[columns[-1]]])


def wire(canvas, stack, level):
    """The gate contacts, the input and CN tracks, SN to its inverter, and the pins of an adder whose
    inputs are INPUTS, whose sum gate takes CN at column scn and whose outputs stand at the ends."""
    t, r = canvas.t, canvas.r
    x = stack.x
    landing = (r("via1_size") + 2 * r("via1_metal1_endcap")) // 2

    def column_x(column):
        return x[stack[column]]

    # the inverters' contacts first, since each has room on one side only
    strip = stack.strip(stack["co_out"], "n")
    try:
        co_pad = stack.place_contact(stack["co"], level.ci, across=True, keep_off=[(strip.x0, strip.x1)])
    except LayoutError:
        # a narrower contact, taller than the track, where the gates stand closer
        co_pad = stack.place_contact(stack["co"], level.ci, keep_off=[(strip.x0, strip.x1)])
    strip = stack.strip(stack["s_out"], "n")
    s_pad = stack.place_contact(stack["s"], level.ci, keep_off=[(strip.x0, strip.x1)])

    # inputs, each on its own track
    tracks = {"A": level.a, "CI": level.ci, "B": level.b}
    spans = {}
    for net, gates in INPUTS.items():
        pads = [stack.place_contact(stack[gate], tracks[net], across=True) for gate in gates]
        spans[net] = [min(p.cx for p in pads), max(p.cx for p in pads)]

    # CN to the carry inverter and to the sum gate
    scn_pad = stack.place_contact(stack["scn"], level.cn, across=True)
    if co_pad.x1 + r("metal1_space") > spans["CI"][0] - landing:
        raise LayoutError(f"{canvas.name}: the carry inverter's contact runs into the CI track")
    canvas.vwire(co_pad.cx, level.ci, level.cn)
    canvas.hwire(level.cn, co_pad.cx, scn_pad.cx)

    # SN along the NMOS join level to the output inverter
    if s_pad.x0 - r("metal1_space") < spans["CI"][1] + landing:
        raise LayoutError(f"{canvas.name}: the sum inverter's contact runs into the CI track")
    canvas.vwire(s_pad.cx, level.join_n, level.ci)
    canvas.hwire(level.join_n, column_x("sn"), s_pad.cx)

    # pins
    pitch_x, pitch_y = t.pitch_x, t.pitch_y
    pad_width = r("via1_size") + 2 * r("via1_metal1_endcap")
    pad_height = r("via1_size") + 2 * r("via1_metal1_enclosure")

    def row_near(y, above):
        return (y // pitch_y + (1 if above else 0)) * pitch_y

    def pin(net, px, track, py):
        if px % pitch_x:
            raise LayoutError(f"{canvas.name}: pin {net} at x = {px} nm is off the pin grid")
        if track != py:
            canvas.vwire(px, min(track, py), max(track, py), width=pad_width)
        canvas.pin_pad(net, px, py, width=pad_width, height=pad_height)

    # A where no join level runs beside it, left of the CN riser
    a_x = ((column_x("cn") - 2 * landing - r("metal1_space") - pad_width // 2) // pitch_x) * pitch_x
    spans["A"][0] = min(spans["A"][0], a_x)
    pin("A", a_x, level.a, row_near(level.a, above=False))

    # CI on its own row, and B right of the sum gate's CN contact, where the CN track has ended
    first = -(-spans["CI"][0] // pitch_x) * pitch_x
    if first > spans["CI"][1]:
        raise LayoutError(f"{canvas.name}: the CI track crosses no pin column")
    pin("CI", first, level.ci, level.ci)
    first = -(-(scn_pad.x1 + r("metal1_space") + pad_width // 2) // pitch_x) * pitch_x
    if not spans["B"][0] <= first <= spans["B"][1]:
        raise LayoutError(f"{canvas.name}: pin B at x = {first} nm lies off its track")
    pin("B", first, level.b, row_near(level.b, above=True))

    for net, (low, high) in spans.items():
        canvas.hwire(tracks[net], low, high)

    # outputs at the nearest grid column inside the cell, CO beside the A pin below the carry
    # inverter's contact and S above the sum inverter's
    for net, column, side, y in (("CO", "co_out", 1, row_near(level.a, above=False)),
                                 ("S", "s_out", 0, row_near(level.cn, above=True))):
        xc = column_x(column)
        px = (xc // pitch_x + side) * pitch_x
        canvas.hwire(y, xc, px)
        pad = canvas.pin_pad(net, px, y, width=pad_width, height=pad_height)

        # a pad that stands closer to its column than M1.b is filled up to it, since the gap would be a notch
        strip = stack.strip(stack[column], "n")
        gap = strip.x0 - pad.x1 if pad.x1 <= strip.x0 else pad.x0 - strip.x1
        if 0 < gap < r("metal1_space"):
            canvas.m1(min(pad.x1, strip.x1), pad.y0, max(pad.x0, strip.x0), pad.y1)
