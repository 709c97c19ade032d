# ==============================================================================
# exact.py                          exact cell routing model in OR-Tools CP-SAT
# ==============================================================================
#
# The grid of the negotiated router, written as one constraint model.  Every
# wire between neighbouring nodes, every contact and every Via1 is an item;
# a net may use an item only where the item's shapes clear the fixed shapes
# for that net.  Items of different nets that come nearer than the layer's
# space rule exclude one another, and two cuts nearer than the cut space
# exclude one another whatever their nets.  Each net is one flow from its
# first terminal to all others and to one pin landing.  The solver runs on
# one worker with a fixed seed and stops after a fixed count of conflicts or
# of deterministic work units, which it counts the same way on every run:
# its answer is a route, a proof that none exists on this grid, or
# "undecided".

from collections import defaultdict
from dataclasses import dataclass, field

import numpy
import ortools
from ortools.sat.python import cp_model

from cellsynth.route import M1, M2, POLY, RoutedNet, RouteError, ShapeStore

CONFLICTS = 500
WORK = 40
SEED = 1
CHUNK = 400
CUT_LAYERS = ("CONT", "VIA1")

ROUTED, INFEASIBLE, UNDECIDED = "routed", "infeasible", "undecided"


@dataclass
class Decision:
    """What the model found: a route, a proof of none, or undecided at the limit."""
    status: str
    routed: dict = field(default_factory=dict)
    conflicts: int = 0
    branches: int = 0
    work: float = 0.0
    limit: int = CONFLICTS
    variables: int = 0
    cliques: int = 0
    layers: str = ""

    def text(self):
        counts = f"{self.conflicts} conflicts, limit {self.limit}"
        if self.status == INFEASIBLE:
            return f"no route on {self.layers}, proved in {counts}"
        if self.status == UNDECIDED:
            return f"undecided on {self.layers} at {counts}"
        return f"routed on {self.layers} by the exact model in {counts}"


def version():
    """OR-Tools release, which the report keeps because another release may stop on another solution."""
    return ortools.__version__


# --- geometry -----------------------------------------------------------------

def spaces(rules):
    """Space rule of each routed layer, in database units."""
    return {"M1": rules.metal_space, "POLY": rules.poly_space, "CONT": rules.contact_space,
            "M2": rules.metal2_space, "VIA1": rules.via1_space}


def halfway_points(first, second, space):
    """Points halfway between the nearest points of each pair of boxes nearer than space.

    first is a slice of second that starts at second's first row, so each
    pair is met once.
    """
    low = numpy.maximum(first[:, None, :2], second[None, :, :2])
    high = numpy.minimum(first[:, None, 2:], second[None, :, 2:])
    gap = numpy.maximum(0, low - high)
    close = (gap[..., 0] ** 2 + gap[..., 1] ** 2 < space * space)
    close &= numpy.arange(len(second))[None, :] > numpy.arange(len(first))[:, None]
    # the middle of the overlap, or of the gap, on each axis
    return ((low + high) // 2)[close]


def bits(mask):
    """Positions of the set bits of a whole number, lowest first."""
    found = []
    while mask:
        low = mask & -mask
        found.append(low.bit_length() - 1)
        mask ^= low
    return found


class Model:
    """Items, conflicts and flows of one routing problem; solve() decides it."""

    def __init__(self, router, nets, terminals, pins, metal2_nets=()):
        self.router = router
        self.nets = list(nets)
        self.terminals = terminals
        self.pins = pins
        self.metal2_nets = set(metal2_nets)
        self.space = spaces(router.rules)
        self.items = []
        self.item_shapes = []
        self.allowed = defaultdict(list)
        self.pin_items = defaultdict(list)
        self.landing_conflicts = defaultdict(list)
        self.cliques = []
        self.collect_items()
        self.collect_pins()
        self.collect_conflicts()

    # --- items ----------------------------------------------------------------

    def layers_text(self):
        if not self.metal2_nets:
            return "poly and Metal1"
        return "poly, Metal1 and Metal2 for " + " ".join(sorted(self.metal2_nets))

    def collect_items(self):
        router = self.router
        width, height = len(router.xs), len(router.ys)
        planes = [M1, POLY] + ([M2] if self.metal2_nets and router.rules.metal2 else [])
        for layer in planes:
            for ix in range(width):
                for iy in range(height):
                    node = (layer, ix, iy)
                    if ix + 1 < width:
                        self.items.append((node, (layer, ix + 1, iy)))
                    if iy + 1 < height:
                        self.items.append((node, (layer, ix, iy + 1)))
                    if layer != M1:
                        self.items.append(((M1, ix, iy), node))
        empty = ShapeStore()
        for index, (node, other) in enumerate(self.items):
            shapes = router.move_shapes("", node, other)
            self.item_shapes.append([(shape.layer, shape.box) for shape in shapes])
            upper = M2 in (node[0], other[0])
            for net in self.nets:
                if upper and net not in self.metal2_nets:
                    continue
                if all(router.clashes(empty, shape) is not None for shape in router.move_shapes(net, node, other)):
                    self.allowed[net].append(index)

    def collect_pins(self):
        router = self.router
        empty = ShapeStore()
        for net in self.nets:
            request = self.pins.get(net)
            if request is None:
                continue
            for ix, x in enumerate(router.xs):
                for iy, y in enumerate(router.ys):
                    for upright in (True, False):
                        if router.pin_clashes(empty, net, request, (M1, ix, iy), upright) is not None:
                            pad = router.pin_pad(net, x, y, request.width, request.length, upright)
                            self.pin_items[net].append(((M1, ix, iy), upright, pad.box))

    # --- conflicts ------------------------------------------------------------

    def shapes_by_layer(self):
        """(key, box) of every item shape that some net may draw, by layer."""
        used = sorted({index for indices in self.allowed.values() for index in indices})
        layers = defaultdict(list)
        for index in used:
            for layer, box in self.item_shapes[index]:
                layers[layer].append((("item", index), box))
        return layers

    def collect_landing_conflicts(self, layers):
        """For each pin landing, the items and other landings too near it or the block's Via1 upon it.

        The landing is Metal1; the Via1 and Metal2 pad that the block will put
        on it are kept clear as well.
        """
        router = self.router
        landings = defaultdict(list)
        for net in self.nets:
            for number, (node, upright, box) in enumerate(self.pin_items[net]):
                key = ("pin", net, number)
                landings["M1"].append((key, box))
                for shape in router.pin_reserve(net, *router.point(node), upright):
                    landings[shape.layer].append((key, shape.box))
        for layer, pads in sorted(landings.items()):
            space = self.space[layer]
            shapes = layers.get(layer, []) + pads
            boxes = numpy.array([box for _, box in shapes], dtype=numpy.int64).reshape(-1, 4)
            for start in range(0, len(pads), CHUNK):
                chunk = numpy.array([box for _, box in pads[start:start + CHUNK]], dtype=numpy.int64)
                low = numpy.maximum(chunk[:, None, :2], boxes[None, :, :2])
                high = numpy.minimum(chunk[:, None, 2:], boxes[None, :, 2:])
                gap = numpy.maximum(0, low - high)
                close = gap[..., 0] ** 2 + gap[..., 1] ** 2 < space * space
                for offset, row in enumerate(close):
                    key = pads[start + offset][0]
                    self.landing_conflicts[key] += [(shapes[index][0], layer)
                                                    for index in numpy.flatnonzero(row).tolist()
                                                    if shapes[index][0] != key]

    def collect_conflicts(self):
        """Cliques of shapes that lie pairwise nearer than the space rule.

        Every shape nearer than half the space to one point is nearer than
        the space to every other such shape, so the shapes around a point
        form a clique.  For each conflicting pair the point halfway between
        their nearest points lies nearer than half the space to both, so the
        cliques around those points hold every conflicting pair.  A clique
        inside a larger one is dropped.  Coordinates are doubled so that
        halfway points stay whole numbers.
        """
        layers = self.shapes_by_layer()
        self.collect_landing_conflicts(layers)
        for layer, shapes in sorted(layers.items()):
            space = 2 * self.space[layer]
            keys = [key for key, _ in shapes]
            boxes = 2 * numpy.array([box for _, box in shapes], dtype=numpy.int64).reshape(-1, 4)
            points = numpy.unique(numpy.concatenate(
                [halfway_points(boxes[start:start + CHUNK], boxes[start:], space)
                 for start in range(0, len(boxes), CHUNK)] + [numpy.zeros((0, 2), dtype=numpy.int64)]), axis=0)
            # each clique as a whole number with one bit per shape
            found = set()
            for start in range(0, len(points), CHUNK):
                chunk = points[start:start + CHUNK]
                # points come sorted by x, so a chunk meets only the boxes of a narrow band
                band = numpy.flatnonzero((boxes[:, 0] < chunk[-1, 0] + space) & (boxes[:, 2] > chunk[0, 0] - space))
                local = boxes[band]
                dx = numpy.maximum(0, numpy.maximum(local[None, :, 0] - chunk[:, None, 0],
                                                    chunk[:, None, 0] - local[None, :, 2]))
                dy = numpy.maximum(0, numpy.maximum(local[None, :, 1] - chunk[:, None, 1],
                                                    chunk[:, None, 1] - local[None, :, 3]))
                inside = 4 * (dx * dx + dy * dy) < space * space
                rows = inside[inside.sum(axis=1) > 1]
                distinct = {}
                for row, packed in zip(rows, numpy.packbits(rows, axis=1)):
                    distinct.setdefault(packed.tobytes(), row)
                for row in distinct.values():
                    mask = 0
                    for index in band[row].tolist():
                        mask |= 1 << index
                    found.add(mask)
            kept = []
            member_of = defaultdict(list)
            for mask in sorted(found, key=lambda mask: (-mask.bit_count(), mask)):
                first = (mask & -mask).bit_length() - 1
                if any(mask & kept[number] == mask for number in member_of[first]):
                    continue
                members = bits(mask)
                for index in members:
                    member_of[index].append(len(kept))
                kept.append(mask)
                self.cliques.append((layer, [keys[index] for index in members]))

    # --- model ----------------------------------------------------------------

    def build(self):
        model = cp_model.CpModel()
        router = self.router
        use = {}
        for net in self.nets:
            for index in self.allowed[net]:
                use[net, ("item", index)] = model.NewBoolVar(f"{net}.{index}")
            for number, _ in enumerate(self.pin_items[net]):
                use[net, ("pin", net, number)] = model.NewBoolVar(f"{net}.pin{number}")
        users = defaultdict(list)
        for (net, key), variable in use.items():
            users[key].append((net, variable))
        # one net per item
        for key, owners in users.items():
            if len(owners) > 1:
                model.AddAtMostOne([variable for _, variable in owners])

        # cliques: one net on metal and poly, one cut on cut layers
        for layer, members in self.cliques:
            if layer in CUT_LAYERS:
                model.AddAtMostOne([variable for key in members for _, variable in users[key]])
                continue
            by_net = defaultdict(list)
            for key in members:
                for net, variable in users[key]:
                    by_net[net].append(variable)
            if len(by_net) < 2:
                continue
            present = []
            for net, variables in sorted(by_net.items()):
                if len(variables) == 1:
                    present.append(variables[0])
                    continue
                flag = model.NewBoolVar("")
                for variable in variables:
                    model.AddImplication(variable, flag)
                present.append(flag)
            model.AddAtMostOne(present)

        # a pin landing and its reserve keep other nets at the space rule, and every other cut at the cut space
        for key, conflicting in sorted(self.landing_conflicts.items()):
            net = key[1]
            others = {}
            for other, layer in conflicting:
                for owner, variable in users[other]:
                    if owner != net or layer in CUT_LAYERS:
                        others[variable.Index()] = variable
            if others:
                model.Add(sum(others[index] for index in sorted(others)) == 0).OnlyEnforceIf(use[net, key])

        # no contact under a Via1 of the same net: the Metal1 between them would be a bare pad
        if self.metal2_nets:
            cuts = defaultdict(list)
            for index, (node, other) in enumerate(self.items):
                if node[0] != other[0]:
                    cuts[(node[1], node[2])].append(("item", index))
            for place, keys in cuts.items():
                for net in self.nets:
                    variables = [use[net, key] for key in keys if (net, key) in use]
                    if len(variables) > 1:
                        model.AddAtMostOne(variables)

        # one flow per net from its first terminal to every other terminal and its pin
        flows = {}
        for net in self.nets:
            groups = [sorted(group.nodes) for group in self.terminals.get(net, [])]
            landings = self.pin_items[net]
            if net in self.pins and not groups:
                raise RouteError(f"net {net} has a pin but no terminal")
            sinks = len(groups) - 1 + (1 if landings else 0)
            if net in self.pins and not landings:
                model.AddBoolOr([])
                continue
            if not groups or sinks == 0:
                continue
            balance = defaultdict(list)
            for index in self.allowed[net]:
                node, other = self.items[index]
                variable = use[net, ("item", index)]
                forward = model.NewIntVar(0, sinks, "")
                backward = model.NewIntVar(0, sinks, "")
                model.Add(forward + backward <= sinks * variable)
                balance[node] += [(-1, forward), (1, backward)]
                balance[other] += [(1, forward), (-1, backward)]
                flows[net, index] = (forward, backward)
            for number, group in enumerate(groups):
                hub = ("hub", number)
                for node in group:
                    out = model.NewIntVar(0, sinks, "")
                    back = model.NewIntVar(0, sinks, "")
                    balance[node] += [(1, out), (-1, back)]
                    balance[hub] += [(-1, out), (1, back)]
                balance[hub].append((1, sinks) if number == 0 else (-1, 1))
            if landings:
                chosen = []
                for number, (node, _, _) in enumerate(landings):
                    variable = use[net, ("pin", net, number)]
                    chosen.append(variable)
                    flow = model.NewIntVar(0, 1, "")
                    model.Add(flow <= variable)
                    balance[node].append((-1, flow))
                    balance[("pin",)].append((1, flow))
                model.AddExactlyOne(chosen)
                balance[("pin",)].append((-1, 1))
            for place, terms in balance.items():
                model.Add(sum(sign * term for sign, term in terms) == 0)
        return model, use, flows

    # --- solving --------------------------------------------------------------

    def solve(self, limit=CONFLICTS, work=WORK):
        if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
            raise ValueError(f"conflict limit must be a whole number above 0, not {limit!r}")
        if isinstance(work, bool) or not isinstance(work, (int, float)) or not work > 0:
            raise ValueError(f"work limit must be a number above 0, not {work!r}")
        model, use, flows = self.build()
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_number_of_conflicts = limit
        # the conflict count leaves out the solver's first pass, so its deterministic work is capped as well
        solver.parameters.max_deterministic_time = work
        # on th22_x1 presolve and these cut families cost more time than they saved
        solver.parameters.cp_model_presolve = False
        solver.parameters.add_cg_cuts = False
        solver.parameters.add_mir_cuts = False
        solver.parameters.add_zero_half_cuts = False
        solver.parameters.add_clique_cuts = False
        status = solver.Solve(model)
        decision = Decision(UNDECIDED, conflicts=solver.NumConflicts(), branches=solver.NumBranches(), limit=limit,
                            work=solver.ResponseProto().deterministic_time,
                            variables=len(use), cliques=len(self.cliques),
                            layers=self.layers_text())
        if status == cp_model.INFEASIBLE:
            decision.status = INFEASIBLE
        elif status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            decision.status = ROUTED
            decision.routed = self.routes(solver, use, flows)
        elif status != cp_model.UNKNOWN:
            raise ValueError(f"exact model is {solver.StatusName(status)}")
        return decision

    def routes(self, solver, use, flows):
        """RoutedNet of every net from a solution; items that carry no flow are left out."""
        router = self.router
        result = {}
        for net in self.nets:
            routed = RoutedNet(net)
            for index in self.allowed[net]:
                forward, backward = flows.get((net, index), (None, None))
                if forward is None or solver.Value(forward) + solver.Value(backward) == 0:
                    continue
                node, other = self.items[index]
                routed.moves.append((node, other))
                routed.shapes += router.move_shapes(net, node, other)
            for number, (node, upright, _) in enumerate(self.pin_items[net]):
                if solver.Value(use[net, ("pin", net, number)]):
                    router.place_pin(ShapeStore(), routed, self.pins[net], node, upright)
            result[net] = routed
        return result


def decide(router, nets, terminals, pins, metal2_nets=(), limit=CONFLICTS, work=WORK):
    """Route, proof of none, or undecided for one routing problem on the router's grid.

    A route found by the model is shortened net by net by the router's own
    path search before it is returned.
    """
    decision = Model(router, nets, terminals, pins, metal2_nets).solve(limit, work)
    if decision.status == ROUTED:
        allowed = router.allow_metal2
        router.allow_metal2 = set(metal2_nets)
        try:
            decision.routed = router.shorten(decision.routed, nets, terminals, pins)
        finally:
            router.allow_metal2 = allowed
    return decision
