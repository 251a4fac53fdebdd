import re
from dataclasses import dataclass
from functools import lru_cache

import gdstk

from .rules import RuleError, RuleTable, deck_dir, kit_root

REFERENCE_CELL = "sg13g2_inv_1"


class TemplateError(RuleError):
    pass


def stdcell_dir():
    return kit_root() / "libs.ref" / "sg13g2_stdcell"


def _read(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise TemplateError(f"the kit has no {path}") from None


def lef_site(text, site="CoreSite"):
    found = re.search(rf"SITE\s+{site}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not found:
        raise TemplateError(f"no SITE {site} with a SIZE in the kit's LEF")
    return float(found.group(1)), float(found.group(2))


def lef_layer_pitch(text, layer):
    found = re.search(rf"LAYER\s+{layer}\s*\n(.*?)END\s+{layer}", text, re.S)
    pitch = found and re.search(r"PITCH\s+([\d.]+)", found.group(1))
    if not pitch:
        raise TemplateError(f"no PITCH for {layer} in the kit's technology LEF")
    return float(pitch.group(1))


def lef_pin_rects(text, macro, pin):
    body = re.search(rf"MACRO\s+{macro}\s*\n(.*?)END\s+{macro}\b", text, re.S)
    if not body:
        raise TemplateError(f"no MACRO {macro} in the kit's LEF")
    block = re.search(rf"PIN\s+{pin}\s*\n(.*?)END\s+{pin}\b", body.group(1), re.S)
    if not block:
        raise TemplateError(f"no PIN {pin} in MACRO {macro}")
    return [tuple(map(float, r)) for r in
            re.findall(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;", block.group(1))]


def gds_boxes(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return boxes


@lru_cache(maxsize=1)
def kit_cells():
    path = stdcell_dir() / "gds" / "sg13g2_stdcell.gds"
    if not path.exists():
        raise TemplateError(f"the kit has no {path}")
    return {c.name: c for c in gdstk.read_gds(str(path)).cells}


@lru_cache(maxsize=1)
def kit_reading(table_path=None):
    """The numbers of the row template as the kit's own views give them."""
    table = RuleTable.load(table_path) if table_path else RuleTable.load()
    lef = _read(stdcell_dir() / "lef" / "sg13g2_stdcell.lef")
    tech = _read(stdcell_dir() / "lef" / "sg13g2_tech.lef")
    cells = kit_cells()
    if REFERENCE_CELL not in cells:
        raise TemplateError(f"no {REFERENCE_CELL} in the kit's GDS")
    cell = cells[REFERENCE_CELL]

    width, height = lef_site(lef)
    macro_width = float(re.search(rf"MACRO\s+{REFERENCE_CELL}\b.*?SIZE\s+([\d.]+)", lef, re.S).group(1))
    reading = {"cell_height": height, "site_width": width}

    def full_width_rail(pin):
        rails = [r for r in lef_pin_rects(lef, REFERENCE_CELL, pin)
                 if r[0] == 0 and abs(r[2] - macro_width) < 1e-6]
        if len(rails) != 1:
            raise TemplateError(f"{REFERENCE_CELL} has no single full-width {pin} rail")
        return rails[0]

    vss, vdd = full_width_rail("VSS"), full_width_rail("VDD")
    if abs((vss[3] - vss[1]) - (vdd[3] - vdd[1])) > 1e-6 or abs(vss[1] + vss[3]) > 1e-6 \
            or abs(vdd[1] + vdd[3] - 2 * height) > 1e-6:
        raise TemplateError("the kit's rails are not equal and centred on the cell's edges")
    reading["rail_width"] = round(vss[3] - vss[1], 4)

    taps = [b for b in gds_boxes(cell, table.layer("Activ")) if b[0] <= 0 and b[1] < 0 < b[3]]
    if len(taps) != 1:
        raise TemplateError(f"{REFERENCE_CELL} has no single Activ strip under VSS")
    reading["tap_height"] = round(taps[0][3] - taps[0][1], 4)
    tap_conts = [b for b in gds_boxes(cell, table.layer("Cont")) if b[1] < 0 < b[3]]
    if not tap_conts:
        raise TemplateError(f"{REFERENCE_CELL} has no Cont on its VSS tap")
    reading["tap_cont_offset"] = min(b[0] for b in tap_conts)

    psd = gds_boxes(cell, table.layer("pSD"))
    tap_psd = [b for b in psd if b[1] < 0 < b[3]]
    pmos_psd = [b for b in psd if b[1] > 0]
    if len(tap_psd) != 1 or len(pmos_psd) != 1:
        raise TemplateError(f"{REFERENCE_CELL} does not have one pSD over the VSS tap and one over the PMOS")
    reading["tap_psd_half_height"] = tap_psd[0][3]
    reading["psd_side_extension"] = -tap_psd[0][0]
    reading["psd_pmos_bottom"], reading["psd_pmos_top"] = pmos_psd[0][1], pmos_psd[0][3]

    nwell = gds_boxes(cell, table.layer("NWell"))
    if len(nwell) != 1:
        raise TemplateError(f"{REFERENCE_CELL} has no single NWell")
    reading["nwell_bottom"], reading["nwell_top"] = nwell[0][1], nwell[0][3]
    reading["nwell_side_extension"] = -nwell[0][0]

    boundary = gds_boxes(cell, table.layer("prBoundary"))
    if boundary != [(0, 0, macro_width, height)]:
        raise TemplateError(f"the prBoundary of {REFERENCE_CELL} is not its outline")

    reading["pin_pitch_x"] = lef_layer_pitch(tech, "Metal2")
    reading["pin_pitch_y"] = lef_layer_pitch(tech, "Metal1")
    return reading


def disagreements(table, reading):
    problems = []
    for name, value in table.template.items():
        if name not in reading:
            problems.append(f"template.{name}: no reading of the kit confirms it")
        elif abs(reading[name] - value) > 1e-6:
            problems.append(f"template.{name}: {value} in the table, {reading[name]} in the kit")
    for name in reading:
        if name not in table.template:
            problems.append(f"template.{name}: missing from the table")
    return problems


def layer_disagreements(table, definitions=None):
    """Layers of the table that the deck's layer definitions or the reference cell do not bear out."""
    path = definitions or deck_dir() / "rule_decks" / "layers_def.drc"
    text = _read(path)
    found = {name: (int(number), int(datatype)) for name, number, datatype in
             re.findall(r"^(\w+)\s*=\s*(?:get_polygons|labels|polygons)\((\d+),\s*(\d+)\)", text, re.M)}
    problems = []
    for name, entry in table.data.get("layer", {}).items():
        gds = tuple(entry.get("gds", ()))
        if "deck" in entry:
            if entry["deck"] not in found:
                problems.append(f"layer.{name}: the deck defines no layer {entry['deck']}")
            elif found[entry["deck"]] != gds:
                problems.append(f"layer.{name}: {gds} in the table, {found[entry['deck']]} in the deck")
        elif "kit_cell" in entry:
            cell = kit_cells().get(entry["kit_cell"])
            if cell is None or not gds_boxes(cell, gds):
                problems.append(f"layer.{name}: {entry['kit_cell']} has no shape on {gds}")
        else:
            problems.append(f"layer.{name}: neither a deck layer nor a kit cell confirms it")
    return problems


@dataclass(frozen=True)
class Template:
    """The row template in nanometres, with the device rows that follow from it and the rules."""

    height: int
    site: int
    rail_half: int
    tap_half: int
    tap_cont_offset: int
    tap_psd_half: int
    psd_side: int
    nwell_bottom: int
    nwell_top: int
    nwell_side: int
    psd_pmos_bottom: int
    psd_pmos_top: int
    pitch_x: int
    pitch_y: int
    nmos_bottom: int
    nmos_top: int
    pmos_bottom: int
    pmos_top: int
    signal_bottom: int
    signal_top: int

    def tracks(self):
        """Horizontal pin tracks that a signal wire of minimum width can use."""
        return [y for y in range(self.pitch_y, self.height, self.pitch_y)
                if self.signal_bottom <= y <= self.signal_top]


def build(table, confirm=True):
    if confirm:
        problems = disagreements(table, kit_reading(str(table.path)))
        if problems:
            raise TemplateError("the row template disagrees with the kit: " + "; ".join(problems))
    t = table.tnm
    r = table.nm
    rail_half = t("rail_width") // 2
    half_wire = r("metal1_width") // 2
    return Template(
        height=t("cell_height"),
        site=t("site_width"),
        rail_half=rail_half,
        tap_half=t("tap_height") // 2,
        tap_cont_offset=t("tap_cont_offset"),
        tap_psd_half=t("tap_psd_half_height"),
        psd_side=t("psd_side_extension"),
        nwell_bottom=t("nwell_bottom"),
        nwell_top=t("nwell_top"),
        nwell_side=t("nwell_side_extension"),
        psd_pmos_bottom=t("psd_pmos_bottom"),
        psd_pmos_top=t("psd_pmos_top"),
        pitch_x=t("pin_pitch_x"),
        pitch_y=t("pin_pitch_y"),
        nmos_bottom=t("tap_psd_half_height") + r("psd_ngate_space"),
        nmos_top=min(t("nwell_bottom") - r("nwell_nactiv_space"), t("psd_pmos_bottom") - r("psd_ngate_space")),
        pmos_bottom=max(t("nwell_bottom") + r("nwell_pactiv_enclosure"), t("psd_pmos_bottom") + r("psd_pgate_enclosure")),
        pmos_top=t("psd_pmos_top") - r("psd_pgate_enclosure"),
        signal_bottom=rail_half + r("metal1_space") + half_wire,
        signal_top=t("cell_height") - rail_half - r("metal1_space") - half_wire,
    )


def load(confirm=True):
    return build(RuleTable.load(), confirm)
