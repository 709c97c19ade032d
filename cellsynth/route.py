# ==============================================================================
# route.py                          negotiated router on the cell grid
# ==============================================================================
#
# Every net is routed on the items of the grid.  Items that clash with
# another net's items, or cuts near any cut, only add a cost, which grows on
# each pass for the items that still clash (negotiated congestion, as in
# PathFinder), so a net that walls another one in is moved on a later pass.
# A try stops at the first pass with no clash and no Metal1 piece under its
# least area, or once the count of clashing items has not fallen for STALL
# passes, or after PASSES passes.

import heapq
from dataclasses import dataclass, field

import numpy

from cellsynth.grid import DIFF, DIFF_CONTACT, M1, M2, PIN, POLY, WIRE

CLASH_COST = 2000
HISTORY_COST = 1000
PRESENT_GROWTH = 1.3
BEND_COST = 300
PASSES = 24
STALL = 4


class RouteError(Exception):
    pass


@dataclass
class Terminal:
    net: str
    nodes: set
    name: str = ""


@dataclass
class RoutedNet:
    net: str
    items: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    pin: tuple = None


# --- one net ------------------------------------------------------------------

def heading(grid, number):
    """1 for a wire along x, 2 along y, 3 for a contact or via."""
    kind, first, second, _ = grid.items[number]
    if kind != WIRE:
        return 3
    return 1 if first[2] == second[2] else 2


def search_graph(grid):
    """Nodes of a grid numbered in sorted order, and the items leaving each as (item, far node, heading).

    Worked out once a grid.  Numbers keep the order of the nodes, so the
    search breaks ties as it would on the nodes themselves.
    """
    if not hasattr(grid, "_search"):
        planes = (M1, POLY, M2)
        nodes = {(layer, ix, iy) for layer in planes for ix in range(len(grid.xs)) for iy in range(len(grid.ys))}
        nodes = sorted(nodes | set(grid.site_node.values()) | set(grid.adjacent))
        index = {node: number for number, node in enumerate(nodes)}
        leaving = [()] * len(nodes)
        for node, items in grid.adjacent.items():
            leaving[index[node]] = tuple((number, index[other], heading(grid, number)) for number, other in items)
        grid._search = (nodes, index, leaving)
    return grid._search


class NetSearch:
    """Cheapest paths of one net over item prices; a price of inf bars an item."""

    def __init__(self, grid, net, price):
        self.grid = grid
        self.net = net
        self.price = price

    def path(self, sources, targets):
        """Items of the cheapest path from a source node to a target node, or None.

        targets maps a node to the extra cost of ending there.  A search
        state is a node number times four plus the heading it was entered by.
        """
        nodes, index, leaving = search_graph(self.grid)
        price = self.price
        barred = float("inf")
        ends = {index[node]: cost for node, cost in targets.items()}
        distance = {}
        previous = {}
        queue = []
        for number in sorted(index[node] for node in sources):
            distance[number * 4] = 0
            queue.append((0, 0, number, 0))
        heapq.heapify(queue)
        while queue:
            cost, final, node, entered = heapq.heappop(queue)
            state = node * 4 + entered
            if final:
                items = []
                while state in previous:
                    state, number = previous[state]
                    items.append(number)
                return items[::-1], nodes[node]
            if cost > distance.get(state, barred):
                continue
            if node in ends:
                heapq.heappush(queue, (cost + ends[node], 1, node, entered))
            for number, other, direction in leaving[node]:
                step = price[number]
                if step == barred:
                    continue
                # a via straight onto another via would leave a bare pad between them
                if direction == 3 and entered == 3:
                    continue
                if entered in (1, 2) and direction in (1, 2) and direction != entered:
                    step += BEND_COST
                total = cost + step
                after = other * 4 + direction
                if total < distance.get(after, barred):
                    distance[after] = total
                    previous[after] = (state, number)
                    heapq.heappush(queue, (total, 0, other, direction))
        return None


def route_net(grid, net, terminals, price, pin=True):
    """Items of one net: every terminal joined, then a pin landing if the net has one.

    price is a list with one cost an item.  A net with one terminal that is a
    junction takes its cheapest contact, so no junction is left without one.
    """
    groups = [set(terminal.nodes) for terminal in terminals]
    pin_items = grid.pin_items.get(net, []) if pin else []
    if not groups:
        if net in grid.pins:
            raise RouteError(f"net {net} has a pin but no terminal")
        return []
    if pin and net in grid.pins and not pin_items:
        raise RouteError(f"net {net}: no room for its pin")
    search = NetSearch(grid, net, price)
    used = []
    tree = set(groups.pop(0))
    if not groups and not pin_items:
        contacts = [number for node in tree if node[0] == DIFF for number, _ in grid.adjacent.get(node, ())]
        contacts = [number for number in contacts if price[number] < float("inf")]
        if not contacts and any(node[0] == DIFF for node in tree):
            raise RouteError(f"net {net}: no contact for its junction")
        return [min(contacts, key=lambda number: (price[number], number))] if contacts else []

    def commit(items):
        for number in items:
            used.append(number)
            kind, first, second, _ = grid.items[number]
            tree.update((first, second))
            for other in grid.cut_rows[number].tolist():
                price[other] += CLASH_COST

    while groups:
        targets = dict.fromkeys(set().union(*groups), 0)
        found = search.path(tree, targets)
        if found is None:
            raise RouteError(f"net {net}: no path to a terminal")
        items, reached = found
        commit(items)
        for group in groups:
            if reached in group:
                tree.update(group)
                groups.remove(group)
                break
    if pin_items:
        targets, best = {}, {}
        for number in pin_items:
            node = grid.items[number][1]
            if price[number] < targets.get(node, float("inf")):
                targets[node], best[node] = price[number], number
        if not targets:
            raise RouteError(f"net {net}: no room for its pin")
        found = search.path(tree, targets)
        if found is None:
            raise RouteError(f"net {net}: no path to a pin landing")
        items, reached = found
        commit(items + [best[reached]])
    return used


# --- every net ----------------------------------------------------------------

class Router:
    """Negotiated congestion over a grid; area(use) returns the items of Metal1 pieces under their least area."""

    def __init__(self, grid, terminals, area=None, passes=PASSES, stall=STALL):
        self.grid = grid
        self.terminals = terminals
        self.area = area
        self.passes = passes
        self.stall = stall
        self.history = numpy.zeros(len(grid.items))
        self.base = numpy.array([item[3] for item in grid.items], dtype=float)
        self.passes_run = 0
        self.clash_counts = []

    def reach(self, items):
        """Items that clash with any of items for another net, and the count of near cuts of each item."""
        grid = self.grid
        count = len(grid.items)
        near_metal = numpy.zeros(count)
        near_cut = numpy.zeros(count)
        if items:
            other_rows = grid.other_rows()
            near_metal[numpy.concatenate([other_rows[number] for number in items])] = 1
            partners = [grid.cut_rows[number] for number in items]
            numpy.add.at(near_cut, numpy.concatenate(partners), 1)
        return near_metal, near_cut

    def prices(self, reach, net, present):
        """Price of every item for net: other nets it would clash with, near cuts, and history."""
        grid = self.grid
        clashes = numpy.zeros(len(grid.items))
        for other, (near_metal, near_cut) in reach.items():
            clashes += near_cut
            if other != net:
                clashes += near_metal
        price = (self.base + self.history) * (1 + present * clashes) + CLASH_COST * present * clashes
        price[~grid.legal_mask[net]] = numpy.inf
        return price.tolist()

    def route(self, nets):
        """Routed nets after the first clean pass, or RouteError with the clashing nets."""
        grid = self.grid
        use = {net: [] for net in nets}
        reach = {net: self.reach([]) for net in nets}
        present = 1.0
        best, since_best = None, 0
        clashing = {}
        for number in range(self.passes):
            self.passes_run = number + 1
            # the net order turns by one on each pass, so no net always routes first
            turn = number % len(nets) if nets else 0
            for net in nets[turn:] + nets[:turn]:
                reach[net] = self.reach([])
                price = self.prices(reach, net, present)
                use[net] = route_net(grid, net, self.terminals.get(net, []), price)
                reach[net] = self.reach(use[net])
            clashing = grid.clashing_items({net: items for net, items in use.items() if items})
            if not clashing and self.area is not None:
                clashing = self.area(use)
            count = sum(len(items) for items in clashing.values())
            self.clash_counts.append(count)
            if not count:
                return self.result(use)
            for items in clashing.values():
                self.history[sorted(items)] += HISTORY_COST
            present *= PRESENT_GROWTH
            if best is None or count < best:
                best, since_best = count, 0
            else:
                since_best += 1
                if since_best >= self.stall:
                    break
        nets_clashing = sorted(clashing)
        error = RouteError(f"routing failed after {self.passes_run} passes: {self.clash_counts[-1]} items still "
                           f"clash, on nets {' '.join(nets_clashing)}")
        error.clashing = clashing
        error.passes = self.passes_run
        raise error

    def result(self, use):
        return routed_nets(self.grid, use)


def routed_nets(grid, use):
    """RoutedNet of each net from its items, with its pin landing box."""
    result = {}
    for net, items in use.items():
        routed = RoutedNet(net, sorted(set(items)))
        for number in routed.items:
            routed.shapes += grid.drawn_shapes(number, net)
            if grid.items[number][0] == PIN:
                routed.pin = grid.shapes[number][0].box
        result[net] = routed
    return result


# --- contact columns ----------------------------------------------------------

def fill_contacts(grid, use):
    """Every contact site joined to its junction's contacts where no other net or cut is near.

    Sites are taken outward from the contacts in use, each with the Metal1
    along the column that joins it, so a column is full wherever no wire of
    another net must pass.
    """
    use = {net: list(items) for net, items in use.items()}
    count = len(grid.items)
    owner = numpy.full(count, -1, dtype=numpy.int64)
    for net, items in use.items():
        owner[items] = grid.net_index[net]
    cut = numpy.zeros(count, dtype=bool)
    for items in use.values():
        cut[[item for item in items if grid.is_cut(item)]] = True
    other_rows = grid.other_rows()
    columns = {}
    for number, site in enumerate(grid.sites):
        columns.setdefault(site.junction, []).append(number)
    for junction, numbers in sorted(columns.items()):
        numbers.sort(key=lambda number: grid.sites[number].y)
        net = grid.sites[numbers[0]].net
        if net not in use:
            continue
        index = grid.net_index[net]
        legal = grid.legal_mask[net]
        contact = {number: grid.contact_item(number) for number in numbers}
        placed = [position for position, number in enumerate(numbers) if contact[number] in set(use[net])]
        if not placed:
            continue

        def free(items):
            for item in items:
                if item is None or not legal[item]:
                    return False
                partners = other_rows[item]
                if ((owner[partners] >= 0) & (owner[partners] != index)).any():
                    return False
                if grid.is_cut(item) and cut[grid.cut_rows[item]].any():
                    return False
            return True

        for step in (-1, 1):
            position = min(placed) if step < 0 else max(placed)
            while 0 <= position + step < len(numbers):
                here, there = grid.sites[numbers[position]], grid.sites[numbers[position + step]]
                items = grid.column_wires(here, there) + [contact[numbers[position + step]]]
                if not free(items):
                    break
                for item in items:
                    owner[item] = index
                    if grid.is_cut(item):
                        cut[item] = True
                use[net] += items
                position += step
    return use
