import re

import klayout.db as db

from . import cdl
from .cells import SUPPLIES
from .rules import RuleTable

GENERATOR = "umpire_adders.lef"
ROUTING_LAYERS = ("Metal1", "Metal2")


class LefError(Exception):
    pass


def _um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def read_cell(path, name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"cannot read {path}: {error}") from None
    if not layout.has_cell(name):
        raise LefError(f"{path} has no cell {name}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LefError(f"{path} has a database unit of {layout.dbu} um, not 1 nm")
    return layout, layout.cell(name)


def region(layout, cell, gds):
    index = layout.find_layer(*gds)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, gds):
    index = layout.find_layer(*gds)
    found = []
    if index is None:
        return found
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.append((shape.text.string, shape.text.x, shape.text.y))
    return found


def rectangles(polygon):
    boxes = []
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        if not piece.is_box():
            raise LefError(f"a shape at {piece.bbox()} is not rectilinear")
        boxes.append(piece.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def abstract(gds_path, schematic, cell, table=None):
    """The LEF macro of one cell, with every Metal1 piece under its pin or under OBS."""
    table = table or RuleTable.load()
    layout, top = read_cell(gds_path, cell.name)
    boundary = region(layout, top, table.layer("prBoundary"))
    if boundary.count() != 1 or not boundary[0].is_box():
        raise LefError(f"{cell.name} has no single rectangular prBoundary")
    outline = boundary[0].bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{cell.name}: the prBoundary does not start at the origin")

    metal = region(layout, top, table.layer("Metal1"))
    texts = labels(layout, top, table.layer("Metal1_text"))
    owner = {}
    for index, polygon in enumerate(metal.each()):
        for net, x, y in texts:
            if polygon.inside(db.Point(x, y)):
                if index in owner and owner[index] != net:
                    raise LefError(f"{cell.name}: one piece of Metal1 carries both {owner[index]} and {net}")
                owner[index] = net
    pieces = list(metal.each())
    ports = [p for p in schematic.ports]
    if sorted(ports) != sorted(cell.ports):
        raise LefError(f"{cell.name}: the schematic's ports {ports} are not the cell's {list(cell.ports)}")
    for net in ports:
        if net not in owner.values():
            raise LefError(f"{cell.name}: no labelled Metal1 for port {net}")

    lines = [f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {_um(outline.width())} BY {_um(outline.height())} ;", "  SYMMETRY X Y ;",
             "  SITE CoreSite ;"]
    for net in ports:
        if net in SUPPLIES:
            direction, use = "INOUT", "POWER" if net == "VDD" else "GROUND"
        elif net in cell.inputs:
            direction, use = "INPUT", "SIGNAL"
        else:
            direction, use = "OUTPUT", "SIGNAL"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if net in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        if net in cell.inputs:
            area = sum(d.w_nm * d.l_nm for d in schematic.devices.values() if d.gate == net)
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {area / 1e6:.4f} LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for index, polygon in enumerate(pieces):
            if owner.get(index) == net:
                for b in rectangles(polygon):
                    lines.append(f"        RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;")
        lines += ["    END", f"  END {net}"]
    obstructions = []
    for index, polygon in enumerate(pieces):
        if owner.get(index) not in ports:
            obstructions += rectangles(polygon)
    other = region(layout, top, table.layer("Metal2"))
    if obstructions or not other.is_empty():
        lines += ["  OBS"]
        if obstructions:
            lines.append("    LAYER Metal1 ;")
            for b in obstructions:
                lines.append(f"      RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;")
        if not other.is_empty():
            lines.append("    LAYER Metal2 ;")
            for polygon in other.each():
                for b in rectangles(polygon):
                    lines.append(f"      RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;")
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return lines


def render(gds_path, schematic, cell, table=None):
    body = abstract(gds_path, schematic, cell, table)
    header = [f"# Generated by {GENERATOR} from the layout of {cell.name}; do not edit.",
              "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    return "\n".join(header + body + ["", "END LIBRARY", ""])


def read_pins(text, macro):
    """Pin name -> list of Metal1 rectangles in nanometres, from a LEF macro."""
    body = re.search(rf"^MACRO\s+{macro}\s*$(.*?)^END\s+{macro}\s*$", text, re.S | re.M)
    if not body:
        raise LefError(f"no MACRO {macro} in the LEF")
    pins = {}
    for name, block in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body.group(1), re.S | re.M):
        rects = []
        layer = None
        for line in block.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                if len(words) != 6 or words[5] != ";":
                    raise LefError(f"{macro}: cannot read {line.strip()!r} in pin {name}")
                if layer == "Metal1":
                    rects.append(tuple(round(float(v) * 1000) for v in words[1:5]))
        pins[name] = rects
    return pins


def macro_size(text, macro):
    """The SIZE of a MACRO, in um."""
    size = re.search(rf"^MACRO\s+{re.escape(macro)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;",
                     text, re.S | re.M)
    if not size:
        raise LefError(f"no SIZE for MACRO {macro} in the LEF")
    return float(size.group(1)), float(size.group(2))


def access_problems(text, macro, template, table):
    """Signal pins that cover no pin-grid crossing with room for a Via1 landing."""
    r = table.nm
    short = r("via1_size") + 2 * r("via1_metal1_enclosure")
    long = r("via1_size") + 2 * r("via1_metal1_endcap")
    width = round(macro_size(text, macro)[0] * 1000)
    problems = []
    for name, rects in read_pins(text, macro).items():
        if name in SUPPLIES:
            continue
        if not rects:
            problems.append(f"{macro}/{name}: no Metal1")
            continue
        shape = db.Region([db.Box(*rect) for rect in rects]).merged()
        reached = False
        for x in range(0, width + 1, template.pitch_x):
            for y in range(0, template.height + 1, template.pitch_y):
                for w, h in ((short, long), (long, short)):
                    landing = db.Region(db.Box(x - w // 2, y - h // 2, x - w // 2 + w, y - h // 2 + h))
                    if (landing - shape).is_empty():
                        reached = True
        if not reached:
            problems.append(f"{macro}/{name}: no track crossing with room for a Via1 landing")
    return problems
