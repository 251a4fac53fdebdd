import dataclasses
import datetime
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import cdl
from .rules import RuleTable
from . import template as row_template


FIXED_TIMESTAMP = datetime.datetime.fromtimestamp(0, datetime.timezone.utc).replace(tzinfo=None)


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"empty box {self}")

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2


def around(x, y, width, height):
    return Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


def clear(a, b, space):
    """Whether two boxes keep at least space apart along one axis."""
    return a.x1 + space <= b.x0 or b.x1 + space <= a.x0 or a.y1 + space <= b.y0 or b.y1 + space <= a.y0


def touch(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


class Canvas:
    """One cell of the row template, drawn in integer nanometres."""

    def __init__(self, name, table=None, template=None):
        self.name = name
        self.table = table or RuleTable.load()
        self.t = template or row_template.build(self.table)
        self.r = self.table.nm
        self.cell = gdstk.Cell(name)
        self.width = None
        self.pins = {}
        self.grid = self.table.grid_nm

    def _um(self, value):
        if value % self.grid:
            raise LayoutError(f"{self.name}: {value} nm is off the {self.grid} nm grid")
        return value / 1000

    def box(self, layer, box):
        number, datatype = self.table.layer(layer)
        self.cell.add(gdstk.rectangle((self._um(box.x0), self._um(box.y0)),
                                      (self._um(box.x1), self._um(box.y1)),
                                      layer=number, datatype=datatype))
        return box

    def rect(self, layer, x0, y0, x1, y1):
        return self.box(layer, Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def text(self, net, x, y):
        number, texttype = self.table.layer("Metal1_text")
        self.cell.add(gdstk.Label(net, (self._um(x), self._um(y)), layer=number, texttype=texttype))

    def pin(self, net, box):
        """A port: Metal1 with its pin shape and a label at its centre."""
        self.box("Metal1", box)
        self.box("Metal1_pin", box)
        self.text(net, box.cx - box.cx % self.grid, box.cy - box.cy % self.grid)
        self.pins.setdefault(net, []).append(box)
        return box

    def probe(self, net, box):
        """A labelled inner net that the benches probe."""
        self.box("Metal1", box)
        self.text(net, box.cx - box.cx % self.grid, box.cy - box.cy % self.grid)

    def m1(self, x0, y0, x1, y1):
        return self.rect("Metal1", x0, y0, x1, y1)

    def hwire(self, y, x0, x1, width=None):
        return self.box("Metal1", self.wire_box(y, x0, x1, width))

    def wire_box(self, y, x0, x1, width=None):
        """The Metal1 of hwire, before it is drawn."""
        width = width or self.r("metal1_width")
        half = width // 2
        return Box(min(x0, x1) - self.r("metal1_width") // 2, y - half,
                   max(x0, x1) + self.r("metal1_width") // 2, y - half + width)

    def vwire(self, x, y0, y1, width=None):
        width = width or self.r("metal1_width")
        half = width // 2
        return self.m1(x - half, min(y0, y1), x - half + width, max(y0, y1))

    def m2(self, x0, y0, x1, y1):
        return self.rect("Metal2", x0, y0, x1, y1)

    def via1(self, x, y, across=False):
        """A Via1 at (x, y) with its Metal1 landing and a square Metal2 landing; returns the Metal1
        landing. Its endcaps lie above and below, or left and right when across is set, for a
        landing on a track between two wires."""
        r = self.r
        size = r("via1_size")
        self.box("Via1", around(x, y, size, size))
        metal2 = size + 2 * r("via1_metal2_endcap")
        self.box("Metal2", around(x, y, metal2, metal2))
        width, height = size + 2 * r("via1_metal1_enclosure"), size + 2 * r("via1_metal1_endcap")
        if across:
            width, height = height, width
        return self.box("Metal1", around(x, y, width, height))

    def riser(self, x, heights):
        """A vertical Metal2 wire at x joining a Via1 at each height, for a net that must cross the
        horizontal Metal1 wires between its NMOS and PMOS diffusion."""
        landings = [self.via1(x, y, across=True) for y in heights]
        half = self.r("metal2_width") // 2
        self.m2(x - half, min(heights), x - half + self.r("metal2_width"), max(heights))
        return landings

    def via1_metal1_half_height(self):
        return (self.r("via1_size") + 2 * self.r("via1_metal1_endcap")) // 2

    def via1_metal2_half(self):
        return (self.r("via1_size") + 2 * self.r("via1_metal2_endcap")) // 2

    def jumper(self, y, x0, x1):
        """A Metal2 wire at height y between Via1 landings at x0 and x1, for a net that must cross
        Metal1 that no poly can pass under."""
        self.via1(x0, y)
        self.via1(x1, y)
        half = self.r("metal2_width") // 2
        return self.m2(min(x0, x1), y - half, max(x0, x1), y - half + self.r("metal2_width"))

    def pin_pad(self, net, x, y, width=None, height=None):
        """A pin over the track crossing (x, y), with room for a Via1 landing in either direction."""
        if x % self.t.pitch_x or y % self.t.pitch_y:
            raise LayoutError(f"{self.name}: pin {net} at ({x}, {y}) is off the pin grid")
        landing = self.r("via1_size") + 2 * self.r("via1_metal1_endcap")
        width = width or landing
        height = height or landing
        return self.pin(net, around(x, y, width, height))

    def pad_width_for_area(self, height=None):
        """Width of a lone pin pad, one landing high unless height is given, that meets the Metal1 area rule."""
        landing = self.r("via1_size") + 2 * self.r("via1_metal1_endcap")
        height = height or landing
        area = self.table.area_nm2("metal1_area")
        step = 2 * self.grid
        return max(landing, -(-area // (height * step)) * step)

    def frame(self, content_width):
        """Rails, taps, wells, implants and the boundary, for a cell at least content_width wide."""
        t, r = self.t, self.r
        width = -(-content_width // t.site) * t.site
        self.width = width
        top = t.height
        self.pin("VSS", Box(0, -t.rail_half, width, t.rail_half))
        self.pin("VDD", Box(0, top - t.rail_half, width, top + t.rail_half))
        self.rect("Activ", 0, -t.tap_half, width, t.tap_half)
        self.rect("Activ", 0, top - t.tap_half, width, top + t.tap_half)
        size = r("cont_size")
        for x in range(t.tap_cont_offset, width - size + 1, t.site):
            self.rect("Cont", x, -size // 2, x + size, size // 2)
            self.rect("Cont", x, top - size // 2, x + size, top + size // 2)
        self.rect("pSD", -t.psd_side, -t.tap_psd_half, width + t.psd_side, t.tap_psd_half)
        self.rect("pSD", -t.psd_side, t.psd_pmos_bottom, width + t.psd_side, t.psd_pmos_top)
        self.rect("NWell", -t.nwell_side, t.nwell_bottom, width + t.nwell_side, t.nwell_top)
        self.rect("prBoundary", 0, 0, width, top)
        return width

    def write(self, path):
        """Write the GDS with a fixed timestamp, and leave an identical file untouched so that
        the blocks built from it stay up to date."""
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        path = Path(path)
        fresh = path.with_suffix(".new")
        library.write_gds(str(fresh), timestamp=FIXED_TIMESTAMP)
        if path.exists() and path.read_bytes() == fresh.read_bytes():
            fresh.unlink()
        else:
            fresh.replace(path)


@dataclass(frozen=True)
class D:
    """A contacted diffusion column: the net of its NMOS and PMOS diffusion, None where there is none.
    A row named in bare keeps its diffusion between the two gates and has no contact. A tight column
    is bare in both rows and brings its gates to the poly space, so neither gate can take a contact
    on that side. A full column keeps every contact that fits where the stack draws one contact."""

    n: str | None
    p: str | None
    name: str | None = None
    bare: tuple = ()
    tight: bool = False
    full: bool = False


@dataclass(frozen=True)
class G:
    """A gate column: the schematic's NMOS and PMOS device names, None where there is none."""

    n: str | None
    p: str | None
    name: str | None = None


@dataclass(frozen=True)
class Finger(G):
    """One finger of a gate column folded over several, with the width (n, p) that it takes of each device."""

    widths: tuple = (None, None)


@dataclass(frozen=True)
class Break:
    """A gap of the Activ space between two islands of diffusion."""


BREAK = Break()
ROWS = ("n", "p")


def split(width, count, grid):
    """count widths on the grid, as equal as the grid allows, that sum to width exactly."""
    units, extra = divmod(width // grid, count)
    return [(units + (k < extra)) * grid for k in range(count)]


class Stack:
    """One PMOS row above one NMOS row, with vertical gates and diffusion shared in the order given.
    Given fold, a device wider than its row is drawn as fingers that share diffusion, with copies of
    the diffusion columns beside them, and the fingers of each gate column are joined by poly at
    height fold; without it such a device is refused. Given fold, every gate column with a device in
    one row alone also carries its poly to height fold, where the generator must join it to its net."""

    def __init__(self, canvas, schematic, slots, single_contact=False, fold=None):
        self.c = canvas
        self.s = schematic
        self.single_contact = single_contact
        self.fold = fold
        self.folds = []
        self.copies = {}
        self.slots = self._fold(list(slots)) if fold is not None else list(slots)
        self.used = set()
        self._validate()
        self.x = self._place()
        self.strips = {}
        self.polys = {}
        self.extensions = {}
        self.bridges = []
        self.activ = []
        self.pads = []
        self.limits = {}

    def __getitem__(self, name):
        """The index of the column given that name."""
        for index, slot in enumerate(self.slots):
            if not isinstance(slot, Break) and slot.name == name:
                return index
        raise LayoutError(f"{self.c.name}: no column is named {name}")

    # checks against the schematic

    def _at(self, device):
        return f"{device.where}: {self.c.name}"

    def _refuse(self, device, message):
        return LayoutError(f"{self._at(device)}: {message}")

    def devices(self, index):
        slot = self.slots[index]
        found = {row: self.s.device(getattr(slot, row)) if getattr(slot, row) else None for row in ROWS}
        if isinstance(slot, Finger):
            for row, width in zip(ROWS, slot.widths):
                if found[row]:
                    found[row] = dataclasses.replace(found[row], w_nm=width)
        return found

    def room(self, row):
        t = self.c.t
        return t.nmos_top - t.nmos_bottom if row == "n" else t.pmos_top - t.pmos_bottom

    def fingers(self, name):
        """The gate columns that hold the devices of the gate column given that name, left to right."""
        index = self[name]
        return next((group for group in self.folds if index in group), [index])

    # folding

    def _fold(self, slots):
        # sources holds, beside each column placed, the index in slots of the column it is or copies
        out, sources = [], []
        index = 0
        while index < len(slots):
            slot = slots[index]
            devices = {}
            if isinstance(slot, G):
                devices = {row: self.s.device(getattr(slot, row)) for row in ROWS if getattr(slot, row)}
            for device in devices.values():
                self._check_grid(device)
            counts = {row: -(-device.w_nm // self.room(row)) for row, device in devices.items()}
            if not counts or max(counts.values()) < 2:
                out.append(slot)
                sources.append(index if isinstance(slot, D) else None)
                index += 1
                continue
            if not out or not isinstance(out[-1], D) or index + 1 >= len(slots) or not isinstance(slots[index + 1], D):
                raise LayoutError(f"{self.c.name}: gate column {index} needs a diffusion column on each side")
            index = self._fold_gate(out, sources, slots, index, devices, counts)
        placed = {source: column for column, source in enumerate(sources) if isinstance(source, int)}
        self.copies = {column: placed[source[1]] for column, source in enumerate(sources) if isinstance(source, tuple)}
        return out

    def _fold_gate(self, out, sources, slots, index, devices, counts):
        """Append the fingers of the gate column at index, and the diffusion between them, to out; returns
        the index of the next slot to place. Fingers alternate the nets of the columns on either side, so
        an even count ends on a copy of the left column. That copy ends the island where the right
        column has no other gate, the fingers start on a copy of the right column where the left one has
        none, and otherwise a break stands between the copy and the right column, which then keeps only
        the rows of its other gate."""
        slot, left, right = slots[index], out[-1], slots[index + 1]
        count = max(counts.values())
        left_alone = len(out) < 2 or isinstance(out[-2], Break)
        right_alone = index + 2 >= len(slots) or isinstance(slots[index + 2], Break)
        offset, originals, split_off = 0, {0: "L", count: "R"}, False
        if not count % 2:
            if right_alone:
                originals = {0: "L", count - 1: "R"}
            elif left_alone:
                offset, originals = 1, {1: "L", count: "R"}
            else:
                originals, split_off = {0: "L"}, True
        kinds = ["LR"[(j + offset) % 2] for j in range(count + 1)]
        base = {"L": left, "R": right}
        source = {"L": sources[-1], "R": index + 1}

        # each row takes every finger, or for a device that fits its row the one finger that touches
        # the fewest copies of a signal column
        places = {}
        for row, device in devices.items():
            if counts[row] > 1:
                places[row] = list(range(count))
                continue

            def cost(j):
                ends = [k for k in (j, j + 1) if k not in originals]
                signals = sum(1 for k in ends if getattr(base[kinds[k]], row) != device.bulk)
                return signals, len(ends), j

            places[row] = [min(range(count), key=cost)]
        widths = {row: split(device.w_nm, len(places[row]), self.c.grid) for row, device in devices.items()}

        # the columns keep the rows that a finger, or a gate beyond the ends, has a device in
        beyond = {0: out[-2] if len(out) > 1 else None, count: slots[index + 2] if index + 2 < len(slots) else None}
        out.pop()
        sources.pop()
        fingers = []
        for j, kind in enumerate(kinds):
            nets = {}
            for row in ROWS:
                touched = any(k in places.get(row, []) for k in (j - 1, j))
                if j in originals and j in beyond and self._holds(beyond[j], row):
                    touched = True
                nets[row] = getattr(base[kind], row) if touched else None
            if j in originals:
                out.append(dataclasses.replace(base[kind], n=nets["n"], p=nets["p"]))
                sources.append(source[kind])
            else:
                out.append(D(nets["n"], nets["p"]))
                sources.append(("copy", source[kind]))
            if j < count:
                names = [getattr(slot, row) if j in places.get(row, []) else None for row in ROWS]
                share = tuple(widths[row][places[row].index(j)] if j in places.get(row, []) else None
                              for row in ROWS)
                out.append(Finger(*names, name=slot.name if j == count - 1 else None, widths=share))
                sources.append(None)
                fingers.append(len(out) - 1)
        if split_off:
            out.append(BREAK)
            sources.append(None)

            # past the break the right column serves its other gate alone, so it keeps only that gate's rows
            kept = {row: getattr(right, row) if self._holds(slots[index + 2], row) else None for row in ROWS}
            slots[index + 1] = dataclasses.replace(right, **kept)
        self.folds.append(fingers)
        return index + 1 if split_off else index + 2

    @staticmethod
    def _holds(slot, row):
        return isinstance(slot, G) and getattr(slot, row) is not None

    def _neighbours(self, index):
        left, right = self.slots[index - 1], self.slots[index + 1]
        if not isinstance(left, D) or not isinstance(right, D):
            raise LayoutError(f"{self.c.name}: gate column {index} needs a diffusion column on each side")
        return left, right

    def _validate(self):
        if not self.slots or not isinstance(self.slots[0], D) or not isinstance(self.slots[-1], D):
            raise LayoutError(f"{self.c.name}: a stack starts and ends with a diffusion column")
        for index, slot in enumerate(self.slots):
            if isinstance(slot, Break):
                if not isinstance(self.slots[index - 1], D) or not isinstance(self.slots[index + 1], D):
                    raise LayoutError(f"{self.c.name}: a break stands between diffusion columns")
                continue
            if isinstance(slot, D):
                if slot.tight and set(slot.bare) != {row for row in ROWS if getattr(slot, row)}:
                    raise LayoutError(f"{self.c.name}: tight diffusion column {index} must be bare in every row")
                for row in slot.bare:
                    beside = [self.slots[i] for i in (index - 1, index + 1) if 0 <= i < len(self.slots)]
                    if len(beside) < 2 or not all(isinstance(b, G) and getattr(b, row) for b in beside):
                        raise LayoutError(f"{self.c.name}: diffusion column {index} is left bare in its {row} row "
                                          f"without a device on each side")
                continue
            if not isinstance(slot, G):
                raise LayoutError(f"{self.c.name}: cannot place {slot!r}")
            devices = self.devices(index)
            if not any(devices.values()):
                raise LayoutError(f"{self.c.name}: gate column {index} has no device")
            gates = {d.gate for d in devices.values() if d}
            if len(gates) != 1:
                raise LayoutError(f"{self.c.name}: gate column {index} joins gates {sorted(gates)}")
            left, right = self._neighbours(index)
            for row, device in devices.items():
                if not device:
                    continue
                expected = "nmos" if row == "n" else "pmos"
                supply = "VSS" if row == "n" else "VDD"
                if device.kind != expected:
                    raise self._refuse(device, f"{device.name} is not an {expected} device")
                if device.bulk != supply:
                    raise self._refuse(device, f"the bulk of {device.name} is {device.bulk}, not {supply}")
                sides = {getattr(left, row), getattr(right, row)}
                if sides != {device.drain, device.source}:
                    raise self._refuse(device, f"{device.name} joins {device.drain} and {device.source}, "
                                               f"but its columns hold {sorted(map(str, sides))}")
                if device.name in self.used and not isinstance(slot, Finger):
                    raise self._refuse(device, f"{device.name} is placed twice")
                self._check_width(device)
                self.used.add(device.name)

    def missing(self):
        return sorted(set(self.s.devices) - self.used)

    def refuse_missing(self):
        """Refuse a schematic with devices that no column holds, naming where each one stands."""
        missing = [self.s.devices[name] for name in self.missing()]
        if missing:
            raise LayoutError("; ".join(f"{self._at(device)}: the layout has no place for {device.name}"
                                        for device in missing))

    # placement

    def _contact_half(self):
        r = self.c.r
        return r("cont_size") // 2

    def column_height(self, index, row):
        """Height of the Activ of a contacted diffusion column: its widest neighbour, or one contact."""
        widths = self._widths(index, row)
        return max(widths + [self.contact_width()])

    def _gate_space(self, gate, column, row):
        """Centre of a contacted diffusion column to the edge of a gate beside it. A gate narrower
        than the column's Activ keeps the poly spacing to that Activ, as a dogbone contact does."""
        r = self.c.r
        device = self.devices(gate)[row]
        if getattr(self.slots[column], row) is None:
            raise self._refuse(device, f"{device.name} has no contacted diffusion in column {column}")
        if device.w_nm < self.column_height(column, row):
            space = r("cont_activ_enclosure") + r("poly_activ_space")
        else:
            space = r("cont_gate_space")
        return self._contact_half() + space

    def contact_width(self):
        r = self.c.r
        return r("cont_size") + 2 * r("cont_activ_enclosure")

    def _end(self):
        r = self.c.r
        return self._contact_half() + r("cont_activ_enclosure")

    def _place(self):
        r = self.c.r
        x = [0] * len(self.slots)
        x[0] = self.edge_margin() + self._end()
        for index in range(1, len(self.slots)):
            before, slot = self.slots[index - 1], self.slots[index]
            if isinstance(slot, Break):
                x[index] = x[index - 1] + self._end() + r("activ_space") // 2
            elif isinstance(before, Break):
                x[index] = x[index - 1] + r("activ_space") - r("activ_space") // 2 + self._end()
            elif isinstance(slot, G) or isinstance(before, G):
                gate, column = (index, index - 1) if isinstance(slot, G) else (index - 1, index)
                step = 0
                for row, device in self.devices(gate).items():
                    if device:
                        if self.slots[column].tight:
                            space = -(-r("poly_space") // 2)
                        else:
                            space = self._gate_space(gate, column, row)
                        if row in self.slots[column].bare and device.w_nm > min(self._widths(column, row)):
                            # the wider device's diffusion ends at the bare column above the narrower one
                            space = max(space, r("activ_extension"))
                        step = max(step, space + device.l_nm // 2)
                x[index] = x[index - 1] + step
            else:
                raise LayoutError(f"{self.c.name}: two diffusion columns stand side by side at {index}")
            grid = self.c.grid
            x[index] = -(-x[index] // grid) * grid
        return x

    def shift(self, index, amount):
        """Move column index and every column right of it right by amount, to make room before it."""
        for i in range(index, len(self.slots)):
            self.x[i] += amount

    def align(self, index, pitch):
        """Move the island that holds column index right, by less than one pitch, until the column
        stands on a vertical track, so that a pin can sit on the column itself. The space before
        the island only grows, so every rule between islands still holds."""
        start = max((i + 1 for i in range(index) if isinstance(self.slots[i], Break)), default=0)
        shift = -self.x[index] % pitch
        for i in range(start, len(self.slots)):
            self.x[i] += shift
        return shift

    def edge_margin(self):
        """Activ to the cell's side: half the Activ space to a neighbour, and room for the pSD
        enclosure, since the cell's pSD stops a little past its side."""
        r, t = self.c.r, self.c.t
        return max(-(-r("activ_space") // 2), r("psd_pactiv_enclosure") - t.psd_side)

    def right(self):
        return self.x[-1] + self._end() + self.edge_margin()

    # drawing

    def _row_extent(self, row, width):
        t = self.c.t
        if row == "n":
            return t.nmos_bottom, t.nmos_bottom + width
        return t.pmos_top - width, t.pmos_top

    def _check_width(self, device):
        t, r = self.c.t, self.c.r
        room = (t.nmos_top - t.nmos_bottom) if device.kind == "nmos" else (t.pmos_top - t.pmos_bottom)
        if device.w_nm > room:
            raise self._refuse(device, f"{device.name} is {device.w_nm} nm wide; the row holds {room} nm")
        if device.w_nm < r("activ_width"):
            raise self._refuse(device, f"{device.name} is {device.w_nm} nm wide, "
                                       f"narrower than the least Activ width of {r('activ_width')} nm")
        if device.l_nm < r("poly_width"):
            raise self._refuse(device, f"{device.name} is shorter than the least gate length")
        self._check_grid(device)

    def _check_grid(self, device):
        grid = self.c.grid
        if device.w_nm % grid:
            raise self._refuse(device, f"{device.name} is {device.w_nm} nm wide, off the {grid} nm grid")
        if device.l_nm % (2 * grid):
            # a gate is centred on its column, so each half of it must lie on the grid
            raise self._refuse(device, f"{device.name} is {device.l_nm} nm long, not a multiple of {2 * grid} nm")

    def draw(self):
        for index, slot in enumerate(self.slots):
            if isinstance(slot, G):
                self._draw_gate(index)
        for group in self.folds:
            self.poly_bridge(group[0], group[-1], self.fold, gates=group)
        for index, slot in enumerate(self.slots):
            if isinstance(slot, D):
                for row in ROWS:
                    if getattr(slot, row) and row not in slot.bare:
                        self._draw_contacts(index, row)

    def _draw_gate(self, index):
        c, r = self.c, self.c.r
        xc = self.x[index]
        extents = {}
        for row, device in self.devices(index).items():
            if not device:
                continue
            y0, y1 = self._row_extent(row, device.w_nm)
            self.activ.append(c.rect("Activ", self.x[index - 1], y0, self.x[index + 1], y1))
            half = device.l_nm // 2
            c.rect("GatPoly", xc - half, y0 - r("poly_endcap"), xc - half + device.l_nm, y1 + r("poly_endcap"))
            extents[row] = (y0, y1, device.l_nm)
        if len(extents) == 2:
            width = min(extents["n"][2], extents["p"][2])
            c.rect("GatPoly", xc - width // 2, extents["n"][1], xc - width // 2 + width, extents["p"][0])
        elif self.fold is not None:
            # a finger or gate with one device reaches the poly at the fold height, which joins it to its net
            pad = r("cont_size") + 2 * r("cont_poly_enclosure")
            (row, (y0, y1, length)), = extents.items()
            low, high = (y1, self.fold + pad // 2) if row == "n" else (self.fold - pad // 2, y0)
            if high > low:
                self.extensions[index] = c.rect("GatPoly", xc - length // 2, low, xc - length // 2 + length, high)
        self.polys[index] = extents

    def _widths(self, index, row):
        widths = []
        for neighbour in (index - 1, index + 1):
            if 0 <= neighbour < len(self.slots) and isinstance(self.slots[neighbour], G):
                device = self.devices(neighbour)[row]
                if device:
                    widths.append(device.w_nm)
        return widths

    def _draw_contacts(self, index, row):
        c, r, t = self.c, self.c.r, self.c.t
        slot = self.slots[index]
        net = getattr(slot, row)
        widths = self._widths(index, row)
        if not widths:
            raise LayoutError(f"{c.name}: diffusion column {index} has a {row} net but no device beside it")
        size = r("cont_size")
        y0, y1 = self._row_extent(row, self.column_height(index, row))
        self.activ.append(c.rect("Activ", self.x[index] - self._end(), y0, self.x[index] + self._end(), y1))
        single = self.single_contact and not slot.full
        endcap = r("metal1_cont_endcap")
        bottoms = self._contact_bottoms(index, row)
        xc = self.x[index]
        boxes = [c.rect("Cont", xc - size // 2, b, xc - size // 2 + size, b + size) for b in bottoms]
        side = r("metal1_cont_enclosure")
        width = max(size + 2 * side, r("metal1_width"))
        if single:
            # a lone contact takes its endcaps on the sides, so that wires pass close above it
            box = boxes[0]
            head = c.m1(xc - size // 2 - endcap, box.y0, xc + size - size // 2 + endcap, box.y1)
            if net == "VSS" and row == "n":
                c.m1(xc - width // 2, 0, xc - width // 2 + width, box.y1)
            if net == "VDD" and row == "p":
                c.m1(xc - width // 2, box.y0, xc - width // 2 + width, t.height)
            self.strips[(index, row)] = head
            return
        bottom = min(b.y0 for b in boxes) - endcap
        top = max(b.y1 for b in boxes) + endcap
        if net == "VSS" and row == "n":
            bottom = 0
        if net == "VDD" and row == "p":
            top = t.height
        self.strips[(index, row)] = c.m1(xc - width // 2, bottom, xc - width // 2 + width, top)

    def _contact_bottoms(self, index, row):
        c, r = self.c, self.c.r
        size, space, enclosure = r("cont_size"), r("cont_space"), r("cont_activ_enclosure")
        y0, y1 = self._row_extent(row, self.column_height(index, row))
        low, high = y0 + enclosure, y1 - enclosure
        count = (high - low + space) // (size + space)
        if count < 1:
            raise LayoutError(f"{c.name}: no contact fits in diffusion column {index} ({row})")
        if self.single_contact and not self.slots[index].full:
            count = 1
        endcap = r("metal1_cont_endcap")
        bottoms = [low + k * (size + space) if row == "n" else high - size - k * (size + space) for k in range(count)]
        limit = self.limits.get((index, row))
        if limit is not None:
            bottoms = [b for b in bottoms if (b + size + endcap <= limit if row == "n" else b - endcap >= limit)]
            if not bottoms:
                raise LayoutError(f"{c.name}: no contact of diffusion column {index} ({row}) keeps clear of "
                                  f"y = {limit} nm")
        return bottoms

    def contact_extent(self, index, row):
        """The lowest and highest y of the Metal1 over the contacts of a diffusion column, before it is drawn."""
        bottoms = self._contact_bottoms(index, row)
        endcap = self.c.r("metal1_cont_endcap")
        return min(bottoms) - endcap, max(bottoms) + self.c.r("cont_size") + endcap

    def activ_extent(self, first, last, row):
        """The highest top of the NMOS Activ, or the lowest bottom of the PMOS Activ, from column first to
        column last, before it is drawn."""
        heights = []
        for index in range(first, last + 1):
            slot = self.slots[index]
            if isinstance(slot, G) and self.devices(index)[row]:
                heights.append(self.devices(index)[row].w_nm)
            elif isinstance(slot, D) and getattr(slot, row):
                heights.append(self.column_height(index, row))
        ends = [self._row_extent(row, height) for height in heights]
        return max(top for _, top in ends) if row == "n" else min(bottom for bottom, _ in ends)

    def strip(self, index, row):
        return self.strips[(index, row)]

    def through(self, index):
        """Metal1 joining the NMOS and PMOS contacts of a diffusion column."""
        n, p = self.strip(index, "n"), self.strip(index, "p")
        return self.c.m1(n.x0, n.y0, n.x1, p.y1)

    def reach(self, index, y):
        """Metal1 from the contacts of a diffusion column to height y: through the column where it has
        both rows, else from its one row."""
        rows = [row for row in ROWS if (index, row) in self.strips]
        if len(rows) == 2:
            return self.through(index)
        box = self.strip(index, rows[0])
        return self.c.m1(box.x0, min(box.y0, y), box.x1, max(box.y1, y))

    def reach_box(self, index, y):
        """The Metal1 that reach draws, before it is drawn."""
        boxes = [self.strip(index, row) for row in ROWS if (index, row) in self.strips]
        return Box(boxes[0].x0, min(min(b.y0 for b in boxes), y), boxes[0].x1, max(max(b.y1 for b in boxes), y))

    def copies_of(self, index):
        return sorted(copy for copy, original in self.copies.items() if original == index)

    def join_copies(self, index, y):
        """Metal1 at height y from each copy of diffusion column index, which folding drew, to the column."""
        for copy in self.copies_of(index):
            self.reach(copy, y)
            self.c.hwire(y, self.x[copy], self.x[index])

    def metal_boxes(self, reach=None, skip=()):
        """The Metal1 of the contacts of every diffusion column whose net is not in skip, with each column
        of reach carried to the height it maps to, before those joins are drawn."""
        boxes = [box for (index, row), box in self.strips.items() if getattr(self.slots[index], row) not in skip]
        for index, y in (reach or {}).items():
            if not {self.slots[index].n, self.slots[index].p} & set(skip):
                boxes.append(self.reach_box(index, y))
        return boxes

    def gate_contact(self, index, y, dx=0, across=False):
        """A poly contact on gate column index, at height y and dx off its centre; returns its Metal1,
        whose endcaps lie across the column when across is set, so that it is no taller than a wire."""
        c, r = self.c, self.c.r
        xc = self.x[index] + dx
        size = r("cont_size")
        poly = self.contact_poly(index, y, dx)
        for box in poly:
            c.box("GatPoly", box)
        self.meet(index, poly)
        c.box("Cont", around(xc, y, size, size))
        return c.box("Metal1", self.contact_metal(index, y, dx, across))

    def contact_poly(self, index, y, dx=0):
        """The poly of a gate contact on gate column index at height y and dx off its centre: its pad, and
        where it is off the gate, the poly that joins the two."""
        r = self.c.r
        xc = self.x[index] + dx
        pad = r("cont_size") + 2 * r("cont_poly_enclosure")
        boxes = [around(xc, y, pad, pad)]
        if dx:
            width = self._poly_width(index)
            gate = self.x[index]
            boxes.append(Box(min(gate - width // 2, xc), y - pad // 2, max(gate - width // 2 + width, xc),
                             y - pad // 2 + pad))
        return boxes

    def contact_metal(self, index, y, dx=0, across=False):
        """The Metal1 that gate_contact draws."""
        r = self.c.r
        size = r("cont_size")
        width, height = size + 2 * r("metal1_cont_enclosure"), size + 2 * r("metal1_cont_endcap")
        if across:
            width, height = height, width
        return around(self.x[index] + dx, y, width, height)

    def contact_dx(self, index, y, across=False, keep_off=()):
        """The shift nearest the gate's centre at which a poly contact at height y keeps the poly
        space to every other gate and contact, the Activ spaces to every diffusion, and the Metal1
        space to each x interval in keep_off; a LayoutError names the device when none does."""
        r, grid = self.c.r, self.c.grid
        size = r("cont_size")
        pad = size + 2 * r("cont_poly_enclosure")
        metal = size + 2 * r("metal1_cont_endcap") if across else max(size + 2 * r("metal1_cont_enclosure"),
                                                                        r("metal1_width"))
        own = self.x[index]
        width = self._poly_width(index)
        others = [box for gate, extents in self.polys.items() if gate != index
                  for box in self._gate_boxes(gate)] + [box for gate, box in self.pads if gate != index]

        reach = max(self.x[index + 1] - own, own - self.x[index - 1])
        for step in sorted(range(-reach // grid, reach // grid + 1), key=lambda k: (abs(k), k)):
            dx = step * grid
            xc = own + dx
            if not self.x[index - 1] < xc < self.x[index + 1]:
                continue
            poly = around(xc, y, pad, pad)
            if dx:
                poly = Box(min(own - width // 2, poly.x0), poly.y0, max(own - width // 2 + width, poly.x1), poly.y1)
            cont = around(xc, y, size, size)
            if not all(clear(poly, box, r("poly_space")) for box in others):
                continue
            if not all(clear(poly, box, r("poly_activ_space")) and clear(cont, box, r("poly_cont_activ_space"))
                       for box in self.activ):
                continue
            low, high = xc - metal // 2, xc - metal // 2 + metal
            if not all(high + r("metal1_space") <= x0 or x1 + r("metal1_space") <= low for x0, x1 in keep_off):
                continue
            return dx
        device = next(d for d in self.devices(index).values() if d)
        raise self._refuse(device, f"no room for the gate contact of {device.name} at y = {y} nm")

    def place_contact(self, index, y, across=False, keep_off=()):
        """A gate contact at height y where contact_dx finds room; returns its Metal1."""
        dx = self.contact_dx(index, y, across, keep_off)
        r = self.c.r
        pad = r("cont_size") + 2 * r("cont_poly_enclosure")
        self.pads.append((index, around(self.x[index] + dx, y, pad, pad)))
        return self.gate_contact(index, y, dx=dx, across=across)

    def _gate_boxes(self, index):
        boxes = []
        xc = self.x[index]
        for row, (y0, y1, length) in self.polys[index].items():
            boxes.append(Box(xc - length // 2, y0 - self.c.r("poly_endcap"), xc - length // 2 + length,
                             y1 + self.c.r("poly_endcap")))
        if len(self.polys[index]) == 2:
            n, p = self.polys[index]["n"], self.polys[index]["p"]
            width = min(n[2], p[2])
            boxes.append(Box(xc - width // 2, n[1], xc - width // 2 + width, p[0]))
        if index in self.extensions:
            boxes.append(self.extensions[index])
        return boxes

    def metal_half(self):
        """Half the width of a contact's Metal1 or of a strip, whichever is wider."""
        r = self.c.r
        return max(r("cont_size") // 2 + r("metal1_cont_enclosure"), r("metal1_width") // 2)

    def gate_length(self, index):
        """The longest gate of a gate column, which bounds its poly on either side."""
        return max(d.l_nm for d in self.devices(index).values() if d)

    def input_pin(self, net, index, y, side):
        """A pin on the vertical track beside gate column index, on the given side, joined to the
        gate by poly at height y, so that the pin keeps clear of the diffusion column there."""
        pitch = self.c.t.pitch_x
        grid_x = (self.x[index] // pitch + (side == "right")) * pitch
        self.gate_contact(index, y, dx=grid_x - self.x[index])
        return self.c.pin_pad(net, grid_x, y, width=self.c.pad_width_for_area())

    def clear_of_right(self, index):
        """The least shift left that keeps a gate contact's Metal1 clear of a strip in the next column."""
        r = self.c.r
        half = self.metal_half()
        limit = self.x[index + 1] - half - r("metal1_space") - half
        return min(0, limit - self.x[index])

    def _poly_width(self, index):
        return min(e[2] for e in self.polys[index].values())

    def poly_bridge(self, first, last, y, gates=None):
        """Poly joining two gate columns at height y, wide enough for a contact on it."""
        box = self.bridge_box(first, last, y)
        self.c.box("GatPoly", box)
        for index in range(first, last + 1):
            if index in self.polys:
                self.meet(index, [box])
        self.bridges.append((set(gates or (first, last)), box))
        return box

    def meet(self, index, boxes):
        """Carry the poly of a row of gate column index to any of boxes, poly of its own net, that it
        ends short of by less than the poly space, since the gap would be a notch. A row no wider than
        the poly between the rows ends on that poly, and is left as it is."""
        r = self.c.r
        space, endcap = r("poly_space"), r("poly_endcap")
        extents = self.polys[index]
        join = min(length for _, _, length in extents.values())
        xc = self.x[index]
        for row, (y0, y1, length) in extents.items():
            if len(extents) == 2 and length <= join:
                continue
            poly = Box(xc - length // 2, y0 - endcap, xc - length // 2 + length, y1 + endcap)
            for box in boxes:
                low, high = (poly.y1, box.y0) if row == "n" else (box.y1, poly.y0)
                if 0 < high - low < space and box.x0 < poly.x1 and poly.x0 < box.x1:
                    self.c.rect("GatPoly", poly.x0, low, poly.x1, high)
                    break

    def bridge_box(self, first, last, y):
        pad = self.c.r("cont_size") + 2 * self.c.r("cont_poly_enclosure")
        return Box(self.x[first], y - pad // 2, self.x[last], y - pad // 2 + pad)

    def keep_clear(self, index, row, y):
        """Draw only the contacts of diffusion column index whose Metal1 stays below y in the n row, or
        above y in the p row, so that a wire can pass there."""
        self.limits[(index, row)] = y

    # clearances of shapes still to be drawn

    def poly_clear(self, boxes, own=(), extra=()):
        """Whether poly drawn as boxes, which join one another, keeps the poly space to the gates, bridges
        and gate contacts of other nets, and to those of the gate columns in own unless it joins them.
        extra adds shapes still to be drawn, each with the gate columns of its net."""
        space = self.c.r("poly_space")
        shapes = [({gate}, self._gate_boxes(gate)) for gate in self.polys]
        shapes += [(gates, [other]) for gates, other in self.bridges + [({g}, b) for g, b in self.pads] + list(extra)]
        for gates, others in shapes:
            if gates & set(own) and any(touch(box, other) for box in boxes for other in others):
                continue
            if not all(clear(box, other, space) for box in boxes for other in others):
                return False
        return True

    def activ_clear(self, poly, cont=None):
        """Whether poly at poly, and a contact on it at cont, keep their spaces to every diffusion."""
        r = self.c.r
        return all(clear(poly, box, r("poly_activ_space")) and
                   (cont is None or clear(cont, box, r("poly_cont_activ_space"))) for box in self.activ)
