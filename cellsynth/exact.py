# ==============================================================================
# exact.py                          exact cell routing model in OR-Tools CP-SAT
# ==============================================================================
#
# The items of the routing grid written as one constraint model.  A net may
# use an item only where the grid keeps it for that net.  Two items of a
# metal or poly pair are never used by two different nets, and two items of
# a cut pair are never both used.  Each net is one flow from its first
# terminal to all others and to one pin landing.  The solver runs on one
# worker with a fixed seed and stops after a fixed count of conflicts or of
# deterministic work units, so its answer is a route, a proof that none
# exists on this grid with these contact sites, or "undecided".

from dataclasses import dataclass, field

import numpy
import ortools
from ortools.sat.python import cp_model

from cellsynth.grid import DIFF, DIFF_CONTACT, GATE_CONTACT, PIN, VIA1
from cellsynth.route import RouteError, route_net

CONFLICTS = 500
WORK = 10
SEED = 1
# Each metal or poly pair is written once for every net that may use its first item, so the model grows
# with pairs times nets; above this count it is not built and the try is undecided.
TERMS = 150_000

ROUTED, INFEASIBLE, UNDECIDED, REFUSED = "routed", "infeasible", "undecided", "refused"


def terms(grid):
    """Pair constraints that the model of a grid would hold."""
    first, second = grid.other_pairs
    keep = first < second
    nets = numpy.zeros(len(grid.items), dtype=numpy.int64)
    for items in grid.legal.values():
        nets[sorted(items)] += 1
    return int(nets[first[keep]].sum())


@dataclass
class Decision:
    """What the model found: a route, a proof of none, or undecided at the limit."""
    status: str
    use: dict = field(default_factory=dict)
    conflicts: int = 0
    branches: int = 0
    work: float = 0.0
    limit: int = CONFLICTS
    variables: int = 0
    constraints: int = 0
    terms: int = 0
    grid: str = ""

    def text(self):
        counts = f"{self.conflicts} conflicts, limit {self.limit}"
        if self.status == INFEASIBLE:
            return f"no route on grid {self.grid}, proved in {counts}"
        if self.status == UNDECIDED and self.terms > TERMS:
            return f"undecided on grid {self.grid}: {self.terms} pair terms, over the model's {TERMS}"
        if self.status == UNDECIDED:
            return f"undecided on grid {self.grid} at {counts}"
        if self.status == REFUSED:
            return f"routed on grid {self.grid} in {counts}, but a piece stays under its least area"
        return f"routed on grid {self.grid} by the exact model in {counts}"


def version():
    """OR-Tools release, which the report keeps because another release may stop on another solution."""
    return ortools.__version__


def describe(grid):
    """Short name of a grid: its lines, its layers and its contact sites."""
    layers = "poly and Metal1"
    if grid.metal2_nets:
        layers = "poly, Metal1 and Metal2 for " + " ".join(sorted(grid.metal2_nets))
    return f"{len(grid.xs)} x {len(grid.ys)} on {layers} with {len(grid.sites)} contact sites"


class Model:
    """Variables and constraints of one routing problem; solve() decides it."""

    def __init__(self, grid, nets, terminals):
        self.grid = grid
        self.nets = list(nets)
        self.terminals = terminals
        self.model = cp_model.CpModel()
        self.use = {}
        self.flows = {}
        self.constraints = 0
        self.add_items()
        self.add_pairs()
        self.add_stacks()
        self.add_flows()

    def constrain(self, constraint):
        self.constraints += 1
        return constraint

    def add_items(self):
        grid, model = self.grid, self.model
        self.users = {}
        for net in self.nets:
            for number in sorted(grid.legal.get(net, ())):
                variable = model.NewBoolVar(f"{net}.{number}")
                self.use[net, number] = variable
                self.users.setdefault(number, []).append((net, variable))
        self.used = {}
        for number, owners in self.users.items():
            if len(owners) > 1:
                self.constrain(model.AddAtMostOne([variable for _, variable in owners]))
            self.used[number] = sum(variable for _, variable in owners)

    def add_pairs(self):
        model, users, used = self.model, self.users, self.used
        first, second = self.grid.other_pairs
        count = len(self.grid.items)
        keys = numpy.unique(first[first < second] * count + second[first < second])
        for a, b in zip((keys // count).tolist(), (keys % count).tolist()):
            if a not in users or b not in users:
                continue
            owners_b = dict(users[b])
            nets_a = {net for net, _ in users[a]}
            if len(nets_a) == 1 and set(owners_b) == nets_a:
                continue
            for net, variable in users[a]:
                other = used[b] - owners_b[net] if net in owners_b else used[b]
                self.constrain(model.Add(variable + other <= 1))
        first, second = self.grid.cut_pairs
        keep = first < second
        for a, b in zip(first[keep].tolist(), second[keep].tolist()):
            if a in users and b in users:
                self.constrain(model.Add(used[a] + used[b] <= 1))

    def add_stacks(self):
        """No Via1 on a contact of the same net: the Metal1 between them would be a bare pad."""
        grid = self.grid
        places = {}
        for number, (kind, first, second, _) in enumerate(grid.items):
            if kind in (GATE_CONTACT, VIA1, DIFF_CONTACT) and number in self.users:
                node = first if kind != DIFF_CONTACT else second
                places.setdefault((node[1], node[2]), []).append(number)
        for numbers in places.values():
            kinds = {grid.items[number][0] for number in numbers}
            if VIA1 not in kinds or len(numbers) < 2:
                continue
            for net in self.nets:
                variables = [self.use[net, number] for number in numbers if (net, number) in self.use]
                if len(variables) > 1:
                    self.constrain(self.model.AddAtMostOne(variables))

    def add_flows(self):
        """One flow a net from its first terminal to every other terminal and to its pin landing."""
        grid, model = self.grid, self.model
        for net in self.nets:
            groups = [sorted(group.nodes) for group in self.terminals.get(net, [])]
            pins = [number for number in grid.pin_items.get(net, []) if (net, number) in self.use]
            if net in grid.pins and not groups:
                raise RouteError(f"net {net} has a pin but no terminal")
            if net in grid.pins and not pins:
                self.constrain(model.AddBoolOr([]))
                continue
            sinks = len(groups) - 1 + (1 if pins else 0)
            if not groups:
                continue
            if sinks == 0:
                # a junction alone still takes one contact
                contacts = [self.use[net, number] for node in groups[0] if node[0] == DIFF
                            for number, _ in grid.adjacent.get(node, ()) if (net, number) in self.use]
                if contacts:
                    self.constrain(model.AddBoolOr(contacts))
                continue
            balance = {}
            for number in sorted(grid.legal.get(net, ())):
                kind, node, other, _ = grid.items[number]
                if kind == PIN:
                    continue
                variable = self.use[net, number]
                forward = model.NewIntVar(0, sinks, "")
                backward = model.NewIntVar(0, sinks, "")
                self.constrain(model.Add(forward + backward <= sinks * variable))
                balance.setdefault(node, []).extend([(-1, forward), (1, backward)])
                balance.setdefault(other, []).extend([(1, forward), (-1, backward)])
                self.flows[net, number] = (forward, backward)
            for index, group in enumerate(groups):
                hub = ("hub", index)
                for node in group:
                    out = model.NewIntVar(0, sinks, "")
                    back = model.NewIntVar(0, sinks, "")
                    balance.setdefault(node, []).extend([(1, out), (-1, back)])
                    balance.setdefault(hub, []).extend([(-1, out), (1, back)])
                balance[hub].append((1, sinks) if index == 0 else (-1, 1))
            if pins:
                for number in pins:
                    node = grid.items[number][1]
                    flow = model.NewIntVar(0, 1, "")
                    self.constrain(model.Add(flow <= self.use[net, number]))
                    balance.setdefault(node, []).append((-1, flow))
                    balance.setdefault(("pin",), []).append((1, flow))
                self.constrain(model.AddExactlyOne([self.use[net, number] for number in pins]))
                balance[("pin",)].append((-1, 1))
            for place, terms in balance.items():
                self.constrain(model.Add(sum(sign * term for sign, term in terms) == 0))

    # --- solving --------------------------------------------------------------

    def solve(self, limit=CONFLICTS, work=WORK):
        if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
            raise ValueError(f"conflict limit must be a whole number above 0, not {limit!r}")
        if isinstance(work, bool) or not isinstance(work, (int, float)) or not work > 0:
            raise ValueError(f"work limit must be a number above 0, not {work!r}")
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_number_of_conflicts = limit
        # the conflict count leaves out the solver's first pass, so its deterministic work is capped as well
        solver.parameters.max_deterministic_time = work
        solver.parameters.cp_model_presolve = False
        solver.parameters.cut_level = 0
        status = solver.Solve(self.model)
        decision = Decision(UNDECIDED, conflicts=solver.NumConflicts(), branches=solver.NumBranches(), limit=limit,
                            work=solver.ResponseProto().deterministic_time, variables=len(self.use),
                            constraints=self.constraints, grid=describe(self.grid))
        if status == cp_model.INFEASIBLE:
            decision.status = INFEASIBLE
        elif status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            decision.status = ROUTED
            decision.use = self.chosen(solver)
        elif status != cp_model.UNKNOWN:
            raise ValueError(f"exact model is {solver.StatusName(status)}")
        return decision

    def chosen(self, solver):
        """Items of every net that carry flow, its pin landing and a lone junction's contact."""
        use = {}
        for net in self.nets:
            items = []
            for number in sorted(self.grid.legal.get(net, ())):
                kind = self.grid.items[number][0]
                if not solver.Value(self.use[net, number]):
                    continue
                forward, backward = self.flows.get((net, number), (None, None))
                if kind == PIN or forward is None or solver.Value(forward) + solver.Value(backward) > 0:
                    items.append(number)
            use[net] = items
        return use


def shorten(grid, use, terminals):
    """Each net routed again alone among the others' items, kept where it is clear and cheaper.

    The model finds a route with no regard to length, so this pass takes out
    its detours.
    """
    count = len(grid.items)
    other_rows = grid.other_rows()
    for net in sorted(use):
        blocked = numpy.zeros(count, dtype=bool)
        for other, items in use.items():
            if other == net or not items:
                continue
            for number in items:
                blocked[other_rows[number]] = True
                blocked[grid.cut_rows[number]] = True
        price = numpy.array([item[3] for item in grid.items], dtype=float)
        price[blocked | ~grid.legal_mask[net]] = numpy.inf
        try:
            candidate = route_net(grid, net, terminals.get(net, []), price.tolist())
        except RouteError:
            continue
        if grid.clashing_items({**use, net: candidate}).get(net):
            continue
        if sum(grid.item_cost(number) for number in candidate) < sum(grid.item_cost(number) for number in use[net]):
            use[net] = candidate
    return use


def decide(grid, nets, terminals, limit=CONFLICTS, work=WORK, area=None):
    """Route, proof of none, or undecided for the routing problem of one grid.

    A route is shortened net by net and then refused where a Metal1 or
    Metal2 piece stays under its least area, which is never a proof.
    """
    size = terms(grid)
    if size > TERMS:
        return Decision(UNDECIDED, limit=limit, terms=size, grid=describe(grid))
    decision = Model(grid, nets, terminals).solve(limit, work)
    decision.terms = size
    if decision.status == ROUTED:
        decision.use = shorten(grid, decision.use, terminals)
        if area is not None and area(decision.use):
            decision.status = REFUSED
    return decision
