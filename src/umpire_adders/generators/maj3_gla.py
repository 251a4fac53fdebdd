from ..layout import BREAK, D, G, Canvas, LayoutError, Stack

SLOTS = [
    D("VSS", "VDD"), G("MNA", "MPA"), D("Q", "Q"), G("MNB", "MPB"), D("VSS", "VDD"),
    G("MNC", "MPC"), D("Q", "Q"), G("MNX", "MPX"), D("VSS", "VDD"), G("MNE", "MPE"), D("E", "E"),
    BREAK,
    D("VSS", "VDD"), G("MNR", "MPR"), D("EN", "EN"),
    BREAK,
    D("VSS", "VDD"), G("MNO", "MPO"), D("X", "X"),
]

# slot indices
A, Q_LEFT, B, C, Q_RIGHT, X_GATE, Q_TAP, E_GATE, E_OUT = 1, 2, 3, 5, 6, 7, 8, 9, 10
R_GATE, EN_OUT, O_GATE, X_OUT = 13, 14, 17, 18


def draw(schematic, table=None, template=None):
    canvas = Canvas(schematic.name, table, template)
    stack = Stack(canvas, schematic, SLOTS)
    if stack.missing():
        raise LayoutError(f"{schematic.name}: the layout has no place for {', '.join(stack.missing())}")
    canvas.frame(stack.right())
    stack.draw()
    r, t = canvas.r, canvas.t
    low, middle, high = t.tracks()[1], t.tracks()[2], t.tracks()[3]
    x = stack.x
    pitch = t.pitch_x
    pad_width = canvas.pad_width_for_area()

    def through(index):
        n, p = stack.strip(index, "n"), stack.strip(index, "p")
        return canvas.m1(n.x0, n.y0, n.x1, p.y1)

    def input_pin(net, index, y, side):
        grid_x = (x[index] // pitch + (1 if side > 0 else 0)) * pitch
        stack.gate_contact(index, y, dx=grid_x - x[index])
        canvas.pin_pad(net, grid_x, y, width=pad_width)

    # inputs, offset away from the Q columns beside them
    input_pin("A", A, middle, -1)
    input_pin("B", B, low, +1)
    input_pin("C", C, high, -1)

    # Q: both ganged columns, INV_x and INV_e joined in poly over the supply column between them
    through(Q_LEFT)
    through(Q_RIGHT)
    stack.poly_bridge(X_GATE, E_GATE, middle)
    stack.gate_contact(X_GATE, middle, dx=x[Q_TAP] - x[X_GATE])
    canvas.hwire(middle, x[Q_LEFT], x[Q_TAP])
    canvas.probe("Q", canvas.hwire(middle, x[Q_LEFT], x[Q_LEFT + 1]))

    # E to the first restoring inverter, EN to the output inverter
    through(E_OUT)
    dx = stack.clear_of_right(R_GATE)
    stack.gate_contact(R_GATE, middle, dx=dx)
    canvas.hwire(middle, x[E_OUT], x[R_GATE] + dx)
    through(EN_OUT)
    dx = stack.clear_of_right(O_GATE)
    stack.gate_contact(O_GATE, middle, dx=dx)
    canvas.hwire(middle, x[EN_OUT], x[O_GATE] + dx)

    # output
    through(X_OUT)
    grid_x = round(x[X_OUT] / pitch) * pitch
    y = t.tracks()[0]
    canvas.pin_pad("X", grid_x, y)
    canvas.hwire(y, grid_x, x[X_OUT])
    return canvas
