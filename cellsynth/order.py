# ==============================================================================
# order.py                        transistor order along Euler trails
# ==============================================================================

import random
import time
from collections import Counter
from dataclasses import dataclass, field

import networkx as nx

from .netlist import GROUND, POWER

MAX_PAIRS      = 200_000
EXTRA_PAIRS    = 200_000
SEEDED_TRIES   = 2_000
SEED           = 1
WEIGHT_PRIMARY = 1_000_000
WEIGHT_CONTACT = 1_000
INFINITE       = 1 << 60

# DP states: kind of the last column placed
BOTH, NMOS_ONLY, PMOS_ONLY, START = 0, 1, 2, 3


class OrderError(Exception):
    """An order that does not fit its cell."""


@dataclass(frozen=True)
class Column:
    gate: str
    nmos: object
    pmos: object


@dataclass(frozen=True)
class Junction:
    kind:        str
    left_net:    object
    right_net:   object
    left_width:  object = None
    right_width: object = None


@dataclass
class SearchStats:
    pairs:        int
    seconds:      float
    cost:         tuple
    columns:      int
    breaks:       int
    mode:         str
    fewest_pairs: int
    extra_pairs:  int


@dataclass
class Order:
    columns: list
    nmos:    list
    pmos:    list
    stats:   SearchStats = field(default=None)


@dataclass(frozen=True)
class Step:
    device: object
    left:   str
    right:  str


# --- net classes --------------------------------------------------------------

def contacted_nets(cell):
    """Nets whose diffusion junction always needs a contact."""
    terminals = Counter()
    gates = set()
    for device in cell.devices:
        terminals[device.drain] += 1
        terminals[device.source] += 1
        gates.add(device.gate)
    ports = set(cell.ports) | {POWER, GROUND}
    return {net for net in terminals if net in ports or net in gates or terminals[net] != 2}


# --- diffusion graphs ---------------------------------------------------------

def diffusion_graph(cell, kind):
    """Nets as vertices, devices of one kind as edges."""
    graph = nx.MultiGraph()
    devices = sorted((device for device in cell.devices if device.kind == kind), key=lambda d: d.name)
    graph.add_nodes_from(sorted({net for device in devices for net in (device.source, device.drain)}))
    for device in devices:
        graph.add_edge(device.source, device.drain, key=device.name, device=device)
    return graph


def fewest_trails(graph):
    """Trails in an Euler cover of the graph: max(1, odd / 2) per component."""
    count = 0
    for component in nx.connected_components(graph):
        if graph.subgraph(component).number_of_edges() == 0:
            continue
        odd = sum(1 for net in component if graph.degree(net) % 2)
        count += max(1, odd // 2)
    return count


class Side:
    """One diffusion row: its devices as edges with a canonical order."""

    def __init__(self, cell, kind):
        self.kind = kind
        self.graph = diffusion_graph(cell, kind)
        self.edges = [data["device"] for _, _, data in
                      sorted(self.graph.edges(data=True), key=lambda edge: edge[2]["device"].name)]
        self.nets = sorted(self.graph.nodes)
        number = {net: index for index, net in enumerate(self.nets)}
        self.ends = [(number[device.source], number[device.drain]) for device in self.edges]
        self.incident = [[] for _ in self.nets]
        for index, (source, drain) in enumerate(self.ends):
            self.incident[source].append(index)
            if drain != source:
                self.incident[drain].append(index)
        self.full = (1 << len(self.edges)) - 1
        self.trails = fewest_trails(self.graph)
        self.cache = {}

    def need(self, free, at):
        """Trails still to start when the current trail ends at net index at."""
        key = (free, at)
        if key in self.cache:
            return self.cache[key]
        parent = list(range(len(self.nets)))

        def root(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        parity, touched = 1 << at, 1 << at
        index = 0
        rest = free
        while rest:
            if rest & 1:
                source, drain = self.ends[index]
                parity ^= (1 << source) ^ (1 << drain)
                touched |= (1 << source) | (1 << drain)
                parent[root(source)] = root(drain)
            rest >>= 1
            index += 1

        # the current trail counts as a pendant edge at net at
        odd = Counter({root(at): 1})
        groups = set()
        for net in range(len(self.nets)):
            if touched >> net & 1:
                group = root(net)
                groups.add(group)
                odd[group] += parity >> net & 1
        trails = sum(max(1, odd[group] // 2) for group in groups) - 1
        self.cache[key] = trails
        return trails

    def choices(self, free, at, started, budget):
        """Feasible next steps as (name, left net, step, free, trails), sorted by name and left net."""
        options = []
        if at is not None:
            options.extend((index, at, started) for index in self.incident[at] if free >> index & 1)
        if started < budget:
            for net, incident in enumerate(self.incident):
                if net != at:
                    options.extend((index, net, started + 1) for index in incident if free >> index & 1)
        result = []
        for index, left, trails in options:
            source, drain = self.ends[index]
            right = drain if left == source else source
            rest = free & ~(1 << index)
            if trails + (self.need(rest, right) if rest else 0) <= budget:
                device = self.edges[index]
                step = Step(device, self.nets[left], self.nets[right])
                result.append((device.name, step.left, step, rest, trails, right))
        result.sort(key=lambda option: option[:2])
        return result

    def sequences(self, budget):
        """Every device sequence covered by at most budget trails, with its trail count."""
        def walk(free, at, started, prefix):
            if not free:
                yield tuple(prefix), started
                return
            for _, _, step, rest, trails, right in self.choices(free, at, started, budget):
                prefix.append(step)
                yield from walk(rest, right, trails, prefix)
                prefix.pop()

        yield from walk(self.full, None, 0, [])

    def random_sequence(self, rng, budget, guide=None):
        """One sequence of at most budget trails by seeded choice, optionally following gates."""
        free, at, started, steps = self.full, None, 0, []
        while free:
            options = self.choices(free, at, started, budget)
            if guide is not None and len(steps) < len(guide):
                matching = [option for option in options if option[2].device.gate == guide[len(steps)]]
                options = matching or options
            _, _, step, free, started, at = options[rng.randrange(len(options))]
            steps.append(step)
        return tuple(steps)


# --- cost of one boundary -----------------------------------------------------

# A side's part of a column boundary is packed as breaks * 4 + contacted * 2 + width step.
def _combine(nmos_info, pmos_info):
    breaks = (nmos_info >> 2) + (pmos_info >> 2)
    either = nmos_info | pmos_info
    return (1 + breaks) * WEIGHT_PRIMARY + ((either >> 1) & 1) * WEIGHT_CONTACT + (either & 1)


COMBINE = [_combine(n, p) for n in range(8) for p in range(8)]


def _own_state(kind):
    """States whose last column holds a device of this side."""
    return (BOTH, NMOS_ONLY) if kind == "nmos" else (BOTH, PMOS_ONLY)


def _info_new(kind, link, width_step, has_earlier):
    """Side info for each previous state when the new column holds this side's device."""
    info = []
    own = _own_state(kind)
    for state in (BOTH, NMOS_ONLY, PMOS_ONLY, START):
        if state == START:
            info.append(0)
        elif state in own:
            info.append({"break": 6, "contact": 2 + width_step, "shared": width_step, None: 0}[link])
        else:
            info.append(2 + (4 if has_earlier else 0))
    return info


def _info_none(kind):
    """Side info for each previous state when the new column lacks this side's device."""
    own = _own_state(kind)
    return [2 if state in own else 0 for state in (BOTH, NMOS_ONLY, PMOS_ONLY, START)]


def _link(previous, step, contacted):
    """Junction between two neighbouring steps of one sequence."""
    if previous is None:
        return None, 0
    if previous.right != step.left:
        return "break", 0
    kind = "contact" if step.left in contacted else "shared"
    return kind, int(previous.device.w != step.device.w)


# --- prefix trees -------------------------------------------------------------

class Trie:
    """Sequences of one side merged on common prefixes."""

    def __init__(self, kind, sequences, contacted):
        self.parent, self.step, self.depth = [-1], [None], [0]
        self.children, self.leaf = [[]], {}
        index = {}
        for number, sequence in enumerate(sequences):
            node = 0
            for step in sequence:
                key = (node, step.device.name, step.left)
                child = index.get(key)
                if child is None:
                    child = len(self.parent)
                    index[key] = child
                    self.parent.append(node)
                    self.step.append(step)
                    self.depth.append(self.depth[node] + 1)
                    self.children.append([])
                    self.children[node].append(child)
                node = child
            self.leaf[node] = number
        self.gate = [None] + [step.device.gate for step in self.step[1:]]
        self.info = [[0, 0, 0, 0]]
        for node in range(1, len(self.parent)):
            previous = self.step[self.parent[node]]
            link, width_step = _link(previous, self.step[node], contacted)
            self.info.append(_info_new(kind, link, width_step, previous is not None))


def _search_tries(nmos, pmos, nmos_keys, pmos_keys):
    """Best (cost, nmos index, pmos index) over all sequence pairs of two tries."""
    count = len(pmos.parent)
    none_n, none_p = _info_none("nmos"), _info_none("pmos")
    pmos_parent, pmos_gate = pmos.parent, pmos.gate
    pmos_leaves = sorted(pmos.leaf.items())

    # pmos-only transition costs per node and previous state
    only_p = [[COMBINE[none_n[state] * 8 + pmos.info[node][state]] for state in range(4)]
              for node in range(count)]

    # row of the nmos root: pmos-only columns
    row_m, row_n, row_p = [INFINITE] * count, [INFINITE] * count, [INFINITE] * count
    for node in range(1, count):
        parent = pmos_parent[node]
        cost = only_p[node]
        if parent == 0:
            row_p[node] = cost[START]
        else:
            row_p[node] = row_p[parent] + cost[PMOS_ONLY]

    best = [(INFINITE,), None]

    def visit(node, previous):
        prev_m, prev_n, prev_p = previous
        info = nmos.info[node]
        gate = nmos.gate[node]
        from_root = nmos.parent[node] == 0
        only_n = [COMBINE[info[state] * 8 + none_p[state]] for state in range(4)]
        both = [info[state] * 8 for state in range(4)]
        n0, n1, n2 = only_n[0], only_n[1], only_n[2]
        b0, b1, b2, b3 = both
        cur_m, cur_n, cur_p = [INFINITE] * count, [INFINITE] * count, [INFINITE] * count
        cur_n[0] = only_n[START] if from_root else min(prev_m[0] + n0, prev_n[0] + n1, prev_p[0] + n2)
        for k in range(1, count):
            parent = pmos_parent[k]
            cur_n[k] = min(prev_m[k] + n0, prev_n[k] + n1, prev_p[k] + n2)
            cost = only_p[k]
            cur_p[k] = min(cur_m[parent] + cost[0], cur_n[parent] + cost[1], cur_p[parent] + cost[2])
            if pmos_gate[k] == gate:
                pinfo = pmos.info[k]
                if parent == 0:
                    if from_root:
                        cur_m[k] = COMBINE[b3 + pinfo[START]]
                    else:
                        cur_m[k] = min(prev_m[0] + COMBINE[b0 + pinfo[0]],
                                       prev_n[0] + COMBINE[b1 + pinfo[1]],
                                       prev_p[0] + COMBINE[b2 + pinfo[2]])
                else:
                    cur_m[k] = min(prev_m[parent] + COMBINE[b0 + pinfo[0]],
                                   prev_n[parent] + COMBINE[b1 + pinfo[1]],
                                   prev_p[parent] + COMBINE[b2 + pinfo[2]])
        if node in nmos.leaf:
            number = nmos.leaf[node]
            for leaf, other in pmos_leaves:
                cost = min(cur_m[leaf], cur_n[leaf], cur_p[leaf])
                key = (cost, nmos_keys[number], pmos_keys[other])
                if key < best[0]:
                    best[0], best[1] = key, (number, other)
        row = (cur_m, cur_n, cur_p)
        for child in nmos.children[node]:
            visit(child, row)

    for child in nmos.children[0]:
        visit(child, (row_m, row_n, row_p))
    return best[0][0], best[1]


# --- one pair -----------------------------------------------------------------

def align(nmos_sequence, pmos_sequence, contacted):
    """Cheapest column alignment of two sequences: (cost, moves)."""
    def infos(kind, sequence):
        result, previous = [], None
        for step in sequence:
            link, width_step = _link(previous, step, contacted)
            result.append(_info_new(kind, link, width_step, previous is not None))
            previous = step
        return result

    info_n, info_p = infos("nmos", nmos_sequence), infos("pmos", pmos_sequence)
    none_n, none_p = _info_none("nmos"), _info_none("pmos")
    n, m = len(nmos_sequence), len(pmos_sequence)

    def moves(i, j, state):
        if i < n:
            yield NMOS_ONLY, i + 1, j, COMBINE[info_n[i][state] * 8 + none_p[state]]
        if j < m:
            yield PMOS_ONLY, i, j + 1, COMBINE[none_n[state] * 8 + info_p[j][state]]
        if i < n and j < m and nmos_sequence[i].device.gate == pmos_sequence[j].device.gate:
            yield BOTH, i + 1, j + 1, COMBINE[info_n[i][state] * 8 + info_p[j][state]]

    # cost to go
    togo = {}
    for i in range(n, -1, -1):
        for j in range(m, -1, -1):
            for state in (BOTH, NMOS_ONLY, PMOS_ONLY, START):
                if i == n and j == m:
                    togo[i, j, state] = 0
                    continue
                togo[i, j, state] = min(cost + togo[ni, nj, move]
                                        for move, ni, nj, cost in moves(i, j, state))

    # lexicographic walk along optimal moves
    i, j, state, plan = 0, 0, START, []
    while (i, j) != (n, m):
        options = []
        for move, ni, nj, cost in moves(i, j, state):
            if cost + togo[ni, nj, move] == togo[i, j, state]:
                nmos_name = nmos_sequence[i].device.name if move != PMOS_ONLY else ""
                pmos_name = pmos_sequence[j].device.name if move != NMOS_ONLY else ""
                gate = (nmos_sequence[i] if move != PMOS_ONLY else pmos_sequence[j]).device.gate
                options.append(((gate, nmos_name, pmos_name), move, ni, nj))
        key, move, i, j = min(options)
        plan.append(move)
        state = move
    return togo[0, 0, START], plan


# --- choosing -----------------------------------------------------------------

def sequence_key(sequence):
    """Names and orientation of a sequence, for deterministic ties."""
    return tuple((step.device.name, step.left) for step in sequence)


def choose(candidates):
    """Candidate (key, payload) with the least key."""
    best = None
    for candidate in candidates:
        if best is None or candidate[0] < best[0]:
            best = candidate
    if best is None:
        raise OrderError("no candidate order to choose from")
    return best


def _unpack(cost):
    return cost // WEIGHT_PRIMARY, (cost % WEIGHT_PRIMARY) // WEIGHT_CONTACT, cost % WEIGHT_CONTACT


# --- enumeration with limits --------------------------------------------------

def _collect(first, second, accept):
    """Draw from two generators in turn while accept(count1, count2) holds."""
    lists, done = ([], []), [False, False]
    sources = (iter(first), iter(second))
    while not all(done):
        for side in (0, 1):
            if done[side]:
                continue
            item = next(sources[side], None)
            if item is None:
                done[side] = True
                continue
            counts = [len(lists[0]), len(lists[1])]
            counts[side] += 1
            if not accept(*counts):
                return lists[0], lists[1], False
            lists[side].append(item)
    return lists[0], lists[1], True


def _exact(side, budget):
    return (sequence for sequence, trails in side.sequences(budget) if trails == budget)


# --- search -------------------------------------------------------------------

def order_cell(cell):
    """Column order of a cell with the fewest columns plus breaks."""
    start = time.perf_counter()
    contacted = contacted_nets(cell)
    nmos, pmos = Side(cell, "nmos"), Side(cell, "pmos")
    if not nmos.edges or not pmos.edges:
        raise OrderError(f"{cell.name}: needs both nmos and pmos devices")

    # fewest-break covers
    fewest_n, fewest_p, complete = _collect(
        _exact(nmos, nmos.trails), _exact(pmos, pmos.trails),
        lambda count_n, count_p: count_n * count_p <= MAX_PAIRS)
    candidates, pairs, extra_pairs = [], 0, 0

    if complete:
        mode = "exhaustive"
        pairs = fewest_pairs = len(fewest_n) * len(fewest_p)
        candidates.append(_best_of(fewest_n, fewest_p, contacted))

        # one extra break per side
        gates_n = Counter(device.gate for device in nmos.edges)
        gates_p = Counter(device.gate for device in pmos.edges)
        matches = sum(min(gates_n[gate], gates_p[gate]) for gate in gates_n)
        columns_bound = len(nmos.edges) + len(pmos.edges) - matches
        bound = columns_bound + nmos.trails + pmos.trails - 2 + 1
        if bound <= candidates[0][0][0] // WEIGHT_PRIMARY:
            def accept(count_n, count_p):
                return count_n * (len(fewest_p) + count_p) + len(fewest_n) * count_p <= EXTRA_PAIRS

            extra_n, extra_p, _ = _collect(_exact(nmos, nmos.trails + 1),
                                           _exact(pmos, pmos.trails + 1), accept)
            if extra_n:
                candidates.append(_best_of(extra_n, fewest_p + extra_p, contacted))
            if extra_p:
                candidates.append(_best_of(fewest_n, extra_p, contacted))
            extra_pairs = len(extra_n) * (len(fewest_p) + len(extra_p)) + len(fewest_n) * len(extra_p)
    else:
        mode, fewest_pairs = "seeded", None
        rng = random.Random(SEED)
        for attempt in range(SEEDED_TRIES):
            if attempt % 2 == 0:
                sequence_n = nmos.random_sequence(rng, nmos.trails)
                sequence_p = pmos.random_sequence(
                    rng, pmos.trails, [step.device.gate for step in sequence_n])
            else:
                sequence_p = pmos.random_sequence(rng, pmos.trails)
                sequence_n = nmos.random_sequence(
                    rng, nmos.trails, [step.device.gate for step in sequence_p])
            cost, _ = _search_tries(Trie("nmos", [sequence_n], contacted),
                                    Trie("pmos", [sequence_p], contacted), [()], [()])
            key = (cost, sequence_key(sequence_n), sequence_key(sequence_p))
            candidates = [choose(candidates + [(key, (sequence_n, sequence_p))])]
        pairs = SEEDED_TRIES

    # final order
    key, (sequence_n, sequence_p) = choose(candidates)
    aligned, plan = align(sequence_n, sequence_p, contacted)
    if aligned != key[0]:
        raise OrderError(f"{cell.name}: pair search cost {key[0]} differs from its alignment {aligned}")
    order = build_order(sequence_n, sequence_p, plan, contacted)
    cost = measure(order)
    if cost != _unpack(key[0]):
        raise OrderError(f"{cell.name}: search cost {_unpack(key[0])} differs from order cost {cost}")
    columns = len(order.columns)
    order.stats = SearchStats(pairs + extra_pairs, time.perf_counter() - start, cost, columns,
                              cost[0] - columns, mode, fewest_pairs, extra_pairs)
    return order


RANKED_PAIRS = 20_000
# pairs drawn for the ranking where the fewest-break covers are too many to pair up
RANKED_TRIES = 400


def signature(order):
    """Gate and device names of each column: orders that differ in any column stay apart.

    Mirror images and permutations of the inputs of parallel devices are kept
    as orders of their own, because the router is not symmetric: aoi22_x1
    routes on poly and Metal1 in the mirror image of an order that does not.
    """
    return tuple((column.gate, column.nmos and column.nmos.name, column.pmos and column.pmos.name)
                 for column in order.columns)


def seeded_pairs(nmos, pmos, tries, seed=SEED):
    """Distinct fewest-break sequence pairs drawn with a fixed seed, each row following the other's gates in turn."""
    rng = random.Random(seed)
    found = {}
    for attempt in range(tries):
        if attempt % 2 == 0:
            sequence_n = nmos.random_sequence(rng, nmos.trails)
            sequence_p = pmos.random_sequence(rng, pmos.trails, [step.device.gate for step in sequence_n])
        else:
            sequence_p = pmos.random_sequence(rng, pmos.trails)
            sequence_n = nmos.random_sequence(rng, nmos.trails, [step.device.gate for step in sequence_p])
        found.setdefault((sequence_key(sequence_n), sequence_key(sequence_p)), (sequence_n, sequence_p))
    return [found[key] for key in sorted(found)]


def net_span(order):
    """Sum over nets of the column distance their terminals spread over."""
    places = {}
    for index, column in enumerate(order.columns):
        places.setdefault(column.gate, []).append(2 * index + 1)
    for row in (order.nmos, order.pmos):
        for index, junction in enumerate(row):
            if junction.kind in ("contact", "end", "break"):
                for net in {junction.left_net, junction.right_net} - {None, POWER, GROUND}:
                    places.setdefault(net, []).append(2 * index)
    return sum(max(spots) - min(spots) for spots in places.values())


def ranked_orders(cell, count):
    """Up to count orders of least cost, the shortest net span first among equals.

    Where the fewest-break covers of the two rows pair up to more than
    RANKED_PAIRS, RANKED_TRIES pairs are drawn with the fixed seed instead,
    so a large gate still has count orders to try, never one.
    """
    best = order_cell(cell)
    contacted = contacted_nets(cell)
    nmos, pmos = Side(cell, "nmos"), Side(cell, "pmos")
    fewest_n, fewest_p, complete = _collect(
        _exact(nmos, nmos.trails), _exact(pmos, pmos.trails),
        lambda count_n, count_p: count_n * count_p <= RANKED_PAIRS)
    if complete:
        pairs = [(sequence_n, sequence_p) for sequence_n in fewest_n for sequence_p in fewest_p]
    else:
        pairs = seeded_pairs(nmos, pmos, RANKED_TRIES)

    ranked = {}
    least = measure(best)
    for sequence_n, sequence_p in pairs:
        aligned, plan = align(sequence_n, sequence_p, contacted)
        if _unpack(aligned)[0] > least[0]:
            continue
        order = build_order(sequence_n, sequence_p, plan, contacted)
        key = (measure(order)[0], net_span(order), measure(order)[1:],
               sequence_key(sequence_n), sequence_key(sequence_p))
        columns = signature(order)
        if columns not in ranked or key < ranked[columns][0]:
            ranked[columns] = (key, order)
    orders = [order for key, order in sorted(ranked.values(), key=lambda item: item[0])][:count]
    for order in orders:
        order.stats = best.stats
    return orders or [best]


def _best_of(sequences_n, sequences_p, contacted):
    """Best candidate over all pairs of two sequence lists."""
    keys_n = [sequence_key(sequence) for sequence in sequences_n]
    keys_p = [sequence_key(sequence) for sequence in sequences_p]
    trie_n = Trie("nmos", sequences_n, contacted)
    trie_p = Trie("pmos", sequences_p, contacted)
    cost, (index_n, index_p) = _search_tries(trie_n, trie_p, keys_n, keys_p)
    return (cost, keys_n[index_n], keys_p[index_p]), (sequences_n[index_n], sequences_p[index_p])


# --- building and checking ----------------------------------------------------

def build_order(sequence_n, sequence_p, plan, contacted):
    """Columns and junctions from two sequences and an alignment plan."""
    columns, placed_n, placed_p = [], [], []
    i = j = 0
    for move in plan:
        step_n = sequence_n[i] if move != PMOS_ONLY else None
        step_p = sequence_p[j] if move != NMOS_ONLY else None
        i += step_n is not None
        j += step_p is not None
        gate = (step_n or step_p).device.gate
        columns.append(Column(gate, step_n and step_n.device, step_p and step_p.device))
        placed_n.append(step_n)
        placed_p.append(step_p)
    return Order(columns, _junctions(placed_n, contacted), _junctions(placed_p, contacted))


def _junctions(placed, contacted):
    junctions = []
    for index in range(len(placed) + 1):
        left = placed[index - 1] if index > 0 else None
        right = placed[index] if index < len(placed) else None
        left_net = left.right if left else None
        right_net = right.left if right else None
        widths = (left.device.w if left else None, right.device.w if right else None)
        if left is None and right is None:
            kind = "empty"
        elif left is None or right is None:
            kind = "end"
        elif left_net != right_net:
            kind = "break"
        else:
            kind = "contact" if left_net in contacted else "shared"
        junctions.append(Junction(kind, left_net, right_net, *widths))
    return junctions


def measure(order):
    """Cost tuple of an order: columns plus breaks, contacted boundaries, width steps."""
    breaks = 0
    for row in (order.nmos, order.pmos):
        starts = sum(1 for junction in row if junction.kind == "break"
                     or (junction.kind == "end" and junction.right_net is not None))
        breaks += max(0, starts - 1)

    contacts = steps = 0
    for index in range(1, len(order.columns)):
        pair = (order.nmos[index], order.pmos[index])
        contacts += any(junction.kind in ("contact", "end", "break") for junction in pair)
        steps += any(junction.kind in ("contact", "shared") and junction.left_width != junction.right_width
                     for junction in pair)
    return len(order.columns) + breaks, contacts, steps


def check_order(cell, order):
    """Stop with OrderError where an order does not fit its cell."""
    seen = Counter()
    count = len(order.columns)
    for row in (order.nmos, order.pmos):
        if len(row) != count + 1:
            raise OrderError(f"{cell.name}: {len(row)} junctions for {count} columns")

    for index, column in enumerate(order.columns):
        if column.nmos is None and column.pmos is None:
            raise OrderError(f"{cell.name}: column {index} holds no device")
        for kind, device, row in (("nmos", column.nmos, order.nmos), ("pmos", column.pmos, order.pmos)):
            if device is None:
                continue
            if device.kind != kind:
                raise OrderError(f"{cell.name}: {device.name} placed in the {kind} row")
            if device.gate != column.gate:
                raise OrderError(f"{cell.name}: {device.name} gate {device.gate} in a {column.gate} column")
            seen[device.name] += 1
            terminals = sorted((row[index].right_net or "", row[index + 1].left_net or ""))
            if terminals != sorted((device.source, device.drain)):
                raise OrderError(f"{cell.name}: {device.name} terminals {device.source}/{device.drain} "
                                 f"meet junction nets {terminals}")

    names = Counter(device.name for device in cell.devices)
    if seen != names:
        missing = sorted(set(names) - set(seen))
        doubled = sorted(name for name in seen if seen[name] > 1)
        raise OrderError(f"{cell.name}: devices missing {missing}, placed twice {doubled}")

    contacted = contacted_nets(cell)
    for kind, row in (("nmos", order.nmos), ("pmos", order.pmos)):
        for index, junction in enumerate(row):
            left = index > 0 and getattr(order.columns[index - 1], kind) is not None
            right = index < count and getattr(order.columns[index], kind) is not None
            if left and right:
                same = junction.left_net == junction.right_net
                expected = ("contact" if junction.left_net in contacted else "shared") if same else "break"
            elif left or right:
                expected = "end"
            else:
                expected = "empty"
            if junction.kind != expected:
                raise OrderError(f"{cell.name}: {kind} junction {index} is '{junction.kind}', "
                                 f"expected '{expected}'")
