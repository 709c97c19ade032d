# ==============================================================================
# template.py                     row template measured from the kit inverter
# ==============================================================================

import argparse
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from fractions import Fraction

import klayout.db as db

REFERENCE_CELL = "sg13g2_inv_1"

GENERATOR = ("cellsynth/template.py: python3 -m cellsynth.template "
             "--kit $PDK_ROOT/ihp-sg13g2 --out tech/row_template.json")

KIT_GDS        = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_LEF        = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_TECH_LEF   = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_LAYER_PROP = "libs.tech/klayout/tech/sg13g2.lyp"
KIT_LAYER_MAP  = "libs.tech/klayout/tech/sg13g2.map"

# Layer roles and the kit's layer property names that give their numbers
LAYER_NAMES = {
    "activ":       "Activ.drawing",
    "gatpoly":     "GatPoly.drawing",
    "cont":        "Cont.drawing",
    "metal1":      "Metal1.drawing",
    "metal1_pin":  "Metal1.pin",
    "metal1_text": "Metal1.text",
    "via1":        "Via1.drawing",
    "metal2":      "Metal2.drawing",
    "psd":         "pSD.drawing",
    "nwell":       "NWell.drawing",
    "boundary":    "prBoundary.boundary",
}

TAP_CELL_PATTERN = r"tap|tie|well"

TAP_POLICY = ("Every cell carries its own ptap and ntap stripes under its rails, "
              "so rows need no tap cell.")

REQUIRED_KEYS = [
    "generator", "reference_cell", "layers", "manufacturing_grid",
    "cell.height", "cell.width", "cell.width_sites", "cell.site.name", "cell.site.width",
    "cell.boundary_layer",
    "rails.VSS.center_y", "rails.VSS.width", "rails.VDD.center_y", "rails.VDD.width",
    "metal1.drawing_datatype", "metal1.pin_datatype", "metal1.text_datatype",
    "pin_grid.pitch", "pin_grid.offset", "pins",
    "nwell.bottom", "nwell.top", "nwell.extension_left", "nwell.extension_right",
    "psd.ptap.bottom", "psd.ptap.top", "psd.pmos.bottom", "psd.pmos.top",
    "taps.ptap.activ_bottom", "taps.ptap.activ_top", "taps.ptap.cont_size",
    "taps.ptap.cont_pitch_x", "taps.ptap.cont_offset_x",
    "taps.ntap.activ_bottom", "taps.ntap.activ_top", "taps.ntap.cont_size",
    "taps.ntap.cont_pitch_x", "taps.ntap.cont_offset_x",
    "devices.nmos_activ.bottom", "devices.nmos_activ.top",
    "devices.pmos_activ.bottom", "devices.pmos_activ.top",
    "devices.gate_poly.bottom", "devices.gate_poly.top",
    "tap_policy",
]


class TemplateError(Exception):
    """Measurement or template file that cannot be trusted."""


# --- kit layer map ------------------------------------------------------------

def read_layer_properties(path):
    """Map layer property names of a KLayout .lyp file to (layer, datatype)."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise TemplateError(f"cannot read layer properties {path}: {error}") from error
    numbers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if match:
            numbers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    return numbers


def read_metal1_map(path):
    """Metal1 drawing, pin and text numbers from an EDI stream layer map."""
    try:
        lines = open(path, encoding="utf-8").read().splitlines()
    except OSError as error:
        raise TemplateError(f"cannot read layer map {path}: {error}") from error
    found = {}
    for line in lines:
        fields = line.split()
        if len(fields) != 4 or line.startswith("#"):
            continue
        name, purposes, layer, datatype = fields
        purposes = purposes.split(",")
        if name == "Metal1" and "NET" in purposes:
            found["metal1"] = (int(layer), int(datatype))
        elif name == "Metal1" and purposes == ["PIN", "LEFPIN"]:
            found["metal1_pin"] = (int(layer), int(datatype))
        elif name == "NAME" and purposes == ["Metal1/PIN"]:
            found["metal1_text"] = (int(layer), int(datatype))
    return found


def kit_layers(layer_properties_path, layer_map_path):
    """Layer numbers by role, from the .lyp and checked against the .map."""
    properties = read_layer_properties(layer_properties_path)
    layers = {}
    for role, name in LAYER_NAMES.items():
        if name not in properties:
            raise TemplateError(f"layer {name} missing from {layer_properties_path}")
        layers[role] = {"name": name, "layer": properties[name][0],
                        "datatype": properties[name][1]}

    stream_map = read_metal1_map(layer_map_path)
    for role in ("metal1", "metal1_pin", "metal1_text"):
        mapped = stream_map.get(role)
        listed = (layers[role]["layer"], layers[role]["datatype"])
        if mapped is None:
            raise TemplateError(f"{LAYER_NAMES[role]} missing from {layer_map_path}")
        if mapped != listed:
            raise TemplateError(
                f"{LAYER_NAMES[role]} is {listed[0]}/{listed[1]} in {layer_properties_path} "
                f"but {mapped[0]}/{mapped[1]} in {layer_map_path}")
    return layers


# --- LEF ----------------------------------------------------------------------

def _number(text, path, line_number):
    try:
        return Fraction(text)
    except ValueError as error:
        raise TemplateError(f"{path}:{line_number}: not a number: {text}") from error


def read_lef(path):
    """Sites, macros and manufacturing grid of one LEF file."""
    try:
        lines = open(path, encoding="utf-8").read().splitlines()
    except OSError as error:
        raise TemplateError(f"cannot read LEF {path}: {error}") from error

    lef = {"sites": {}, "macros": {}, "grid": None}
    stack = []
    for line_number, raw in enumerate(lines, 1):
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        keyword = words[0]
        where = stack[-1][0] if stack else None

        # block ends
        if keyword == "END" and stack:
            if len(words) > 1 and words[1] != stack[-1][1]:
                if stack[-1][0] in ("SITE", "MACRO", "PIN"):
                    raise TemplateError(
                        f"{path}:{line_number}: END {words[1]} closes {stack[-1][0]} "
                        f"{stack[-1][1]}")
            stack.pop()
            continue

        # top level
        if where is None:
            if keyword == "MANUFACTURINGGRID":
                lef["grid"] = _number(words[1], path, line_number)
            elif keyword == "SITE" and len(words) == 2:
                lef["sites"][words[1]] = {"size": None}
                stack.append(("SITE", words[1]))
            elif keyword == "MACRO" and len(words) == 2:
                lef["macros"][words[1]] = {"size": None, "site": None, "pins": {}}
                stack.append(("MACRO", words[1]))
            elif ";" not in words and keyword != "END":
                stack.append((keyword, words[1] if len(words) > 1 else keyword))
            continue

        # site body
        if where == "SITE":
            if keyword == "SIZE":
                lef["sites"][stack[-1][1]]["size"] = _size(words, path, line_number)
            continue

        # macro body
        if where == "MACRO":
            macro = lef["macros"][stack[-1][1]]
            if keyword == "SIZE":
                macro["size"] = _size(words, path, line_number)
            elif keyword == "SITE":
                macro["site"] = words[1]
            elif keyword == "PIN":
                macro["pins"][words[1]] = {"direction": None, "use": None, "rects": []}
                stack.append(("PIN", words[1]))
            elif keyword == "OBS":
                stack.append(("OBS", "OBS"))
            continue

        if where == "PIN":
            pin = lef["macros"][stack[-2][1]]["pins"][stack[-1][1]]
            if keyword == "DIRECTION":
                pin["direction"] = words[1]
            elif keyword == "USE":
                pin["use"] = words[1]
            elif keyword == "PORT":
                stack.append(("PORT", None))
            continue

        if where == "PORT":
            pin = lef["macros"][stack[-3][1]]["pins"][stack[-2][1]]
            if keyword == "LAYER":
                stack[-1] = ("PORT", words[1])
            elif keyword == "RECT":
                values = [word for word in words[1:] if word != ";"]
                if len(values) != 4:
                    raise TemplateError(f"{path}:{line_number}: cannot parse RECT: {raw.strip()}")
                numbers = [_number(value, path, line_number) for value in values]
                pin["rects"].append((stack[-1][1],) + _ordered(numbers))
            continue

    if stack:
        raise TemplateError(f"{path}: {stack[-1][0]} {stack[-1][1]} is never closed")
    return lef


def _size(words, path, line_number):
    if len(words) < 4 or words[2] != "BY":
        raise TemplateError(f"{path}:{line_number}: cannot parse SIZE: {' '.join(words)}")
    return (_number(words[1], path, line_number), _number(words[3], path, line_number))


def _ordered(numbers):
    x1, y1, x2, y2 = numbers
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


# --- GDS geometry helpers -----------------------------------------------------

class Cell:
    """One GDS cell with its shapes read per layer role."""

    def __init__(self, gds_path, cell_name, layers):
        if not os.path.isfile(gds_path):
            raise TemplateError(f"GDS file {gds_path} not found")
        self.layout = db.Layout()
        try:
            self.layout.read(gds_path)
        except RuntimeError as error:
            raise TemplateError(f"cannot read GDS {gds_path}: {error}") from error
        if not self.layout.has_cell(cell_name):
            raise TemplateError(f"cell {cell_name} not found in {gds_path}")
        self.cell = self.layout.cell(cell_name)
        self.name = cell_name
        self.path = gds_path
        self.units = round(1 / self.layout.dbu)
        self.layers = layers

    def index(self, role):
        info = self.layers[role]
        return self.layout.find_layer(info["layer"], info["datatype"])

    def region(self, role):
        index = self.index(role)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def texts(self, role):
        index = self.index(role)
        if index is None:
            return []
        found = []
        iterator = self.cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                found.append(shape.text.transformed(iterator.trans()))
            iterator.next()
        return found

    def um(self, value):
        return float(Fraction(value) / self.units)

    def fraction(self, value):
        return Fraction(value) / self.units

    def layer_text(self, role):
        info = self.layers[role]
        return f"{info['layer']}/{info['datatype']}"


def _rectangles(cell, role):
    boxes = []
    for polygon in cell.region(role).each():
        if not polygon.is_box():
            raise TemplateError(
                f"{cell.layers[role]['name']} ({cell.layer_text(role)}) in {cell.name} is not "
                f"a set of rectangles: {polygon}")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def _full_width_stripes(region, boundary):
    """Y ranges over which the region covers the whole boundary width."""
    edges = sorted({y for edge in region.edges().each() for y in (edge.p1.y, edge.p2.y)})
    stripes = []
    for low, high in zip(edges, edges[1:]):
        band = db.Region(db.Box(boundary.left, low, boundary.right, high))
        if (band - region).is_empty():
            if stripes and stripes[-1][1] == low:
                stripes[-1][1] = high
            else:
                stripes.append([low, high])
    return stripes


# --- measuring the cell -------------------------------------------------------

def _boundary(cell):
    boxes = _rectangles(cell, "boundary")
    if len(boxes) != 1:
        raise TemplateError(
            f"{cell.name} in {cell.path} has {len(boxes)} boundary shapes on "
            f"{cell.layer_text('boundary')}, expected one")
    return boxes[0]


def _labels(cell):
    pins = _rectangles(cell, "metal1_pin")
    labels = {}
    for text in cell.texts("metal1_text"):
        position = text.trans.disp
        point = db.Point(position.x, position.y)
        holders = [box for box in pins if box.contains(point)]
        if not holders:
            raise TemplateError(
                f"label {text.string} at ({cell.um(point.x)}, {cell.um(point.y)}) in {cell.name} "
                f"lies outside every Metal1 pin shape ({cell.layer_text('metal1_pin')})")
        labels.setdefault(text.string, {"boxes": [], "size": text.size})
        for box in holders:
            if box not in labels[text.string]["boxes"]:
                labels[text.string]["boxes"].append(box)
    if not labels:
        raise TemplateError(
            f"{cell.name} has no pin labels on {cell.layer_text('metal1_text')}")
    return labels


def _rail(cell, boundary, metal1, edge_y, edge_name):
    for low, high in _full_width_stripes(metal1, boundary):
        if low <= edge_y <= high and low < high:
            inside = metal1 & db.Region(db.Box(boundary.left - 10 * cell.units, low,
                                               boundary.right + 10 * cell.units, high))
            return db.Box(inside.bbox().left, low, inside.bbox().right, high)
    raise TemplateError(
        f"no Metal1 ({cell.layer_text('metal1')}) stripe in {cell.name} spans the full cell "
        f"width ({cell.um(boundary.left)} to {cell.um(boundary.right)}) across the {edge_name} "
        f"boundary y = {cell.um(edge_y)}")


def _rail_net(cell, labels, rail, edge_name):
    nets = sorted(name for name, label in labels.items()
                  if any(box.overlaps(rail) for box in label["boxes"]))
    if len(nets) != 1:
        raise TemplateError(
            f"the {edge_name} rail of {cell.name} carries pin labels {nets or 'none'}, "
            f"expected exactly one")
    return nets[0]


def _y_range(cell, box):
    return {"bottom": cell.um(box.bottom), "top": cell.um(box.top)}


def _extension(cell, box, boundary):
    return {"extension_left": cell.um(boundary.left - box.left),
            "extension_right": cell.um(box.right - boundary.right)}


def _contacts(cell, activ_box, label):
    contacts = [box for box in _rectangles(cell, "cont") if activ_box.contains(box.center())]
    if not contacts:
        raise TemplateError(f"{cell.name} has no contacts on its {label} stripe")
    sizes = {(box.width(), box.height()) for box in contacts}
    if len(sizes) != 1 or contacts[0].width() != contacts[0].height():
        raise TemplateError(f"{label} contacts of {cell.name} are not one square size: {sorted(sizes)}")
    rows = {box.center().y for box in contacts}
    if len(rows) != 1:
        raise TemplateError(f"{label} contacts of {cell.name} are not in one row")
    centres = sorted(Fraction(box.left + box.right, 2) for box in contacts)
    steps = {high - low for low, high in zip(centres, centres[1:])}
    if len(steps) > 1:
        raise TemplateError(
            f"{label} contacts of {cell.name} are not evenly spaced: steps "
            f"{sorted(float(step / cell.units) for step in steps)}")
    return contacts, centres, (steps.pop() if steps else None)


def pin_grid(centres, pitch, grid):
    """Grid offset that brings the pin centres nearest, and each centre's distance off it."""
    def deviation(centre, offset):
        remainder = (centre - offset) % pitch
        return remainder if remainder <= pitch / 2 else remainder - pitch

    candidates = []
    steps = int(pitch / grid)
    for step in range(steps):
        offset = step * grid
        deviations = [deviation(centre, offset) for centre in centres]
        candidates.append((max(abs(value) for value in deviations),
                           sum(abs(value) for value in deviations), offset))
    best = min(candidates)[2]
    return best, [deviation(centre, best) for centre in centres]


def measure_cell(gds_path, lef_paths, layers, cell_name=REFERENCE_CELL):
    """Measure the reference cell in GDS and LEF, cross-checked, as a template dict."""
    cell = Cell(gds_path, cell_name, layers)
    lefs = [read_lef(path) for path in lef_paths]

    # LEF macro and site
    macros = [lef["macros"][cell_name] for lef in lefs if cell_name in lef["macros"]]
    if not macros:
        raise TemplateError(f"macro {cell_name} not found in {', '.join(lef_paths)}")
    macro = macros[0]
    sites = {name: site for lef in lefs for name, site in lef["sites"].items()}
    if macro["site"] not in sites:
        raise TemplateError(f"site {macro['site']} of {cell_name} is not defined in "
                            f"{', '.join(lef_paths)}")
    site_width, site_height = sites[macro["site"]]["size"]
    grids = [lef["grid"] for lef in lefs if lef["grid"] is not None]
    if not grids:
        raise TemplateError(f"no MANUFACTURINGGRID in {', '.join(lef_paths)}")
    grid = grids[0]

    # boundary and size
    boundary = _boundary(cell)
    width, height = cell.fraction(boundary.width()), cell.fraction(boundary.height())
    if (width, height) != macro["size"]:
        raise TemplateError(
            f"size of {cell_name} disagrees: GDS boundary {float(width)} x {float(height)}, "
            f"LEF SIZE {float(macro['size'][0])} x {float(macro['size'][1])}")
    if height != site_height:
        raise TemplateError(f"cell height {float(height)} differs from site height "
                            f"{float(site_height)}")
    if width % site_width:
        raise TemplateError(f"cell width {float(width)} is not a whole number of sites "
                            f"of {float(site_width)}")

    # rails
    metal1 = cell.region("metal1")
    labels = _labels(cell)
    rails = {}
    rail_boxes = {}
    for edge_name, edge_y in (("bottom", boundary.bottom), ("top", boundary.top)):
        box = _rail(cell, boundary, metal1, edge_y, edge_name)
        net = _rail_net(cell, labels, box, edge_name)
        rail_boxes[net] = box
        rails[net] = {
            "edge": edge_name,
            "center_y": cell.um(Fraction(box.bottom + box.top, 2)),
            "width": cell.um(box.height()),
            "bottom": cell.um(box.bottom),
            "top": cell.um(box.top),
            "x_min": cell.um(box.left),
            "x_max": cell.um(box.right),
            "spans_cell_width": box.left <= boundary.left and box.right >= boundary.right,
        }

    # rails against LEF
    for net, rail in rails.items():
        pin = macro["pins"].get(net)
        expected_use = "GROUND" if rail["edge"] == "bottom" else "POWER"
        if pin is None:
            raise TemplateError(f"rail {net} of {cell_name} has no LEF pin")
        if pin["use"] != expected_use:
            raise TemplateError(
                f"rail {net} of {cell_name} runs along the {rail['edge']} edge in the GDS "
                f"(USE {expected_use} expected) but the LEF says USE {pin['use']}")
        box = rail_boxes[net]
        wanted = ("Metal1", cell.fraction(box.left), cell.fraction(box.bottom),
                  cell.fraction(box.right), cell.fraction(box.top))
        if wanted not in pin["rects"]:
            raise TemplateError(
                f"rail {net} of {cell_name} disagrees: GDS stripe "
                f"{_rect_text(wanted)}, LEF rects {', '.join(_rect_text(r) for r in pin['rects'])}")
        rail["use"] = pin["use"]

    # signal pins
    gds_signals = sorted(name for name in labels if name not in rails)
    lef_signals = sorted(name for name, pin in macro["pins"].items() if pin["use"] == "SIGNAL")
    if gds_signals != lef_signals:
        raise TemplateError(f"signal pins of {cell_name} disagree: GDS labels {gds_signals}, "
                            f"LEF pins {lef_signals}")
    pins = {}
    centres = []
    for name in gds_signals:
        boxes = sorted(labels[name]["boxes"], key=lambda box: (box.left, box.bottom))
        gds_rects = sorted(("Metal1", cell.fraction(box.left), cell.fraction(box.bottom),
                            cell.fraction(box.right), cell.fraction(box.top)) for box in boxes)
        lef_rects = sorted(macro["pins"][name]["rects"])
        if gds_rects != lef_rects:
            raise TemplateError(
                f"pin {name} of {cell_name} disagrees: GDS {', '.join(map(_rect_text, gds_rects))}, "
                f"LEF {', '.join(map(_rect_text, lef_rects))}")
        if len(boxes) != 1:
            raise TemplateError(f"pin {name} of {cell_name} has {len(boxes)} shapes, expected one")
        box = boxes[0]
        centre = cell.fraction(box.left + box.right) / 2
        centres.append(centre)
        pins[name] = {
            "direction": macro["pins"][name]["direction"],
            "x_min": cell.um(box.left),
            "x_max": cell.um(box.right),
            "width": cell.um(box.width()),
            "center_x": float(centre),
            "y_min": cell.um(box.bottom),
            "y_max": cell.um(box.top),
        }
    offset, deviations = pin_grid(centres, site_width, grid)
    for name, deviation in zip(gds_signals, deviations):
        pins[name]["off_grid"] = float(deviation)

    # pin shapes also drawn
    pin_region = cell.region("metal1_pin")
    pin_on_drawing = (pin_region - metal1).is_empty()

    # wells and implant
    nwell_boxes = _rectangles(cell, "nwell")
    if len(nwell_boxes) != 1:
        raise TemplateError(f"{cell_name} has {len(nwell_boxes)} NWell shapes, expected one")
    nwell = nwell_boxes[0]
    psd_boxes = _rectangles(cell, "psd")

    # tap and device active
    activ_boxes = _rectangles(cell, "activ")
    taps = {}
    tap_boxes = {}
    for tap, net in (("ptap", _net_at(rails, "bottom")), ("ntap", _net_at(rails, "top"))):
        rail = rail_boxes[net]
        stripes = [box for box in activ_boxes
                   if box.left <= boundary.left and box.right >= boundary.right
                   and box.bottom < rail.top and box.top > rail.bottom]
        if len(stripes) != 1:
            raise TemplateError(
                f"{cell_name} has {len(stripes)} full-width Activ stripes under its {net} rail, "
                f"expected one ({tap})")
        tap_boxes[tap] = stripes[0]

    ptap, ntap = tap_boxes["ptap"], tap_boxes["ntap"]
    psd_ptap = [box for box in psd_boxes if box.contains(ptap.p1) and box.contains(ptap.p2)]
    if not psd_ptap:
        raise TemplateError(f"the ptap stripe of {cell_name} is not covered by pSD")
    if nwell.overlaps(ptap):
        raise TemplateError(f"the ptap stripe of {cell_name} overlaps NWell")
    if not (nwell.contains(ntap.p1) and nwell.contains(ntap.p2)):
        raise TemplateError(f"the ntap stripe of {cell_name} is not inside NWell")
    if any(box.overlaps(ntap) for box in psd_boxes):
        raise TemplateError(f"the ntap stripe of {cell_name} is covered by pSD")

    for tap, box in tap_boxes.items():
        net = _net_at(rails, "bottom" if tap == "ptap" else "top")
        rail = rail_boxes[net]
        contacts, contact_centres, pitch = _contacts(cell, box, tap)
        contact = contacts[0]
        if pitch is None:
            raise TemplateError(f"{tap} of {cell_name} has a single contact, no pitch to measure")
        if not all(rail.contains(c.p1) and rail.contains(c.p2) for c in contacts):
            raise TemplateError(f"{tap} contacts of {cell_name} are not covered by the {net} rail")
        taps[tap] = {
            "rail": net,
            "implant": "pSD" if tap == "ptap" else "none, NWell without pSD",
            "in_nwell": tap == "ntap",
            "activ_bottom": cell.um(box.bottom),
            "activ_top": cell.um(box.top),
            "activ_extension_left": cell.um(boundary.left - box.left),
            "activ_extension_right": cell.um(box.right - boundary.right),
            "cont_size": cell.um(contact.width()),
            "cont_bottom": cell.um(contact.bottom),
            "cont_top": cell.um(contact.top),
            "cont_pitch_x": cell.um(pitch),
            "cont_offset_x": cell.um(contact_centres[0] - boundary.left),
            "cont_count": len(contacts),
            "activ_enclosure_of_cont_y": cell.um(min(contact.bottom - box.bottom,
                                                     box.top - contact.top)),
            "metal1": "rail " + net,
            "metal1_bottom": cell.um(rail.bottom),
            "metal1_top": cell.um(rail.top),
            "metal1_enclosure_of_cont_y": cell.um(min(contact.bottom - rail.bottom,
                                                      rail.top - contact.top)),
        }

    psd_pmos = [box for box in psd_boxes if box not in psd_ptap]
    device_activ = [box for box in activ_boxes if box not in tap_boxes.values()]
    nmos = [box for box in device_activ if not nwell.overlaps(box)]
    pmos = [box for box in device_activ if nwell.contains(box.p1) and nwell.contains(box.p2)]
    if not nmos or not pmos:
        raise TemplateError(f"{cell_name} lacks NMOS or PMOS active area "
                            f"({len(nmos)} NMOS, {len(pmos)} PMOS)")
    psd_pmos = [box for box in psd_pmos if any(box.overlaps(p) for p in pmos)]
    if len(psd_ptap) != 1 or len(psd_pmos) != 1:
        raise TemplateError(f"{cell_name} has {len(psd_ptap)} pSD stripes around the ptap and "
                            f"{len(psd_pmos)} over the PMOS area, expected one each")
    gate_poly = cell.region("gatpoly")
    if gate_poly.is_empty():
        raise TemplateError(f"{cell_name} has no GatPoly")

    first_label = next(iter(labels.values()))
    return {
        "reference_cell": cell_name,
        "manufacturing_grid": float(grid),
        "cell": {
            "width": float(width),
            "height": float(height),
            "width_sites": int(width / site_width),
            "site": {"name": macro["site"], "width": float(site_width),
                     "height": float(site_height)},
            "boundary_layer": layers["boundary"]["name"] + " " + cell.layer_text("boundary"),
        },
        "rails": rails,
        "metal1": {
            "layer": layers["metal1"]["layer"],
            "drawing_datatype": layers["metal1"]["datatype"],
            "pin_datatype": layers["metal1_pin"]["datatype"],
            "text_datatype": layers["metal1_text"]["datatype"],
            "pin_shape_also_drawn": pin_on_drawing,
            "label_rule": (f"each pin carries a text label on {cell.layer_text('metal1_text')} "
                           f"placed inside its pin shape on {cell.layer_text('metal1_pin')}"),
            "label_size": cell.um(first_label["size"]),
        },
        "pins": pins,
        "pin_grid": {"pitch": float(site_width), "offset": float(offset),
                     "rule": "pin centre x = offset + k * pitch, worst kit pin off grid least"},
        "nwell": dict(_y_range(cell, nwell), **_extension(cell, nwell, boundary)),
        "psd": {
            "ptap": dict(_y_range(cell, psd_ptap[0]), **_extension(cell, psd_ptap[0], boundary)),
            "pmos": dict(_y_range(cell, psd_pmos[0]), **_extension(cell, psd_pmos[0], boundary)),
        },
        "taps": taps,
        "devices": {
            "nmos_activ": _span(cell, nmos),
            "pmos_activ": _span(cell, pmos),
            "gate_poly": _y_range(cell, gate_poly.bbox()),
        },
        "tap_policy": TAP_POLICY,
    }


def _net_at(rails, edge):
    return next(net for net, rail in rails.items() if rail["edge"] == edge)


def _span(cell, boxes):
    return {"bottom": cell.um(min(box.bottom for box in boxes)),
            "top": cell.um(max(box.top for box in boxes))}


def _rect_text(rect):
    return "(" + " ".join(f"{float(value):g}" for value in rect[1:]) + ")"


# --- tap cells in the kit -----------------------------------------------------

def kit_tap_cells(gds_path, lef_paths):
    """Kit cells whose names look like taps or ties, and which of them are well ties."""
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise TemplateError(f"cannot read GDS {gds_path}: {error}") from error
    macros = {}
    for path in lef_paths:
        macros.update(read_lef(path)["macros"])
    names = sorted({layout.cell(index).name for index in range(layout.cells())} | set(macros))
    matches = [name for name in names if re.search(TAP_CELL_PATTERN, name, re.IGNORECASE)]

    # A well tie has only supply pins
    well_ties = [name for name in matches
                 if name in macros and not any(pin["use"] == "SIGNAL"
                                               for pin in macros[name]["pins"].values())]
    return {"pattern": TAP_CELL_PATTERN, "name_matches": matches, "well_tie_cells": well_ties,
            "cells_searched": len(names)}


# --- template -----------------------------------------------------------------

def build_template(kit):
    """Full template measured from the kit at path kit."""
    paths = {key: os.path.join(kit, relative) for key, relative in
             (("gds", KIT_GDS), ("lef", KIT_LEF), ("tech_lef", KIT_TECH_LEF),
              ("layer_properties", KIT_LAYER_PROP), ("layer_map", KIT_LAYER_MAP))}
    for key, path in paths.items():
        if not os.path.isfile(path):
            raise TemplateError(f"kit file {path} not found")
    layers = kit_layers(paths["layer_properties"], paths["layer_map"])
    lef_paths = [paths["tech_lef"], paths["lef"]]
    template = measure_cell(paths["gds"], lef_paths, layers)

    taps = kit_tap_cells(paths["gds"], lef_paths)
    if taps["well_tie_cells"]:
        raise TemplateError(f"the kit ships well-tie cells {taps['well_tie_cells']}; "
                            f"the tap policy needs review")
    site_sources = [relative for relative, path in ((KIT_TECH_LEF, paths["tech_lef"]),
                                                    (KIT_LEF, paths["lef"]))
                    if template["cell"]["site"]["name"] in read_lef(path)["sites"]]

    template.update({
        "generator": GENERATOR,
        "units": "um, relative to the lower left corner of the cell boundary",
        "kit": os.path.basename(os.path.normpath(kit)),
        "sources": {"gds": KIT_GDS, "lef": KIT_LEF, "tech_lef": KIT_TECH_LEF,
                    "site_defined_in": site_sources,
                    "layer_properties": KIT_LAYER_PROP, "layer_map": KIT_LAYER_MAP},
        "layers": {role: dict(info) for role, info in layers.items()},
        "kit_tap_cells": taps,
    })
    return template


def render(template):
    return json.dumps(template, indent=2, sort_keys=True) + "\n"


def load_template(path):
    """Parsed row template, checked for the keys the synthesiser needs."""
    try:
        with open(path, encoding="utf-8") as handle:
            template = json.load(handle)
    except OSError as error:
        raise TemplateError(f"cannot read row template {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise TemplateError(f"row template {path} is not valid JSON: {error}") from error
    if not isinstance(template, dict):
        raise TemplateError(f"row template {path} is not a JSON object")
    for key in REQUIRED_KEYS:
        node = template
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise TemplateError(f"row template {path} lacks key {key}")
            node = node[part]
    for role in LAYER_NAMES:
        if role not in template["layers"]:
            raise TemplateError(f"row template {path} lacks key layers.{role}")
    return template


# --- command line -------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cellsynth.template",
                                     description="Measure the kit row template.")
    parser.add_argument("--kit", required=True, help="kit root, e.g. $PDK_ROOT/ihp-sg13g2")
    parser.add_argument("--out", required=True, help="template JSON to write")
    arguments = parser.parse_args(argv)
    try:
        text = render(build_template(arguments.kit))
    except TemplateError as error:
        print(f"template: error: {error}", file=sys.stderr)
        return 1
    directory = os.path.dirname(arguments.out)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(arguments.out, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
