# ==============================================================================
# lef.py                            LEF abstract read from a finished cell
# ==============================================================================
#
# Each pin holds every Metal1, Via1 and Metal2 shape joined to its label, so
# that a block router can reach the pin wherever its net has metal, and keeps
# its own Via1 clear of the cell's cuts.  Only shapes of internal nets go
# under OBS.  A pin whose net reaches a gate carries the gate area, and one
# whose net reaches diffusion the diffusion area, both measured in the layout.

import klayout.db as db

ROUTING = ("Metal1", "Via1", "Metal2")


class AbstractError(Exception):
    pass


def microns(value, dbu):
    text = f"{value * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def area_text(value, dbu):
    """An area in um2 with four decimals, as the kit's LEF writes it."""
    return f"{value * dbu * dbu:.4f}"


def rectangles(region, layer="Metal1"):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            if db.Polygon(box).area() != piece.area():
                raise AbstractError(f"non-rectangular {layer} piece at {box}")
            boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def read_layers(layout, top, layers):
    """Merged region of every layer the abstract reads; a layer the template lacks is empty."""
    found = {}
    for name in ROUTING + ("GatPoly", "Activ", "Cont"):
        if name in layers:
            found[name] = db.Region(top.begin_shapes_rec(layout.layer(*layers[name]))).merged()
        else:
            found[name] = db.Region()
    return found


def connected(regions, seed):
    """Metal1, Via1 and Metal2 of the net that holds seed, grown through Via1 until nothing is added."""
    metal1 = regions["Metal1"].interacting(seed)
    via1, metal2 = db.Region(), db.Region()
    while True:
        via1_next = regions["Via1"].interacting(metal1)
        metal2_next = regions["Metal2"].interacting(via1_next)
        via1_next += regions["Via1"].interacting(metal2_next)
        metal1_next = metal1 + regions["Metal1"].interacting(via1_next)
        if (via1_next.merged().area() == via1.merged().area()
                and metal2_next.merged().area() == metal2.merged().area()
                and metal1_next.merged().area() == metal1.merged().area()):
            return {"Metal1": metal1.merged(), "Via1": via1.merged(), "Metal2": metal2.merged()}
        metal1, via1, metal2 = metal1_next.merged(), via1_next.merged(), metal2_next.merged()


def antenna_areas(regions, net):
    """Gate area and diffusion area, in database units squared, that a net's Metal1 reaches through contacts."""
    contacts = regions["Cont"].interacting(net["Metal1"])
    gate_contacts = contacts.not_interacting(regions["Activ"])
    poly = regions["GatPoly"].interacting(gate_contacts)
    gate = (poly & regions["Activ"]).area()
    junctions = regions["Activ"] - regions["GatPoly"]
    diffusion = junctions.interacting(contacts & regions["Activ"]).area()
    return gate, diffusion


def read_pins(layout, top, layers, regions):
    """Pin name to its net's shapes, found from the Metal1 piece under its label."""
    pins = db.Region(top.begin_shapes_rec(layout.layer(*layers["Metal1.pin"])))
    found = {}
    for shape in top.shapes(layout.layer(*layers["Metal1.text"])).each():
        if not shape.is_text():
            continue
        name = shape.text_string
        point = shape.text.trans.disp
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        if spot.interacting(pins).is_empty():
            raise AbstractError(f"label {name} lies on no pin shape")
        if name in found:
            raise AbstractError(f"pin {name} is labelled twice")
        if regions["Metal1"].interacting(spot).is_empty():
            raise AbstractError(f"pin {name} has no Metal1 under its label")
        found[name] = connected(regions, spot)
    return found


def shape_lines(net, dbu, indent):
    lines = []
    for layer in ROUTING:
        if net[layer].is_empty():
            continue
        lines.append(f"{indent}LAYER {layer} ;")
        for box in rectangles(net[layer], layer):
            lines.append(f"{indent}  RECT {microns(box.left, dbu)} {microns(box.bottom, dbu)} "
                         f"{microns(box.right, dbu)} {microns(box.top, dbu)} ;")
    return lines


def write_lef(gds_path, cell, layers, site_name, lef_path):
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell.name)
    if top is None:
        raise AbstractError(f"{gds_path} holds no cell {cell.name}")
    dbu = layout.dbu
    boundary = db.Region(top.shapes(layout.layer(*layers["Boundary"]))).bbox()
    if boundary.empty():
        raise AbstractError(f"{cell.name} has no boundary shape")
    regions = read_layers(layout, top, layers)
    pins = read_pins(layout, top, layers, regions)
    missing = [port for port in cell.ports if port not in pins]
    if missing:
        raise AbstractError(f"{cell.name}: no pin for port {' '.join(missing)}")
    for first in cell.ports:
        for second in cell.ports:
            if first < second and not (pins[first]["Metal1"] & pins[second]["Metal1"]).is_empty():
                raise AbstractError(f"{cell.name}: pins {first} and {second} share metal")

    inputs = set(cell.inputs)
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    lines += [f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
              f"  SIZE {microns(boundary.width(), dbu)} BY {microns(boundary.height(), dbu)} ;",
              "  SYMMETRY X Y ;", f"  SITE {site_name} ;"]
    covered = {layer: db.Region() for layer in ROUTING}
    for port in cell.ports:
        net = pins[port]
        if port == "VDD":
            direction, use = "INOUT", "POWER"
        elif port == "VSS":
            direction, use = "INOUT", "GROUND"
        else:
            direction, use = ("INPUT" if port in inputs else "OUTPUT"), "SIGNAL"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        else:
            gate, diffusion = antenna_areas(regions, net)
            if gate:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {area_text(gate, dbu)} LAYER Metal1 ;"]
            if diffusion:
                lines.append(f"    ANTENNADIFFAREA {area_text(diffusion, dbu)} LAYER Metal1 ;")
        lines += ["    PORT"] + shape_lines(net, dbu, "      ") + ["    END", f"  END {port}"]
        for layer in ROUTING:
            covered[layer] += net[layer]

    inside = {layer: regions[layer] - covered[layer] for layer in ROUTING}
    if any(not region.is_empty() for region in inside.values()):
        lines += ["  OBS"] + shape_lines(inside, dbu, "    ") + ["  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    header = ["# generated by cellsynth.lef from the cell's GDS (python3 -m cellsynth build)"]
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text("\n".join(header + lines))
