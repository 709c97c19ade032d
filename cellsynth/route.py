# ==============================================================================
# route.py                          negotiated grid router on poly, Metal1 and Metal2
# ==============================================================================
#
# Every net is routed on a grid of x and y lines, on Metal1 and on poly, with a
# contact where a path changes layer, and on Metal2 through Via1 where the
# caller allows it for that net.  Fixed shapes (diffusion, gates, straps,
# rails) block a move outright.  Shapes of other routed nets only add a cost,
# which grows on each pass for the moves that still clash (negotiated
# congestion, as in PathFinder), so a net that walls another one in is moved
# on a later pass.  The pass count is fixed.

import heapq
from dataclasses import dataclass, field

M1, POLY, M2 = 0, 1, 2
PLANE = {M1: "M1", POLY: "POLY", M2: "M2"}

# negotiation costs, in database units of wire length
VIA_COST = 400
VIA1_COST = 8000
M2_FACTOR = 20
BEND_COST = 300
POLY_FACTOR = 4
HARD = float("inf")
CLASH_COST = 2000
HISTORY_COST = 1000
PRESENT_GROWTH = 1.3
PASSES = 24


class RouteError(Exception):
    pass


# --- shapes and spacing -------------------------------------------------------

@dataclass
class Shape:
    layer: str
    box: tuple
    net: str = None
    kind: str = ""
    gate: tuple = None
    routed: bool = False


def box_distance_squared(first, second):
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return dx * dx + dy * dy


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def inside(box, span):
    return span[0] <= box[0] and box[2] <= span[1]


class ShapeStore:
    """Shapes by layer, bucketed on a square grid."""

    BUCKET = 500

    def __init__(self):
        self.buckets = {}
        self.shapes = []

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

    def copy(self):
        other = ShapeStore()
        for shape in self.shapes:
            other.add(shape)
        return other


@dataclass
class Spacing:
    """Router design rules in database units."""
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
    metal2_width: int = None
    metal2_space: int = None
    metal2_enclosure: int = None
    metal2_endcap: int = None
    via1_size: int = None
    via1_space: int = None
    via1_enclosure: int = None
    via1_endcap: int = None

    @property
    def metal2(self):
        return self.metal2_width is not None


# --- the grid -----------------------------------------------------------------

@dataclass
class Terminal:
    net: str
    nodes: set
    name: str = ""


@dataclass
class PinRequest:
    """Room on a net's Metal1 for a Via1 and its enclosures: width by length, either way round."""
    net: str
    width: int
    length: int


@dataclass
class RoutedNet:
    net: str
    shapes: list = field(default_factory=list)
    pin: tuple = None
    moves: list = field(default_factory=list)
    pin_node: tuple = None
    reserved: list = field(default_factory=list)
    pin_upright: bool = True
    pin_request: PinRequest = None


class Router:
    def __init__(self, xs, ys, spacing, store):
        self.xs = sorted(set(xs))
        self.ys = sorted(set(ys))
        self.rules = spacing
        self.fixed = store
        self.fixed_cache = {}
        self.allow_metal2 = True
        self.metal2_now = True
        self.x_index = {x: index for index, x in enumerate(self.xs)}
        self.y_index = {y: index for index, y in enumerate(self.ys)}

    # --- geometry of moves and vias -------------------------------------------

    def segment_box(self, layer, first, second):
        half = {M1: self.rules.metal_width, POLY: self.rules.poly_width, M2: self.rules.metal2_width}[layer] // 2
        (x1, y1), (x2, y2) = first, second
        return (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via_shapes(self, net, point):
        rules, (x, y) = self.rules, point
        half = rules.contact_size // 2
        pad = half + rules.poly_enclosure
        # the Metal1 pad lies along x, so a wire can pass one track above or below it
        metal = (x - half - rules.metal_endcap, y - rules.metal_width // 2,
                 x + half + rules.metal_endcap, y + rules.metal_width // 2)
        return [Shape("CONT", (x - half, y - half, x + half, y + half), net, "via"),
                Shape("POLY", (x - pad, y - pad, x + pad, y + pad), net, "pad"),
                Shape("M1", metal, net, "pad")]

    def via1_shapes(self, net, point):
        """Via1 with Metal1 and Metal2 pads along x."""
        rules, (x, y) = self.rules, point
        half = rules.via1_size // 2
        lower = (x - half - rules.via1_endcap, y - half - rules.via1_enclosure,
                 x + half + rules.via1_endcap, y + half + rules.via1_enclosure)
        upper_half = max(half + rules.metal2_enclosure, rules.metal2_width // 2)
        upper = (x - half - rules.metal2_endcap, y - upper_half, x + half + rules.metal2_endcap, y + upper_half)
        return [Shape("VIA1", (x - half, y - half, x + half, y + half), net, "via"),
                Shape("M1", lower, net, "pad"),
                Shape("M2", upper, net, "pad")]

    # --- spacing checks -------------------------------------------------------

    def clashes(self, store, shape):
        """None when a fixed shape blocks shape, else the set of routed nets in store it comes too near."""
        key = (shape.layer, shape.box, shape.net)
        if key not in self.fixed_cache:
            self.fixed_cache[key] = self._check(self.fixed, shape) is not None
        if not self.fixed_cache[key]:
            return None
        return self._check(store, shape)

    def _check(self, store, shape):
        rules = self.rules
        box = shape.box
        nets = set()

        def near(other, space):
            return overlaps(box, other.box) or box_distance_squared(box, other.box) < space * space

        def against(other, space):
            if not near(other, space):
                return True
            if other.routed:
                nets.add(other.net)
                return True
            return False

        def cuts_apart(space):
            # a cut of the same net is never merged with a near one, so it blocks like any other
            for other in store.near(shape.layer, box, space):
                if other.box == box and other.net == shape.net:
                    continue
                if other.net == shape.net and near(other, space):
                    return False
                if not against(other, space):
                    return False
            return True

        if shape.layer in ("M1", "M2"):
            space = rules.metal_space if shape.layer == "M1" else rules.metal2_space
            if box[0] < rules.left or box[2] > rules.right:
                return None
            if not self._apart(store, shape, shape.layer, space, against):
                return None
            return nets
        if shape.layer == "VIA1":
            return nets if cuts_apart(rules.via1_space) else None
        if shape.layer == "POLY":
            if box[0] < rules.left or box[2] > rules.right:
                return None
            if not self._apart(store, shape, "POLY", rules.poly_space, against):
                return None
            for other in store.near("ACTIV", box, rules.poly_to_activ):
                if other.gate and other.gate[2] == shape.net and inside(box, other.gate):
                    continue
                if near(other, rules.poly_to_activ):
                    return None
            for other in store.near("CONT", box, rules.contact_to_gate):
                if other.kind == "diff" and near(other, rules.contact_to_gate):
                    return None
            return nets
        if shape.layer == "CONT":
            if not cuts_apart(rules.contact_space):
                return None
            for other in store.near("ACTIV", box, rules.contact_to_activ):
                if near(other, rules.contact_to_activ):
                    return None
            return nets
        raise RouteError(f"no spacing rule for layer {shape.layer}")

    def _apart(self, store, shape, layer, space, against):
        # Shapes of one net may come closer than the space rule, because the moves of a path overlap one
        # another; the layout fills such notches inside one net before it writes the GDS.
        for other in store.near(layer, shape.box, space):
            if other.net == shape.net:
                continue
            if not against(other, space):
                return False
        return True

    # --- search ---------------------------------------------------------------

    def neighbours(self, node):
        layer, ix, iy = node
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            jx, jy = ix + dx, iy + dy
            if 0 <= jx < len(self.xs) and 0 <= jy < len(self.ys):
                yield (layer, jx, jy)
        if layer == M1:
            yield (POLY, ix, iy)
            if self.rules.metal2 and self.metal2_now:
                yield (M2, ix, iy)
        else:
            yield (M1, ix, iy)

    def point(self, node):
        return (self.xs[node[1]], self.ys[node[2]])

    def move_shapes(self, net, node, other):
        if node[0] != other[0]:
            vias = self.via1_shapes if M2 in (node[0], other[0]) else self.via_shapes
            return [Shape(shape.layer, shape.box, net, shape.kind, routed=True)
                    for shape in vias(net, self.point(node))]
        return [Shape(PLANE[node[0]], self.segment_box(node[0], self.point(node), self.point(other)), net, "wire",
                      routed=True)]

    def move_cost(self, node, other):
        if node[0] != other[0]:
            return VIA1_COST if M2 in (node[0], other[0]) else VIA_COST
        (x1, y1), (x2, y2) = self.point(node), self.point(other)
        length = abs(x1 - x2) + abs(y1 - y2)
        return length * {M1: 1, POLY: POLY_FACTOR, M2: M2_FACTOR}[node[0]]

    def move_clashes(self, store, net, node, other):
        nets = set()
        for shape in self.move_shapes(net, node, other):
            found = self.clashes(store, shape)
            if found is None:
                return None
            nets |= found
        return nets

    def connect(self, store, net, sources, targets, penalty):
        """Cheapest path from a source node to a target node, or None.

        targets maps a node to the extra cost of ending there; penalty(key, nets)
        prices a move that comes too near the routed nets in nets.
        """
        cache = {}

        def price(node, other):
            key = (node, other) if node <= other else (other, node)
            if key not in cache:
                nets = self.move_clashes(store, net, node, other)
                cache[key] = None if nets is None else self.move_cost(node, other) + penalty(key, nets)
            return cache[key]

        # a search state is a node and the direction it was entered by, so that a bend can be priced
        # 1 along x, 2 along y, 3 through a via; two vias in a row would leave a bare pad
        def heading(node, other):
            if node[0] != other[0]:
                return 3
            return 1 if node[2] == other[2] else 2

        distance = {(node, 0): 0 for node in sources}
        previous = {}
        queue = [(0, 0, node, 0) for node in sorted(sources)]
        heapq.heapify(queue)
        while queue:
            cost, final, node, entered = heapq.heappop(queue)
            if final:
                path = [node]
                state = (node, entered)
                while state in previous:
                    state = previous[state]
                    path.append(state[0])
                return path[::-1]
            if cost > distance.get((node, entered), float("inf")):
                continue
            if node in targets:
                heapq.heappush(queue, (cost + targets[node], 1, node, entered))
            for other in self.neighbours(node):
                step = price(node, other)
                if step is None:
                    continue
                direction = heading(node, other)
                if direction == 3 and entered == 3:
                    continue
                if entered in (1, 2) and direction in (1, 2) and direction != entered:
                    step += BEND_COST
                total = cost + step
                if total < distance.get((other, direction), float("inf")):
                    distance[(other, direction)] = total
                    previous[(other, direction)] = (node, entered)
                    heapq.heappush(queue, (total, 0, other, direction))
        return None

    # --- pins -----------------------------------------------------------------

    def pin_pad(self, net, x, y, width, length, upright):
        """A Metal1 landing centred on x, y: width across and length along, standing or lying."""
        across, along = (width, length) if upright else (length, width)
        return Shape("M1", (x - across // 2, y - along // 2, x + across // 2, y + along // 2), net, "pin",
                     routed=True)

    def pin_reserve(self, net, x, y, upright):
        """The block's Via1 on a landing and its Metal2 pad, kept clear of the cell's other nets but not drawn."""
        rules = self.rules
        if not rules.metal2:
            return []
        half = rules.via1_size // 2
        across, along = half + rules.metal2_enclosure, half + rules.metal2_endcap
        across, along = (across, along) if upright else (along, across)
        return [Shape("VIA1", (x - half, y - half, x + half, y + half), net, "reserve", routed=True),
                Shape("M2", (x - across, y - along, x + across, y + along), net, "reserve", routed=True)]

    def pin_clashes(self, store, net, request, node, upright):
        """Nets that a pin landing and its reserve come too near, or None when a fixed shape blocks it."""
        x, y = self.point(node)
        nets = set()
        for shape in [self.pin_pad(net, x, y, request.width, request.length, upright)] + \
                self.pin_reserve(net, x, y, upright):
            found = self.clashes(store, shape)
            if found is None:
                return None
            nets |= found
        return nets

    def pin_targets(self, store, request, penalty):
        """Every Metal1 node with room for the pin's landing, each with the cost of its clashes.

        Of the two ways round, the one with fewer clashes is kept; standing wins a tie.
        """
        targets, ways = {}, {}
        for ix in range(len(self.xs)):
            for iy in range(len(self.ys)):
                node = (M1, ix, iy)
                for upright in (True, False):
                    nets = self.pin_clashes(store, request.net, request, node, upright)
                    if nets is None:
                        continue
                    cost = penalty(("pin", node), nets)
                    if node not in targets or cost < targets[node]:
                        targets[node], ways[node] = cost, upright
        return targets, ways

    # --- nets -----------------------------------------------------------------

    def route_net(self, store, net, terminals, pin, penalty=None):
        """Route one net into store and return its RoutedNet; clashes are judged by clashes_of.

        allow_metal2 is True, False, or the set of nets that may use Metal2.
        """
        allowed = self.allow_metal2
        self.metal2_now = allowed if isinstance(allowed, bool) else net in allowed
        penalty = penalty or (lambda key, nets: HARD if nets else 0)
        routed = RoutedNet(net)
        groups = [set(group.nodes) for group in terminals]
        if not groups:
            if pin is None:
                return routed
            raise RouteError(f"net {net} has a pin but no terminal")
        tree = set(groups.pop(0))

        def commit(path):
            for node, other in zip(path, path[1:]):
                routed.moves.append((node, other))
                for shape in self.move_shapes(net, node, other):
                    store.add(shape)
                    routed.shapes.append(shape)
            tree.update(path)

        while groups:
            targets = dict.fromkeys(set().union(*groups), 0)
            path = self.connect(store, net, tree, targets, penalty)
            if path is None:
                raise RouteError(f"net {net}: no path to a terminal")
            commit(path)
            reached = path[-1]
            for group in groups:
                if reached in group:
                    tree.update(group)
                    groups.remove(group)
                    break

        if pin is not None:
            targets, ways = self.pin_targets(store, pin, penalty)
            if not targets:
                raise RouteError(f"net {net}: no room for its pin")
            path = self.connect(store, net, tree, targets, penalty)
            if path is None:
                raise RouteError(f"net {net}: no path to a pin position")
            commit(path)
            self.place_pin(store, routed, pin, path[-1], ways[path[-1]])
        return routed

    def place_pin(self, store, routed, request, node, upright):
        x, y = self.point(node)
        bar = self.pin_pad(routed.net, x, y, request.width, request.length, upright)
        store.add(bar)
        routed.shapes.append(bar)
        routed.pin, routed.pin_node, routed.pin_upright, routed.pin_request = bar.box, node, upright, request
        routed.reserved = self.pin_reserve(routed.net, x, y, upright)
        for shape in routed.reserved:
            store.add(shape)

    def others(self, result, net):
        """The routed and reserved shapes of every net but net."""
        store = ShapeStore()
        for other, routed in result.items():
            if other != net:
                for shape in routed.shapes + routed.reserved:
                    store.add(shape)
        return store

    def own_vias(self, routed):
        """Via moves of one net whose cuts come nearer one another than the cut space."""
        cuts = []
        for node, other in routed.moves:
            if node[0] != other[0]:
                key = (node, other) if node <= other else (other, node)
                for shape in self.move_shapes(routed.net, node, other):
                    if shape.layer in ("CONT", "VIA1"):
                        cuts.append((key, shape))
        space = {"CONT": self.rules.contact_space, "VIA1": self.rules.via1_space}
        found = []
        for index, (key, shape) in enumerate(cuts):
            for other_key, other in cuts[index + 1:]:
                if other.layer != shape.layer or other.box == shape.box:
                    continue
                if box_distance_squared(shape.box, other.box) < space[shape.layer] ** 2:
                    found.append((key, routed.net, (routed.net,)))
                    found.append((other_key, routed.net, (routed.net,)))
        return found

    def clashes_of(self, result, net):
        """Moves and pin of one routed net that come too near another routed net or its own cuts."""
        store = self.others(result, net)
        routed = result[net]
        found = self.own_vias(routed)
        for node, other in routed.moves:
            nets = self.move_clashes(store, net, node, other)
            if nets is None or nets:
                key = (node, other) if node <= other else (other, node)
                found.append((key, net, tuple(sorted(nets or ()))))
        if routed.pin is not None:
            nets = self.pin_clashes(store, net, routed.pin_request, routed.pin_node, routed.pin_upright)
            if nets is None or nets:
                found.append((("pin", routed.pin_node), net, tuple(sorted(nets or ()))))
        return found

    def cost_of(self, routed):
        return sum(self.move_cost(node, other) for node, other in routed.moves)

    def shorten(self, result, nets, terminals, pins):
        """Each net routed again on its own among the others' routes, kept where it is clear and cheaper.

        The exact model finds a route with no regard to length, so this pass
        takes out its detours.
        """
        for net in nets:
            store = self.others(result, net)
            try:
                candidate = self.route_net(store, net, terminals.get(net, []), pins.get(net))
            except RouteError:
                continue
            trial = dict(result)
            trial[net] = candidate
            if self.clashes_of(trial, net):
                continue
            if self.cost_of(candidate) < self.cost_of(result[net]):
                result[net] = candidate
        return result

    def route(self, nets, terminals, pins, passes=PASSES):
        """Route every net with negotiated congestion; a fixed count of passes.

        Each pass rips up one net at a time and routes it again among the
        present routes of all others; a pass that leaves no clash ends it.
        """
        history = {}
        present = 1.0
        result = {}
        clashing = []
        for number in range(passes):
            def penalty(key, nets, present=present):
                if not nets:
                    return history.get(key, 0)
                return CLASH_COST * present * len(nets) + history.get(key, 0)

            # the net order turns by one on each pass, so no net always routes first
            turn = number % len(nets) if nets else 0
            for net in nets[turn:] + nets[:turn]:
                store = self.others(result, net)
                result[net] = self.route_net(store, net, terminals.get(net, []), pins.get(net), penalty)
            clashing = [found for net in nets for found in self.clashes_of(result, net)]
            if not clashing:
                return result, number + 1
            for key, _, _ in clashing:
                history[key] = history.get(key, 0) + HISTORY_COST
            present *= PRESENT_GROWTH
        pairs = sorted({(net, other) for _, net, others in clashing for other in others})
        error = RouteError(f"routing failed after {passes} passes: {len(clashing)} moves still clash, "
                           + ", ".join(f"{net} with {other}" for net, other in pairs))
        error.partial = result
        error.clashing = clashing
        raise error
