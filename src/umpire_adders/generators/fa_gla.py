from . import ganged
from ..layout import BREAK, D, G, Canvas, LayoutError, Stack


SLOTS = [
    D("VSS", "VDD"), G("MNA", "MPA", name="a"), D("Q", "Q", name="q_left"), G("MNB", "MPB", name="b"),
    D("VSS", "VDD"), G("MNC", "MPC", name="c"), D("Q", "Q", name="q_right"), G("MNX", "MPX", name="x"),
    D("VSS", "VDD", name="q_tap"), G("MND", "MPD", name="d"), D("D", "D", name="d_out"),
    BREAK,
    D("F", "F", name="f_out"), G("MNF", "MPF", name="f"), D("VSS", "VDD"), G("MNE", "MPE", name="e"),
    D("E", "E", name="e_out"),
    BREAK,
    D("EN", "EN", name="en_out"), G("MNEN", "MPEN", name="en"), D("VSS", "VDD"), G("MNCO", "MPCO", name="co"),
    D("CO", "CO", name="co_out"),
    BREAK,
    D("VSS", "SP1", name="s0"), G("MNSE", "MPSE", name="se"), D("SN1", "VDD", name="s2", bare=("n",)),
    G("MNSD", "MPSD", name="sd"), D("SN", "SP1", name="s4"), G("MNSF", "MPSF", name="sf"),
    D("VSS", "SN", name="s6"),
    BREAK,
    D("VSS", "VDD"), G("MNS", "MPS", name="s"), D("S", "S", name="s_out"),
]


def tunnel_window(stack):
    """The least and greatest x of the contact that feeds INV_en from E, clear of INV_e's gate in
    poly and of the EN column in Metal1, in the gap between the E and EN columns."""
    r, x = stack.c.r, stack.x
    pad = r("cont_size") + 2 * r("cont_poly_enclosure")
    gate = stack["e"]
    low = x[gate] + stack.gate_length(gate) // 2 + r("poly_space") + pad // 2
    high = x[stack["en_out"]] - 2 * stack.metal_half() - r("metal1_space")
    grid = stack.c.grid
    return -(-low // grid) * grid, high


def draw(schematic, table=None, template=None):
    canvas = Canvas(schematic.name, table, template)
    stack = Stack(canvas, schematic, SLOTS)
    stack.refuse_missing()
    t, r = canvas.t, canvas.r
    pitch = t.pitch_x
    stack.align(stack["co_out"], pitch)
    stack.align(stack["s_out"], pitch)
    canvas.frame(stack.right())
    stack.draw()
    bottom, _, middle, high, _, top = t.tracks()
    x = stack.x

    ganged.draw_node(stack, ("A", "B", "CI"), "e")

    for name in ("d_out", "f_out", "e_out", "en_out", "co_out", "s_out"):
        stack.through(stack[name])

    # E reaches INV_en by poly under the EN column
    tunnel_x, limit = tunnel_window(stack)
    if tunnel_x > limit:
        raise LayoutError(f"{canvas.name}: no room for the contact from E to INV_en between INV_e and the EN column")
    stack.gate_contact(stack["en"], high, dx=tunnel_x - x[stack["en"]])
    canvas.hwire(high, x[stack["e_out"]], tunnel_x)

    # EN to the CO inverter, and on in poly under the CO column to the sum gate
    co = stack["co"]
    dx = stack.clear_of_right(co)
    stack.gate_contact(co, middle, dx=dx)
    canvas.hwire(middle, x[stack["en_out"]], x[co] + dx)
    stack.poly_bridge(co, stack["se"], middle)
    canvas.pin_pad("CO", x[stack["co_out"]], top)

    # sum gate: SP1 joins the two PMOS pairs above, SN runs from the NMOS drain to the PMOS drain
    s0, s4, s6 = stack["s0"], stack["s4"], stack["s6"]
    landing = canvas.via1_metal1_half_height()
    n_top = max(stack.strip(i, "n").y1 for i in (s0, s4, s6))
    y_sn = n_top + r("metal1_space") + landing
    y_f = y_sn + r("metal2_width") // 2 + r("metal2_space") + canvas.via1_metal2_half()
    y_f = max(y_f, y_sn + r("metal1_width") // 2 + r("metal1_space") + landing)
    y_sp1 = y_f + landing + r("metal1_space") + r("metal1_width") // 2
    canvas.vwire(x[s4], stack.strip(s4, "n").y0, y_sn)
    canvas.hwire(y_sn, x[s4], x[s6])
    canvas.vwire(x[s6], y_sn, stack.strip(s6, "p").y1)
    for column in (s0, s4):
        canvas.vwire(x[column], y_sp1, stack.strip(column, "p").y1)
    canvas.hwire(y_sp1, x[s0], x[s4])
    if stack.strip(stack["s2"], "p").y0 - r("metal1_space") < y_sp1 + r("metal1_width") // 2:
        raise LayoutError(f"{canvas.name}: SP1 runs into the VDD contact of the sum gate")

    # D and F cross the E and EN columns on Metal2
    sd, sf = stack["sd"], stack["sf"]
    dx = stack.clear_of_right(sd)
    stack.gate_contact(sd, y_sn, dx=dx)
    via_d = x[stack["s2"]]
    canvas.hwire(y_sn, via_d, x[sd] + dx)
    canvas.jumper(y_sn, x[stack["d_out"]], via_d)
    dx = stack.clear_of_right(sf)
    stack.gate_contact(sf, y_f, dx=dx)
    canvas.hwire(y_f, x[s4], x[sf] + dx)
    canvas.jumper(y_f, x[stack["f_out"]], x[s4])

    # output inverter, fed from the SN column
    s = stack["s"]
    dx = stack.clear_of_right(s)
    stack.gate_contact(s, middle, dx=dx)
    canvas.hwire(middle, x[s6], x[s] + dx)
    canvas.pin_pad("S", x[stack["s_out"]], bottom)
    return canvas
