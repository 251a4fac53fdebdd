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
