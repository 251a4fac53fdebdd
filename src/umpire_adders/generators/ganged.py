from ..layout import around, clear

GATES = ("a", "b", "c")


def q_columns(stack):
    columns = [stack["q_left"], stack["q_right"]]
    return sorted(columns + [copy for column in columns for copy in stack.copies_of(column)])


def node_fits(stack, last):
    """Whether draw_node's input pins and contacts keep their spaces to the diffusion, the poly and
    the Metal1 around them, which wide or folded input gates can crowd. Call it after the stack is drawn."""
    canvas, r, x = stack.c, stack.c.r, stack.x
    _, low, middle, high, *_ = canvas.t.tracks()
    pitch, space = canvas.t.pitch_x, r("metal1_space")
    landing = r("via1_size") + 2 * r("via1_metal1_endcap")
    q_tap, gate_x = stack["q_tap"], stack["x"]
    columns = q_columns(stack)

    # what draw_node draws for Q
    metal = stack.metal_boxes({column: middle for column in columns})
    metal.append(canvas.wire_box(middle, x[columns[0]], x[q_tap]))
    metal.append(stack.contact_metal(gate_x, middle, dx=x[q_tap] - x[gate_x]))
    q_gates = set(range(gate_x, stack[last] + 1))
    poly = [(q_gates, stack.bridge_box(gate_x, stack[last], middle))]
    poly += [(q_gates, box) for box in stack.contact_poly(gate_x, middle, dx=x[q_tap] - x[gate_x])]

    pads = []
    for gate, y, side in zip(GATES, (middle, low, high), ("left", "right", "left")):
        index = stack[gate]
        grid_x = (x[index] // pitch + (side == "right")) * pitch
        pad = around(grid_x, y, canvas.pad_width_for_area(), landing)
        shapes = stack.contact_poly(index, y, dx=grid_x - x[index])
        contact = around(grid_x, y, r("cont_size"), r("cont_size"))
        own = stack.fingers(gate)
        if pad.x0 < 0 or not all(clear(pad, other, space) for other in metal + pads):
            return False
        if not all(stack.activ_clear(box, contact) for box in shapes) or not stack.poly_clear(shapes, own, poly):
            return False
        pads.append(pad)
        poly += [(set(own), box) for box in shapes]
    return True


def spread_level(stack):
    """The height of Q's wire over spread inputs: above a pin pad one landing high on the middle track."""
    r = stack.c.r
    _, _, middle, *_ = stack.c.t.tracks()
    height = r("via1_size") + 2 * r("via1_metal1_enclosure")
    return middle + height // 2 + r("metal1_space") + r("metal1_width") // 2


def spread(stack):
    """Before the stack is drawn, move the first finger of each input gate onto a vertical track,
    far enough from the Q columns beside it and from the pin before it for a pin pad over the gate
    on the middle track, and keep the supply contacts under Q's wire clear of it."""
    canvas, r, x = stack.c, stack.c.r, stack.x
    pitch, space = canvas.t.pitch_x, r("metal1_space")
    half = canvas.pad_width_for_area(r("via1_size") + 2 * r("via1_metal1_enclosure")) // 2
    columns = q_columns(stack)

    def crossing(index):
        return index in columns

    previous = None
    for gate in GATES:
        index = stack.fingers(gate)[0]
        need = max(x[index], half)
        if crossing(index - 1):
            need = max(need, x[index - 1] + stack.metal_half() + space + half)
        if previous is not None:
            need = max(need, previous + space + half)
        stack.shift(index, -(-need // pitch) * pitch - x[index])
        if crossing(index + 1):
            short = x[index] + half + space + stack.metal_half() - x[index + 1]
            if short > 0:
                stack.shift(index + 1, -(-short // canvas.grid) * canvas.grid)
        previous = x[index] + half

    limit = spread_level(stack) + r("metal1_width") // 2 + space
    for index in range(columns[0], stack["q_tap"] + 1):
        if getattr(stack.slots[index], "p", None) == "VDD":
            stack.keep_clear(index, "p", limit)


def draw_spread_node(stack, inputs, last):
    """The ganged stage with each input pin over its gate on the middle track, as spread placed them,
    and Q's wire above the pins."""
    canvas, r, x = stack.c, stack.c.r, stack.x
    _, _, middle, *_ = canvas.t.tracks()
    height = r("via1_size") + 2 * r("via1_metal1_enclosure")
    level = spread_level(stack)

    # inputs
    for net, gate in zip(inputs, GATES):
        index = stack.fingers(gate)[0]
        stack.gate_contact(index, middle, across=True)
        canvas.pin_pad(net, x[index], middle, width=canvas.pad_width_for_area(height), height=height)

    # Q
    columns = q_columns(stack)
    q_tap = stack["q_tap"]
    for column in columns:
        stack.reach(column, level)
    stack.poly_bridge(stack["x"], stack[last], middle)
    stack.gate_contact(stack["x"], middle, dx=x[q_tap] - x[stack["x"]])
    canvas.vwire(x[q_tap], middle, level)
    canvas.hwire(level, x[columns[0]], x[q_tap])
    canvas.probe("Q", canvas.hwire(level, x[stack["q_left"]], x[stack["b"]]))


def join_copies(stack):
    """Join the copies of the Q columns that folding drew to draw_node's wire on the middle track."""
    _, _, middle, *_ = stack.c.t.tracks()
    for column in (stack["q_left"], stack["q_right"]):
        stack.join_copies(column, middle)


def draw_node(stack, inputs, last):
    """The ganged stage of a GLA cell: a pin on each input gate, both Q columns, and the poly that
    joins INV_x to the decoders up to gate column last, with Q's one contact to that poly over the
    supply column beside INV_x. Q is labelled on Metal1 for the benches."""
    canvas, x = stack.c, stack.x
    _, low, middle, high, *_ = canvas.t.tracks()

    # inputs, offset away from the Q columns beside them
    for net, gate, y, side in zip(inputs, ("a", "b", "c"), (middle, low, high), ("left", "right", "left")):
        stack.input_pin(net, stack[gate], y, side)

    # Q
    q_left, q_tap = stack["q_left"], stack["q_tap"]
    stack.through(q_left)
    stack.through(stack["q_right"])
    stack.poly_bridge(stack["x"], stack[last], middle)
    stack.gate_contact(stack["x"], middle, dx=x[q_tap] - x[stack["x"]])
    canvas.hwire(middle, x[q_left], x[q_tap])
    canvas.probe("Q", canvas.hwire(middle, x[q_left], x[stack["b"]]))
