from . import ganged
from ..cdl import to_nm
from ..layout import BREAK, D, G, Canvas, LayoutError, Stack, around, clear


SLOTS = [
    D("VSS", "VDD"), G("MNA", "MPA", name="a"), D("Q", "Q", name="q_left"), G("MNB", "MPB", name="b"),
    D("VSS", "VDD"), G("MNC", "MPC", name="c"), D("Q", "Q", name="q_right"), G("MNX", "MPX", name="x"),
    D("VSS", "VDD", name="q_tap"), G("MND1", None, name="d1"), D("DN", "VDD", name="dn", bare=("n",)),
    G("MND2", "MPD", name="d"), D("D", "D", name="d_out"),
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

# The largest sizes that the generator draws clean, as the schematic writes them. Every device is at
# least Act.a wide and Gat.a long. The ganged stage and the decoders fold a device wider than its row,
# but the series stack of INV_d, like a device of the output stage, must fit its row.
RANGE = [
    (("MNA", "MPA", "MNB", "MPB", "MNC", "MPC", "MNX", "MPX", "MPD", "MNE", "MPE", "MNF", "MPF"), "2.4u", "20u"),
    (("MND1", "MND2"), None, "20u"),
    (("MNEN", "MPEN", "MNCO", "MPCO", "MNSD", "MNSE", "MNSF", "MPSD", "MPSE", "MPSF", "MNS", "MPS"), None, "0.5u"),
]


def refuse_outside(canvas, schematic):
    """Refuse, naming its line, a device of a size that the generator does not draw."""
    t, r = canvas.t, canvas.r
    room = {"nmos": t.nmos_top - t.nmos_bottom, "pmos": t.pmos_top - t.pmos_bottom}
    for names, widest, longest in RANGE:
        for name in names:
            device = schematic.devices.get(name)
            if not device:
                continue
            widest_nm = to_nm(widest, __name__) if widest else room[device.kind]
            for what, value, low, high in (("wide", device.w_nm, r("activ_width"), widest_nm),
                                           ("long", device.l_nm, r("poly_width"), to_nm(longest, __name__))):
                if not low <= value <= high:
                    raise LayoutError(f"{device.where}: {canvas.name}: {device.name} is {value} nm {what}, "
                                      f"outside the generator's range of {low} to {high} nm")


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


def committed_levels(stack):
    """Heights of SN, F and SP1 between the rows of the sum gate, each above the last."""
    canvas, r = stack.c, stack.c.r
    landing = canvas.via1_metal1_half_height()
    n_top = max(stack.strip(i, "n").y1 for i in (stack["s0"], stack["s4"], stack["s6"]))
    y_sn = n_top + r("metal1_space") + landing
    y_f = y_sn + r("metal2_width") // 2 + r("metal2_space") + canvas.via1_metal2_half()
    y_f = max(y_f, y_sn + r("metal1_width") // 2 + r("metal1_space") + landing)
    y_sp1 = y_f + landing + r("metal1_space") + r("metal1_width") // 2
    return y_sn, y_f, y_sp1


def planned_bridges(stack):
    """The poly bridges that the wiring draws on the middle track, with the gate columns of their nets."""
    _, _, middle, *_ = stack.c.t.tracks()
    return [(set(range(first, last + 1)), stack.bridge_box(first, last, middle))
            for first, last in ((stack["x"], stack["e"]), (stack["co"], stack["se"]))]


def contact_fits(stack, index, y, dx):
    """Whether a gate contact at height y, dx off gate column index, keeps its spaces in poly."""
    r = stack.c.r
    contact = around(stack.x[index] + dx, y, r("cont_size"), r("cont_size"))
    own = stack.fingers(stack.slots[index].name) if stack.slots[index].name else [index]
    shapes = stack.contact_poly(index, y, dx)
    if not all(stack.activ_clear(box, contact) for box in shapes):
        return False
    return stack.poly_clear(shapes, own, planned_bridges(stack))


def tunnel_fits(stack):
    """Whether E reaches INV_en on the track above the middle one, as the committed cell draws it."""
    canvas, r, x = stack.c, stack.c.r, stack.x
    _, _, middle, high, *_ = canvas.t.tracks()
    tunnel_x, limit = tunnel_window(stack)
    if tunnel_x > limit:
        return False
    en, en_out, co = stack["en"], stack["en_out"], stack["co"]
    dx = tunnel_x - x[en]
    if not contact_fits(stack, en, high, dx):
        return False
    metal = [stack.contact_metal(en, high, dx), canvas.wire_box(high, x[stack["e_out"]], tunnel_x)]
    others = stack.metal_boxes({en_out: middle}, skip=("E",))
    others.append(canvas.wire_box(middle, x[en_out], x[co] + stack.clear_of_right(co)))
    return all(clear(box, other, r("metal1_space")) for box in metal for other in others)


def sum_fits(stack):
    """Whether the sum gate's committed wiring, with SN, F and SP1 stacked between the rows and the
    contacts of MNSD and MNSF on the SN and F levels, keeps its spaces."""
    canvas, r, x = stack.c, stack.c.r, stack.x
    _, _, middle, *_ = canvas.t.tracks()
    y_sn, y_f, y_sp1 = committed_levels(stack)
    if stack.strip(stack["s2"], "p").y0 - r("metal1_space") < y_sp1 + r("metal1_width") // 2:
        return False

    # the jumpers' landings on the D and F columns, clear of the wires that join copies of those columns
    size = r("via1_size")
    for name, y in (("d_out", y_sn), ("f_out", y_f)):
        column = stack[name]
        landing = around(x[column], y, size + 2 * r("via1_metal1_enclosure"), size + 2 * r("via1_metal1_endcap"))
        joins = [canvas.wire_box(middle, x[copy], x[column]) for copy in stack.copies_of(column)]
        if not all(clear(landing, join, r("metal1_space")) for join in joins):
            return False
    return all(contact_fits(stack, stack[gate], y, stack.clear_of_right(stack[gate]))
               for gate, y in (("sd", y_sn), ("sf", y_f)))


def crowded(stack, spread):
    """The parts of the cell whose committed wiring does not fit the stack as drawn."""
    found = set()
    if "inputs" not in spread and not ganged.node_fits(stack, "e"):
        found.add("inputs")
    if "tunnel" not in spread and not tunnel_fits(stack):
        found.add("tunnel")
    if "sum" not in spread and not sum_fits(stack):
        found.add("sum")
    return found


def spread_levels(stack):
    """Heights of SN, of the D and F pads and of SP1 in the spread sum gate, with the pads as low as the
    NMOS diffusion below them and the VSS contacts of s6 below SN allow."""
    canvas, r = stack.c, stack.c.r
    first, last = stack["s0"], stack["s6"]
    pad = r("cont_size") + 2 * r("cont_poly_enclosure")
    clearance = max(r("poly_activ_space") + pad // 2, r("poly_cont_activ_space") + r("cont_size") // 2)
    height = r("via1_size") + 2 * r("via1_metal1_enclosure")
    gap = height // 2 + r("metal1_space") + r("metal1_width") // 2
    sn_low = stack.contact_extent(last, "n")[1] + r("metal1_space") + r("metal1_width") // 2
    level = max(stack.activ_extent(first, last, "n") + clearance, sn_low + gap)
    level = -(-level // canvas.grid) * canvas.grid
    if level + clearance > stack.activ_extent(first, last, "p"):
        raise LayoutError(f"{canvas.name}: no room for the contacts of the sum gate between its rows")
    return level - gap, level, level + gap


def spread_tunnel(stack):
    """Move INV_en right until the contact from E finds room between INV_e and the EN column."""
    low, high = tunnel_window(stack)
    if low > high:
        grid = stack.c.grid
        stack.shift(stack["en_out"], -(-(low - high) // grid) * grid)


def spread_sum(stack):
    """Move the sum gate's columns apart for a pad over each of MNSD and MNSF, and keep the VDD
    contacts of s2 clear of SP1."""
    canvas, r, x = stack.c, stack.c.r, stack.x
    space, grid = r("metal1_space"), canvas.grid
    half = canvas.pad_width_for_area(r("via1_size") + 2 * r("via1_metal1_enclosure")) // 2
    sd, s4, sf, s6 = stack["sd"], stack["s4"], stack["sf"], stack["s6"]
    for index, short in ((s4, x[sd] + 2 * half + space - x[sf]),
                         (s6, x[sf] + half + space + stack.metal_half() - x[s6])):
        if short > 0:
            stack.shift(index, -(-short // grid) * grid)
    _, _, y_sp1 = spread_levels(stack)
    stack.keep_clear(stack["s2"], "p", y_sp1 + r("metal1_width") // 2 + space)


def close_notch(canvas, left, right):
    """Fill the gap between two Metal1 pads on one wire where it is narrower than the Metal1 space,
    since it would be a notch."""
    if 0 < right.x0 - left.x1 < canvas.r("metal1_space"):
        canvas.m1(left.x1, max(left.y0, right.y0), right.x0, min(left.y1, right.y1))


def place(schematic, table, template, spread):
    canvas = Canvas(schematic.name, table, template)
    refuse_outside(canvas, schematic)
    _, _, middle, *_ = canvas.t.tracks()
    stack = Stack(canvas, schematic, SLOTS, fold=middle)
    stack.refuse_missing()
    if "inputs" in spread:
        ganged.spread(stack)
    if "tunnel" in spread:
        spread_tunnel(stack)
    if "sum" in spread:
        spread_sum(stack)
    pitch = canvas.t.pitch_x
    stack.align(stack["co_out"], pitch)
    stack.align(stack["s_out"], pitch)
    canvas.frame(stack.right())
    stack.draw()
    return canvas, stack


def draw(schematic, table=None, template=None):
    # the committed wiring where it fits, and a spread form of each part where it does not
    spread = set()
    while True:
        canvas, stack = place(schematic, table, template, spread)
        found = crowded(stack, spread)
        if not found:
            break
        spread |= found
    t, r = canvas.t, canvas.r
    bottom, _, middle, high, _, top = t.tracks()
    x = stack.x

    if "inputs" in spread:
        ganged.draw_spread_node(stack, ("A", "B", "CI"), "e")
    else:
        ganged.draw_node(stack, ("A", "B", "CI"), "e")
        ganged.join_copies(stack)

    for name in ("d_out", "f_out", "e_out", "en_out", "co_out", "s_out"):
        stack.through(stack[name])
    for name in ("d_out", "f_out", "e_out"):
        stack.join_copies(stack[name], middle)

    # E reaches INV_en by poly under the EN column
    tunnel_x, limit = tunnel_window(stack)
    if tunnel_x > limit:
        raise LayoutError(f"{canvas.name}: no room for the contact from E to INV_en between INV_e and the EN column")
    y = middle if "tunnel" in spread else high
    stack.gate_contact(stack["en"], y, dx=tunnel_x - x[stack["en"]])
    canvas.hwire(y, x[stack["e_out"]], tunnel_x)

    # EN to the CO inverter, and on in poly under the CO column to the sum gate
    co = stack["co"]
    dx = stack.clear_of_right(co)
    stack.gate_contact(co, middle, dx=dx)
    canvas.hwire(middle, x[stack["en_out"]], x[co] + dx)
    stack.poly_bridge(co, stack["se"], middle)
    canvas.pin_pad("CO", x[stack["co_out"]], top)

    if "sum" in spread:
        draw_spread_sum(stack)
    else:
        draw_sum(stack)

    # output inverter, fed from the SN column
    s = stack["s"]
    dx = stack.clear_of_right(s)
    stack.gate_contact(s, middle, dx=dx)
    canvas.hwire(middle, x[stack["s6"]], x[s] + dx)
    canvas.pin_pad("S", x[stack["s_out"]], bottom)
    return canvas


def join_sn_sp1(stack, y_sn, y_sp1):
    """SN from the NMOS drain to the PMOS drain of the sum gate at y_sn, and SP1 over both PMOS pairs at y_sp1."""
    canvas, x = stack.c, stack.x
    s0, s4, s6 = stack["s0"], stack["s4"], stack["s6"]
    canvas.vwire(x[s4], stack.strip(s4, "n").y0, y_sn)
    canvas.hwire(y_sn, x[s4], x[s6])
    canvas.vwire(x[s6], y_sn, stack.strip(s6, "p").y1)
    for column in (s0, s4):
        canvas.vwire(x[column], y_sp1, stack.strip(column, "p").y1)
    canvas.hwire(y_sp1, x[s0], x[s4])


def draw_sum(stack):
    canvas, r, x = stack.c, stack.c.r, stack.x

    # sum gate: SP1 joins the two PMOS pairs above, SN runs from the NMOS drain to the PMOS drain
    s4 = stack["s4"]
    y_sn, y_f, y_sp1 = committed_levels(stack)
    join_sn_sp1(stack, y_sn, y_sp1)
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
    landing = (r("via1_size") + 2 * r("via1_metal1_enclosure"), r("via1_size") + 2 * r("via1_metal1_endcap"))
    close_notch(canvas, around(via_d, y_sn, *landing), stack.contact_metal(sd, y_sn, stack.clear_of_right(sd)))
    close_notch(canvas, around(x[s4], y_f, *landing), stack.contact_metal(sf, y_f, dx))


def draw_spread_sum(stack):
    """The sum gate with the contacts of MNSD and MNSF on pads between SN below and SP1 above, which
    D and F reach on Metal2 from above and from below."""
    canvas, r, x = stack.c, stack.c.r, stack.x
    tracks = canvas.t.tracks()
    y_sn, y_pad, y_sp1 = spread_levels(stack)
    height = r("via1_size") + 2 * r("via1_metal1_enclosure")
    width = canvas.pad_width_for_area(height)
    half = r("metal2_width") // 2

    # D and F on Metal2, each from its own column to a pad over its gate
    for gate, source, y in (("sd", "d_out", tracks[-2]), ("sf", "f_out", tracks[0])):
        index, column = stack[gate], stack[source]
        stack.gate_contact(index, y_pad, across=True)
        canvas.box("Metal1", around(x[index], y_pad, width, height))
        canvas.via1(x[index], y_pad, across=True)
        canvas.via1(x[column], y)
        canvas.m2(x[column], y - half, x[index] + half, y - half + r("metal2_width"))
        canvas.m2(x[index] - half, y + (half if y > y_pad else -half), x[index] - half + r("metal2_width"), y_pad)

    # SN under the pads and SP1 over them
    join_sn_sp1(stack, y_sn, y_sp1)
