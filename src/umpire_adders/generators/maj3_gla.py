from ..layout import BREAK, D, G, Canvas, Stack

SLOTS = [
    D("VSS", "VDD"), G("MNA", "MPA", name="a"), D("Q", "Q", name="q_left"), G("MNB", "MPB", name="b"),
    D("VSS", "VDD"), G("MNC", "MPC", name="c"), D("Q", "Q", name="q_right"), G("MNX", "MPX", name="x"),
    D("VSS", "VDD", name="q_tap"), G("MNE", "MPE", name="e"), D("E", "E", name="e_out"),
    BREAK,
    D("VSS", "VDD"), G("MNR", "MPR", name="restore"), D("EN", "EN", name="en_out"),
    BREAK,
    D("VSS", "VDD"), G("MNO", "MPO", name="output"), D("X", "X", name="x_out"),
]


def draw(schematic, table=None, template=None):
    canvas = Canvas(schematic.name, table, template)
    stack = Stack(canvas, schematic, SLOTS)
    stack.refuse_missing()
    t = canvas.t
    pitch = t.pitch_x
    stack.align(stack["x_out"], pitch)
    canvas.frame(stack.right())
    stack.draw()
    bottom, low, middle, high, *_ = t.tracks()
    x = stack.x

    # inputs, offset away from the Q columns beside them
    stack.input_pin("A", stack["a"], middle, "left")
    stack.input_pin("B", stack["b"], low, "right")
    stack.input_pin("C", stack["c"], high, "left")

    # Q: both ganged columns, INV_x and INV_e joined in poly over the supply column between them
    q_left, q_tap = stack["q_left"], stack["q_tap"]
    stack.through(q_left)
    stack.through(stack["q_right"])
    stack.poly_bridge(stack["x"], stack["e"], middle)
    stack.gate_contact(stack["x"], middle, dx=x[q_tap] - x[stack["x"]])
    canvas.hwire(middle, x[q_left], x[q_tap])
    canvas.probe("Q", canvas.hwire(middle, x[q_left], x[stack["b"]]))

    # E to the first restoring inverter, EN to the output inverter
    for source, gate in (("e_out", "restore"), ("en_out", "output")):
        stack.through(stack[source])
        dx = stack.clear_of_right(stack[gate])
        stack.gate_contact(stack[gate], middle, dx=dx)
        canvas.hwire(middle, x[stack[source]], x[stack[gate]] + dx)

    # output, on its own column
    x_out = stack["x_out"]
    stack.through(x_out)
    canvas.pin_pad("X", x[x_out], bottom)
    return canvas
