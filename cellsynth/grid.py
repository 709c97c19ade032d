# ==============================================================================
# grid.py                           routing grid, its items and their clashes
# ==============================================================================
#
# Both routers read one grid.  A node is a point of the x and y lines on
# Metal1, poly or Metal2, or a diffusion contact site.  An item is what a
# net may draw: a wire between neighbouring nodes, a gate contact, a Via1,
# a diffusion contact or a pin landing.  Each item is kept or refused for a
# net against the fixed shapes once, and the pairs of items whose shapes
# come nearer than a space rule are listed once.  Metal and poly pairs clash
# only between different nets; cut pairs clash whatever their nets.
#
# On a grid of lines with one wire width a layer, two wires come nearer
# than the space rule exactly where two of their node squares or pads do,
# so the pairs of items are all the routers need.

from dataclasses import dataclass, field

import numpy

M1, POLY, M2, DIFF = 0, 1, 2, 3
PLANE = {M1: "M1", POLY: "POLY", M2: "M2"}

WIRE, GATE_CONTACT, VIA1, DIFF_CONTACT, PIN = "wire", "gate contact", "via1", "diffusion contact", "pin"

# search costs, in database units of wire length
COST = {"M1": 1, "POLY": 4, "M2": 20}
GATE_CONTACT_COST = 400
VIA1_COST = 8000
DIFF_CONTACT_COST = 100
CHUNK = 128
# width of the strips along x that close_pairs takes its chunks from, in database units
STRIP = 400
# Metal2 kept clear along y on each side of a pin's landing, in database units
ESCAPE = 480


class GridError(Exception):
    pass


# --- shapes -------------------------------------------------------------------

@dataclass
class Shape:
    layer: str
    box: tuple
    net: str = None
    kind: str = ""
    gate: tuple = None


def box_distance_squared(first, second):
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return dx * dx + dy * dy


def near(first, second, space):
    """Whether two boxes overlap or come nearer than space, measured Euclidean as the kit's deck does."""
    return box_distance_squared(first, second) < space * space or overlaps(first, second)


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


class ShapeStore:
    """Fixed shapes by layer, bucketed on a square grid."""

    BUCKET = 500

    def __init__(self, shapes=()):
        self.buckets = {}
        self.shapes = []
        for shape in shapes:
            self.add(shape)

    def add(self, shape):
        self.shapes.append(shape)
        for key in self._keys(shape.layer, shape.box):
            self.buckets.setdefault(key, []).append(shape)

    def near(self, layer, box, reach):
        seen = set()
        grown = (box[0] - reach, box[1] - reach, box[2] + reach, box[3] + reach)
        for key in self._keys(layer, grown):
            for shape in self.buckets.get(key, ()):
                if id(shape) not in seen:
                    seen.add(id(shape))
                    yield shape

    def _keys(self, layer, box):
        size = self.BUCKET
        return [(layer, column, row)
                for column in range(box[0] // size, box[2] // size + 1)
                for row in range(box[1] // size, box[3] // size + 1)]


# --- rules --------------------------------------------------------------------

@dataclass
class Spacing:
    """Router design rules in database units, with the frames that wires must stay inside."""
    metal_width: int
    metal_space: int
    metal_endcap: int
    poly_width: int
    poly_space: int
    poly_to_activ: int
    contact_size: int
    contact_space: int
    poly_enclosure: int
    contact_to_activ: int
    contact_to_gate: int
    left: int
    right: int
    rail_space: int = None
    metal2_width: int = None
    metal2_space: int = None
    metal2_enclosure: int = None
    metal2_endcap: int = None
    via1_size: int = None
    via1_space: int = None
    via1_enclosure: int = None
    via1_endcap: int = None
    metal2_frame: tuple = None

    @property
    def metal2(self):
        return self.metal2_width is not None


def metal2_frame(rules, width, height, rail_width):
    """Box that every cell Metal2 shape must stay inside.

    M2.b/2 from each side keeps a neighbour's Metal2 at M2.b in any abutment.
    Half a rail plus M2.b from top and bottom keeps clear of the Metal2 pads
    that the block's power grid drops on the rails.
    """
    side = -(-rules.metal2_space // 2)
    edge = rail_width // 2 + rules.metal2_space
    return (side, edge, width - side, height - edge)


@dataclass
class ContactSite:
    """A place where a diffusion contact may stand: the junction it belongs to and its centre."""
    junction: int
    net: str
    x: int
    y: int


@dataclass
class PinRequest:
    """Room on a net's Metal1 for a Via1 and its enclosures: width by length, either way round."""
    net: str
    width: int
    length: int


# --- the grid -----------------------------------------------------------------

@dataclass
class Grid:
    xs: list
    ys: list
    rules: Spacing
    fixed: ShapeStore
    nets: list
    metal2_nets: set = field(default_factory=set)
    sites: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    pin_lines: set = None

    def __post_init__(self):
        self.xs = sorted(set(self.xs))
        self.ys = sorted(set(self.ys))
        self.x_index = {x: index for index, x in enumerate(self.xs)}
        self.y_index = {y: index for index, y in enumerate(self.ys)}
        self.nets = list(self.nets)
        self.net_index = {net: number for number, net in enumerate(self.nets)}
        unknown = set(self.metal2_nets) - set(self.nets)
        if unknown:
            raise GridError(f"Metal2 offered to unknown nets {' '.join(sorted(unknown))}")
        if self.metal2_nets and not self.rules.metal2:
            raise GridError("Metal2 offered but the rules give no Metal2 values")
        self.site_node = {}
        self.items = []
        self.shapes = []
        self.legal = {}
        self.build_items()
        self.build_pairs()
        self.build_adjacency()

    # --- nodes ----------------------------------------------------------------

    def node(self, layer, x, y):
        """Node of layer at point x, y, which must lie on the lines."""
        try:
            return (layer, self.x_index[x], self.y_index[y])
        except KeyError:
            raise GridError(f"point {x}, {y} is not on the grid") from None

    def point(self, node):
        return (self.xs[node[1]], self.ys[node[2]])

    def nodes_in(self, layer, box):
        """Nodes of layer whose point lies inside box, edges included."""
        return {(layer, ix, iy) for ix, x in enumerate(self.xs) if box[0] <= x <= box[2]
                for iy, y in enumerate(self.ys) if box[1] <= y <= box[3]}

    def junction_nodes(self, junction):
        """Diffusion nodes of every contact site of one junction."""
        return {self.site_node[number] for number, site in enumerate(self.sites) if site.junction == junction}

    # --- item shapes ----------------------------------------------------------

    def wire_box(self, layer, first, second):
        rules = self.rules
        half = {M1: rules.metal_width, POLY: rules.poly_width, M2: rules.metal2_width}[layer] // 2
        (x1, y1), (x2, y2) = first, second
        return (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def gate_contact_shapes(self, x, y):
        rules = self.rules
        half = rules.contact_size // 2
        pad = half + rules.poly_enclosure
        # the Metal1 pad lies along x, so a wire can pass one track above or below it
        return [Shape("CONT", (x - half, y - half, x + half, y + half), kind="gate cut"),
                Shape("POLY", (x - pad, y - pad, x + pad, y + pad), kind="pad"),
                Shape("M1", (x - half - rules.metal_endcap, y - rules.metal_width // 2,
                             x + half + rules.metal_endcap, y + rules.metal_width // 2), kind="pad")]

    def diff_contact_shapes(self, x, y):
        rules = self.rules
        half = rules.contact_size // 2
        # along y, as the strap of a contact column runs
        return [Shape("CONT", (x - half, y - half, x + half, y + half), kind="diff cut"),
                Shape("M1", (x - rules.metal_width // 2, y - half - rules.metal_endcap,
                             x + rules.metal_width // 2, y + half + rules.metal_endcap), kind="pad")]

    def via1_shapes(self, x, y):
        rules = self.rules
        half = rules.via1_size // 2
        upper_half = max(half + rules.metal2_enclosure, rules.metal2_width // 2)
        return [Shape("VIA1", (x - half, y - half, x + half, y + half), kind="cut"),
                Shape("M1", (x - half - rules.via1_endcap, y - half - rules.via1_enclosure,
                             x + half + rules.via1_endcap, y + half + rules.via1_enclosure), kind="pad"),
                Shape("M2", (x - half - rules.metal2_endcap, y - upper_half,
                             x + half + rules.metal2_endcap, y + upper_half), kind="pad")]

    def pin_shapes(self, request, x, y, upright):
        """A Metal1 landing and, not drawn, the block's Via1 and Metal2 pad upon it.

        Around the pad a strip of one Metal2 width is kept clear along y for
        ESCAPE on each side, inside the frame, so that the block router can
        lengthen the pad to M2.d (0.72 um at 0.2 um wide) and drop a Via2 on
        it, or leave along the kit's vertical Metal2 tracks, whatever the
        cell's own Metal2 does.
        """
        rules = self.rules
        across, along = (request.width, request.length) if upright else (request.length, request.width)
        shapes = [Shape("M1", (x - across // 2, y - along // 2, x + across // 2, y + along // 2), kind="landing")]
        if rules.metal2:
            half = rules.via1_size // 2
            wide, long = half + rules.metal2_enclosure, half + rules.metal2_endcap
            wide, long = (wide, long) if upright else (long, wide)
            shapes += [Shape("VIA1", (x - half, y - half, x + half, y + half), kind="reserve"),
                       Shape("M2", (x - wide, y - long, x + wide, y + long), kind="reserve")]
            frame = rules.metal2_frame
            if frame is not None:
                strip = rules.metal2_width // 2
                low, high = max(frame[1], y - ESCAPE), min(frame[3], y + ESCAPE)
                if low < high:
                    shapes.append(Shape("M2", (x - strip, low, x + strip, high), kind="reserve"))
        return shapes

    # --- items ----------------------------------------------------------------

    def add_item(self, kind, first, second, shapes, cost, nets):
        """Keep an item for the nets whose fixed shapes it clears; drop it when it clears none."""
        allowed = set(nets)
        for shape in shapes:
            allowed = self.allowed_nets(shape, allowed)
            if not allowed:
                return
        number = len(self.items)
        self.items.append((kind, first, second, cost))
        self.shapes.append(shapes)
        for net in allowed:
            self.legal.setdefault(net, set()).add(number)

    def build_items(self):
        width, height = len(self.xs), len(self.ys)
        planes = [M1, POLY] + ([M2] if self.metal2_nets else [])
        everyone = self.nets
        upper = sorted(self.metal2_nets)
        for layer in planes:
            nets = upper if layer == M2 else everyone
            for ix in range(width):
                for iy in range(height):
                    node = (layer, ix, iy)
                    for other in ((layer, ix + 1, iy), (layer, ix, iy + 1)):
                        if other[1] >= width or other[2] >= height:
                            continue
                        first, second = self.point(node), self.point(other)
                        box = self.wire_box(layer, first, second)
                        length = abs(first[0] - second[0]) + abs(first[1] - second[1])
                        along_x = first[1] == second[1]
                        shape = Shape(PLANE[layer], box, kind="wire x" if along_x else "wire y")
                        self.add_item(WIRE, node, other, [shape], length * COST[PLANE[layer]], nets)
        for ix, x in enumerate(self.xs):
            for iy, y in enumerate(self.ys):
                self.add_item(GATE_CONTACT, (M1, ix, iy), (POLY, ix, iy), self.gate_contact_shapes(x, y),
                              GATE_CONTACT_COST, everyone)
                if self.metal2_nets:
                    self.add_item(VIA1, (M1, ix, iy), (M2, ix, iy), self.via1_shapes(x, y), VIA1_COST, upper)
        for number, site in enumerate(self.sites):
            node = self.node(M1, site.x, site.y)
            self.site_node[number] = (DIFF, number, 0)
            shapes = self.diff_contact_shapes(site.x, site.y)
            self.add_item(DIFF_CONTACT, (DIFF, number, 0), node, shapes, DIFF_CONTACT_COST, [site.net])
        # one landing item a place, shared by the pin nets, on the gate and contact lines only
        self.pin_items = {}
        pin_nets = sorted(self.pins)
        requests = {(request.width, request.length) for request in self.pins.values()}
        if len(requests) > 1:
            raise GridError("pin landings of different sizes")
        if pin_nets:
            request = self.pins[pin_nets[0]]
            for ix, x in enumerate(self.xs):
                if self.pin_lines is not None and x not in self.pin_lines:
                    continue
                for iy, y in enumerate(self.ys):
                    for upright in (True, False):
                        before = len(self.items)
                        self.add_item(PIN, (M1, ix, iy), upright, self.pin_shapes(request, x, y, upright), 0, pin_nets)
                        if len(self.items) > before:
                            for net in pin_nets:
                                if before in self.legal.get(net, ()):
                                    self.pin_items.setdefault(net, []).append(before)
        self.legal_mask = {}
        for net in self.nets:
            mask = numpy.zeros(len(self.items), dtype=bool)
            mask[sorted(self.legal.get(net, ()))] = True
            self.legal_mask[net] = mask

    # --- fixed shapes ---------------------------------------------------------

    def allowed_nets(self, shape, nets):
        """Those of nets for which one shape of an item keeps its rules to every fixed shape."""
        rules, box, fixed = self.rules, shape.box, self.fixed
        layer = shape.layer
        allowed = set(nets)

        def only(net):
            allowed.intersection_update({net})

        def blocked(other_layer, space):
            return any(near(box, other.box, space) for other in fixed.near(other_layer, box, space))

        if layer in ("M1", "POLY"):
            if box[0] < rules.left or box[2] > rules.right:
                return set()
        if layer == "M1":
            # wide-metal space beside the rails bites only a run along them
            rail = rules.rail_space or rules.metal_space
            for other in fixed.near("M1", box, max(rail, rules.metal_space)):
                space = rail if other.kind == "rail" and shape.kind == "wire x" else rules.metal_space
                if near(box, other.box, space):
                    only(other.net)
            return allowed
        if layer == "M2":
            frame = rules.metal2_frame
            if frame and (box[0] < frame[0] or box[1] < frame[1] or box[2] > frame[2] or box[3] > frame[3]):
                return set()
            for other in fixed.near("M2", box, rules.metal2_space):
                if near(box, other.box, rules.metal2_space):
                    only(other.net)
            return allowed
        if layer == "POLY":
            for other in fixed.near("POLY", box, rules.poly_space):
                if near(box, other.box, rules.poly_space):
                    only(other.net)
            for other in fixed.near("ACTIV", box, rules.poly_to_activ):
                if not near(box, other.box, rules.poly_to_activ):
                    continue
                if other.gate and other.gate[0] <= box[0] and box[2] <= other.gate[1]:
                    only(other.gate[2])
                else:
                    return set()
            return set() if blocked("CONT", rules.contact_to_gate) else allowed
        if layer == "CONT":
            if blocked("CONT", rules.contact_space):
                return set()
            if shape.kind == "gate cut" and blocked("ACTIV", rules.contact_to_activ):
                return set()
            return allowed
        if layer == "VIA1":
            return set() if blocked("VIA1", rules.via1_space) else allowed
        raise GridError(f"no rule for layer {layer}")

    def clear_of_fixed(self, shape, net):
        """Whether one shape of an item drawn for net keeps its rules to every fixed shape."""
        return net in self.allowed_nets(shape, {net})

    # --- pairs ----------------------------------------------------------------

    def build_pairs(self):
        """Pairs of items whose shapes come nearer than a space rule, in both directions.

        other_pairs clash when two different nets use them, and every item
        is paired with itself there; cut_pairs clash whatever their nets.
        """
        rules = self.rules
        by_layer = {}
        for number, shapes in enumerate(self.shapes):
            for shape in shapes:
                key = {"diff cut": "DIFFCUT"}.get(shape.kind, shape.layer)
                if shape.kind == "reserve":
                    key = "RESERVE_" + shape.layer
                by_layer.setdefault(key, []).append((number, shape.box))
        metal = [("M1", rules.metal_space), ("POLY", rules.poly_space)]
        if rules.metal2:
            metal += [("M2", rules.metal2_space), ("RESERVE_VIA1", rules.via1_space),
                      ("RESERVE_M2", rules.metal2_space)]
        cuts = [(("CONT", "CONT"), rules.contact_space), (("CONT", "DIFFCUT"), rules.contact_space),
                (("DIFFCUT", "DIFFCUT"), rules.contact_space), (("POLY", "DIFFCUT"), rules.contact_to_gate)]
        if rules.metal2:
            cuts += [(("VIA1", "VIA1"), rules.via1_space), (("VIA1", "RESERVE_VIA1"), rules.via1_space)]
        count = len(self.items)
        other = [numpy.arange(count, dtype=numpy.int64) * (count + 1)]
        for layer, space in metal:
            other.append(close_pairs(by_layer.get(layer, []), by_layer.get(layer, []), space, count))
        if rules.metal2:
            reserve = by_layer.get("RESERVE_M2", [])
            other.append(close_pairs(reserve, by_layer.get("M2", []), rules.metal2_space, count))
        cut = []
        for (first, second), space in cuts:
            cut.append(close_pairs(by_layer.get(first, []), by_layer.get(second, []), space, count))
        # a pair found on two layers stays twice, which a clash count only doubles
        self.other_pairs = unpack(numpy.concatenate(other), count)
        keys = numpy.unique(numpy.concatenate(cut + [numpy.zeros(0, dtype=numpy.int64)]))
        first, second = unpack(keys, count)
        keep = first != second
        self.cut_pairs = (first[keep], second[keep])
        self.cut_rows = rows(self.cut_pairs, count)

    def build_adjacency(self):
        """Items leaving each node, with the node at their far end."""
        self.adjacent = {}
        for number, (kind, first, second, _) in enumerate(self.items):
            if kind == PIN:
                continue
            self.adjacent.setdefault(first, []).append((number, second))
            self.adjacent.setdefault(second, []).append((number, first))

    # --- use ------------------------------------------------------------------

    def is_cut(self, number):
        return self.items[number][0] in (GATE_CONTACT, VIA1, DIFF_CONTACT, PIN)

    def contact_item(self, site):
        """Item of the diffusion contact at one site, or None where no net may draw it."""
        for number, _ in self.adjacent.get(self.site_node.get(site), ()):
            return number
        return None

    def column_wires(self, first, second):
        """Metal1 wire items along x = first.x between two contact sites, or [None] where one is missing."""
        ix = self.x_index[first.x]
        low, high = sorted((self.y_index[first.y], self.y_index[second.y]))
        found = []
        for iy in range(low, high):
            node, other = (M1, ix, iy), (M1, ix, iy + 1)
            match = [number for number, far in self.adjacent.get(node, ()) if far == other
                     and self.items[number][0] == WIRE]
            found.append(match[0] if match else None)
        return found

    def other_rows(self):
        if not hasattr(self, "_other_rows"):
            self._other_rows = rows(self.other_pairs, len(self.items))
        return self._other_rows

    def item_cost(self, number):
        return self.items[number][3]

    def drawn_shapes(self, number, net):
        """Shapes of one item as they are drawn for net; a pin's reserve is left out."""
        return [Shape(shape.layer, shape.box, net, shape.kind) for shape in self.shapes[number]
                if shape.kind != "reserve"]

    def clashing_items(self, use):
        """Items of each net that clash with another net's items or with a near cut.

        use maps a net to the set of its items.  Only the pairs of items in
        use are looked at, through the rows of each item's partners.
        """
        count = len(self.items)
        owner = numpy.full(count, -1, dtype=numpy.int64)
        many = numpy.zeros(count, dtype=bool)
        for net, items in use.items():
            chosen = numpy.fromiter(items, dtype=numpy.int64, count=len(items))
            many[chosen[owner[chosen] >= 0]] = True
            owner[chosen] = self.net_index[net]
        found = {}
        used = numpy.nonzero(owner >= 0)[0]
        if not len(used):
            return found
        other_rows = self.other_rows()
        for partners_of, cut in ((other_rows, False), (self.cut_rows, True)):
            partners = [partners_of[item] for item in used.tolist()]
            sizes = numpy.array([len(row) for row in partners], dtype=numpy.int64)
            if not sizes.sum():
                continue
            source = numpy.repeat(used, sizes)
            partner = numpy.concatenate(partners)
            taken = owner[partner] >= 0
            if not cut:
                taken &= (owner[partner] != owner[source]) | many[source]
            for item in numpy.unique(source[taken]).tolist():
                found.setdefault(self.nets[owner[item]], set()).add(item)
        return found


def close_pairs(first, second, space, count):
    """Keys a * count + b of the items a in first and b in second whose boxes come nearer than space, sorted."""
    if not first or not second:
        return numpy.zeros(0, dtype=numpy.int64)
    left_items = numpy.array([item for item, _ in first], dtype=numpy.int64)
    left = numpy.array([box for _, box in first], dtype=numpy.int64)
    right_items = numpy.array([item for item, _ in second], dtype=numpy.int64)
    right = numpy.array([box for _, box in second], dtype=numpy.int64)
    order = numpy.argsort(right[:, 0], kind="stable")
    right, right_items = right[order], right_items[order]
    # chunks of boxes in one strip along x, taken upward, so each meets a short band
    order = numpy.lexsort((left[:, 1], left[:, 0] // STRIP))
    left, left_items = left[order], left_items[order]
    widest = int((right[:, 2] - right[:, 0]).max())
    keys = []
    for start in range(0, len(left), CHUNK):
        chunk = left[start:start + CHUNK]
        # boxes sorted by left edge: only a band can come near this chunk
        low = numpy.searchsorted(right[:, 0], chunk[:, 0].min() - space - widest, side="left")
        high = numpy.searchsorted(right[:, 0], chunk[:, 2].max() + space, side="right")
        band = right[low:high]
        near_y = (band[:, 1] < chunk[:, 3].max() + space) & (band[:, 3] > chunk[:, 1].min() - space)
        places = low + numpy.nonzero(near_y)[0]
        band = right[places]
        if not len(band):
            continue
        gap_low = numpy.maximum(chunk[:, None, :2], band[None, :, :2])
        gap_high = numpy.minimum(chunk[:, None, 2:], band[None, :, 2:])
        gap = numpy.maximum(0, gap_low - gap_high)
        close = gap[..., 0] ** 2 + gap[..., 1] ** 2 < space * space
        rows_found, columns = numpy.nonzero(close)
        a = left_items[start + rows_found]
        b = right_items[places[columns]]
        keys += [a * count + b, b * count + a]
    if not keys:
        return numpy.zeros(0, dtype=numpy.int64)
    keys = numpy.sort(numpy.concatenate(keys))
    a, b = unpack(keys, count)
    return keys[a != b]


def unpack(keys, count):
    return keys // count, keys % count


def rows(pairs, count):
    """For each item, the array of items it is paired with."""
    first, second = pairs
    order = numpy.argsort(first, kind="stable")
    first, second = first[order], second[order]
    bounds = numpy.searchsorted(first, numpy.arange(count + 1))
    return [second[bounds[index]:bounds[index + 1]] for index in range(count)]
