from . import ganged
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
    bottom, _, middle, *_ = t.tracks()
    x = stack.x

    ganged.draw_node(stack, ("A", "B", "C"), "e")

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
