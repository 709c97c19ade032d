# ==============================================================================
# route.py                          grid router on poly and Metal1
# ==============================================================================

import heapq
from dataclasses import dataclass, field

M1, POLY = 0, 1
LAYER_NAMES = {M1: "Metal1", POLY: "GatPoly"}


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


def box_distance_squared(first, second):
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return dx * dx + dy * dy


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def inside(box, span):
    return span[0] <= box[0] and box[2] <= span[1]


class ShapeStore:
    """Shapes by layer, bucketed along x."""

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
        grown = (box[0] - reach, box[1], box[2] + reach, box[3])
        for key in self._keys(layer, grown):
            for shape in self.buckets.get(key, ()):
                if id(shape) not in seen:
                    seen.add(id(shape))
                    yield shape

    def _keys(self, layer, box):
        first, last = box[0] // self.BUCKET, box[2] // self.BUCKET
        return [(layer, bucket) for bucket in range(first, last + 1)]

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


# --- the grid -----------------------------------------------------------------

@dataclass
class Terminal:
    net: str
    nodes: set
    name: str = ""


@dataclass
class PinRequest:
    net: str
    xs: list
    length: int


@dataclass
class RoutedNet:
    net: str
    shapes: list = field(default_factory=list)
    pin: tuple = None


class Router:
    def __init__(self, xs, ys, spacing, store):
        self.xs = sorted(set(xs))
        self.ys = sorted(set(ys))
        self.rules = spacing
        self.fixed = store
        self.x_index = {x: index for index, x in enumerate(self.xs)}
        self.y_index = {y: index for index, y in enumerate(self.ys)}

    # --- geometry of moves and vias -------------------------------------------

    def segment_box(self, layer, first, second):
        half = self.rules.metal_width // 2 if layer == M1 else self.rules.poly_width // 2
        (x1, y1), (x2, y2) = first, second
        return (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via_shapes(self, net, point):
        rules, (x, y) = self.rules, point
        half = rules.contact_size // 2
        pad = half + rules.poly_enclosure
        metal = (x - rules.metal_width // 2, y - half - rules.metal_endcap,
                 x + rules.metal_width // 2, y + half + rules.metal_endcap)
        return [Shape("CONT", (x - half, y - half, x + half, y + half), net, "via"),
                Shape("POLY", (x - pad, y - pad, x + pad, y + pad), net, "pad"),
                Shape("M1", metal, net, "pad")]

    # --- spacing checks -------------------------------------------------------

    def _clear(self, store, shape):
        rules = self.rules
        box, net = shape.box, shape.net
        if shape.layer == "M1":
            if box[0] < rules.left or box[2] > rules.right:
                return self._rail_exception(shape)
            return self._apart(store, shape, "M1", rules.metal_space)
        if shape.layer == "POLY":
            if box[0] < rules.left or box[2] > rules.right:
                return False
            if not self._apart(store, shape, "POLY", rules.poly_space):
                return False
            for other in store.near("ACTIV", box, rules.poly_to_activ):
                if other.gate and other.gate[2] == net and inside(box, other.gate):
                    continue
                if overlaps(box, other.box) or box_distance_squared(box, other.box) < rules.poly_to_activ ** 2:
                    return False
            for other in store.near("CONT", box, rules.contact_to_gate):
                if other.kind == "diff" and box_distance_squared(box, other.box) < rules.contact_to_gate ** 2:
                    return False
                if other.kind == "diff" and overlaps(box, other.box):
                    return False
            return True
        if shape.layer == "CONT":
            for other in store.near("CONT", box, rules.contact_space):
                if other.box == box and other.net == net:
                    continue
                if overlaps(box, other.box) or box_distance_squared(box, other.box) < rules.contact_space ** 2:
                    return False
            for other in store.near("ACTIV", box, rules.contact_to_activ):
                if overlaps(box, other.box) or box_distance_squared(box, other.box) < rules.contact_to_activ ** 2:
                    return False
            return True
        raise RouteError(f"no spacing rule for layer {shape.layer}")

    def _rail_exception(self, shape):
        return False

    def _apart(self, store, shape, layer, space):
        box, net = shape.box, shape.net
        # Shapes of one net may come closer than the space rule, because the moves of a path overlap one
        # another, so a notch inside one net is left to the kit's DRC.
        for other in store.near(layer, box, space):
            if other.net == net:
                continue
            if overlaps(box, other.box) or box_distance_squared(box, other.box) < space * space:
                return False
        return True

    # --- search ---------------------------------------------------------------

    def neighbours(self, node):
        layer, ix, iy = node
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            jx, jy = ix + dx, iy + dy
            if 0 <= jx < len(self.xs) and 0 <= jy < len(self.ys):
                yield (layer, jx, jy)
        yield (1 - layer, ix, iy)

    def point(self, node):
        return (self.xs[node[1]], self.ys[node[2]])

    def move_shapes(self, net, node, other):
        if node[0] != other[0]:
            return self.via_shapes(net, self.point(node))
        layer = "M1" if node[0] == M1 else "POLY"
        return [Shape(layer, self.segment_box(node[0], self.point(node), self.point(other)), net, "wire")]

    def move_cost(self, node, other):
        if node[0] != other[0]:
            return 400
        (x1, y1), (x2, y2) = self.point(node), self.point(other)
        length = abs(x1 - x2) + abs(y1 - y2)
        return length * (1 if node[0] == M1 else 4)

    def connect(self, store, net, sources, targets):
        """Cheapest path from any source node to any target node, or None."""
        cache = {}

        def allowed(node, other):
            key = (node, other) if node <= other else (other, node)
            if key not in cache:
                cache[key] = all(self._clear(store, shape) for shape in self.move_shapes(net, node, other))
            return cache[key]

        distance = {node: 0 for node in sources}
        previous = {}
        queue = [(0, node) for node in sorted(sources)]
        heapq.heapify(queue)
        while queue:
            cost, node = heapq.heappop(queue)
            if cost > distance.get(node, float("inf")):
                continue
            if node in targets:
                path = [node]
                while path[-1] in previous:
                    path.append(previous[path[-1]])
                return path[::-1]
            for other in self.neighbours(node):
                if not allowed(node, other):
                    continue
                total = cost + self.move_cost(node, other)
                if total < distance.get(other, float("inf")):
                    distance[other] = total
                    previous[other] = node
                    heapq.heappush(queue, (total, other))
        return None

    # --- pins -----------------------------------------------------------------

    def pin_bar(self, net, x, y, length):
        half = self.rules.metal_width // 2
        return Shape("M1", (x - half, y - half, x + half, y + length + half), net, "pin")

    def pin_targets(self, store, request):
        targets = {}
        for x in request.xs:
            if x not in self.x_index:
                continue
            for y in self.ys:
                bar = self.pin_bar(request.net, x, y, request.length)
                if bar.box[3] > self.ys[-1] + self.rules.metal_width:
                    continue
                if self._clear(store, bar):
                    targets[(M1, self.x_index[x], self.y_index[y])] = bar
        return targets

    # --- nets -----------------------------------------------------------------

    def route_net(self, store, net, terminals, pin):
        """Route one net into store; returns its RoutedNet or raises RouteError."""
        routed = RoutedNet(net)
        groups = [set(group.nodes) for group in terminals]
        if not groups and pin is None:
            return routed
        if groups:
            tree = set(groups.pop(0))
        else:
            raise RouteError(f"net {net} has a pin but no terminal")

        def commit(path):
            for node, other in zip(path, path[1:]):
                for shape in self.move_shapes(net, node, other):
                    store.add(shape)
                    routed.shapes.append(shape)
            tree.update(path)

        while groups:
            targets = set().union(*groups)
            path = self.connect(store, net, tree, targets)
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
            bars = self.pin_targets(store, pin)
            if not bars:
                raise RouteError(f"net {net}: no room for its pin")
            path = self.connect(store, net, tree, set(bars))
            if path is None:
                raise RouteError(f"net {net}: no path to a pin position")
            commit(path)
            bar = bars[path[-1]]
            store.add(bar)
            routed.shapes.append(bar)
            routed.pin = bar.box
        return routed

    def route(self, nets, terminals, pins, attempts=40):
        """Route every net, moving a failed net to the front; fixed count of attempts."""
        order = list(nets)
        failures = []
        for attempt in range(attempts):
            store = self.fixed.copy()
            result, failed = {}, None
            for net in order:
                try:
                    result[net] = self.route_net(store, net, terminals.get(net, []), pins.get(net))
                except RouteError as error:
                    failed = (net, str(error))
                    break
            if failed is None:
                return result, store, attempt + 1
            failures.append(failed)
            order.remove(failed[0])
            order.insert(0, failed[0])
        reasons = "; ".join(f"{net}: {why}" for net, why in failures[-3:])
        error = RouteError(f"routing failed after {attempts} attempts ({reasons})")
        error.partial = result
        raise error
