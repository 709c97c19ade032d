# ==============================================================================
# test_order.py                   tests of the transistor order search
# ==============================================================================

import itertools
import time
from dataclasses import replace
from pathlib import Path

import pytest

from cellsynth import order as ordering
from cellsynth.netlist import Cell, read
from cellsynth.order import (OrderError, Side, Step, Trie, align, check_order, choose,
                             contacted_nets, measure, order_cell, sequence_key)

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "order"


def summary(order):
    return ([(column.gate, column.nmos and column.nmos.name, column.pmos and column.pmos.name)
             for column in order.columns],
            [(junction.kind, junction.left_net, junction.right_net) for junction in order.nmos],
            [(junction.kind, junction.left_net, junction.right_net) for junction in order.pmos])


def every_sequence(side):
    """All device sequences of a side, any number of breaks."""
    result = []
    for devices in itertools.permutations(side.edges):
        for flips in itertools.product((False, True), repeat=len(devices)):
            result.append(tuple(Step(device, device.drain, device.source) if flip
                                else Step(device, device.source, device.drain)
                                for device, flip in zip(devices, flips)))
    return result


def breaks(sequence):
    return sum(1 for left, right in zip(sequence, sequence[1:]) if left.right != right.left)


# --- small cells --------------------------------------------------------------

def test_inverter():
    cell = read(CASES / "inverter.spice")
    order = order_cell(cell)
    check_order(cell, order)
    assert [junction.kind for junction in order.nmos] == ["end", "end"]
    assert [junction.kind for junction in order.pmos] == ["end", "end"]
    assert (order.stats.columns, order.stats.breaks, order.stats.pairs) == (1, 0, 4)


# Each row of TH22 needs one trail. NMOS degrees: Y 1, sn 2, z 2, VSS 4, hn 3, so Y and hn are
# the only odd nets and one trail Y-VSS-sn-z-hn-VSS-hn covers the row (gates z B A Y A B). The
# PMOS graph is the same with VDD, sp and hp, so its trail gives the same gate sequence and
# every column pairs an NMOS with a PMOS: 6 columns, 0 breaks, which is also the lower bound
# (6 devices a row). sn and sp join exactly two devices and nothing else, so they stay shared.
def test_th22_fewest_columns():
    cell = read(ROOT / "cells" / "th22_x1.spice")
    order = order_cell(cell)
    check_order(cell, order)
    stats = order.stats
    assert (stats.columns, stats.breaks, stats.mode) == (6, 0, "exhaustive")
    # two width steps: hold (0.30) to set (0.52 and 0.78) and set to output (0.74 and 1.12)
    assert stats.cost == measure(order) == (6, 4, 2)
    assert stats.fewest_pairs == 144 and stats.extra_pairs == 0
    assert all(column.nmos and column.pmos for column in order.columns)
    assert [junction.kind for junction in order.nmos] == \
        ["end", "contact", "contact", "contact", "shared", "contact", "end"]
    assert stats.seconds < 2.0


def test_th22_sequence_count_matches_brute_force():
    cell = read(ROOT / "cells" / "th22_x1.spice")
    for kind in ("nmos", "pmos"):
        side = Side(cell, kind)
        found = [sequence for sequence, _ in side.sequences(side.trails)]
        unbroken = [sequence for sequence in every_sequence(side) if breaks(sequence) == 0]
        assert side.trails == 1
        assert sorted(map(sequence_key, found)) == sorted(map(sequence_key, unbroken))
        assert len(found) == 12


def test_th22_independent_of_device_order():
    cell = read(ROOT / "cells" / "th22_x1.spice")
    shuffled = replace(cell, devices=list(reversed(cell.devices)))
    assert summary(order_cell(shuffled)) == summary(order_cell(cell))


def test_prefix_search_matches_pairwise_alignment():
    cell = read(ROOT / "cells" / "th22_x1.spice")
    contacted = contacted_nets(cell)
    nmos, pmos = Side(cell, "nmos"), Side(cell, "pmos")
    sequences_n = [sequence for sequence, _ in nmos.sequences(1)]
    sequences_p = [sequence for sequence, _ in pmos.sequences(1)]
    pairwise = min((align(a, b, contacted)[0], sequence_key(a), sequence_key(b))
                   for a in sequences_n for b in sequences_p)
    key, _ = ordering._best_of(sequences_n, sequences_p, contacted)
    assert key == pairwise


def test_extra_break_wins_against_brute_force():
    cell = read(CASES / "crossed_chains.spice")
    order = order_cell(cell)
    check_order(cell, order)
    contacted = contacted_nets(cell)
    every_n = every_sequence(Side(cell, "nmos"))
    every_p = every_sequence(Side(cell, "pmos"))
    best = min(align(a, b, contacted)[0] for a in every_n for b in every_p)
    assert order.stats.cost == ordering._unpack(best) == (4, 1, 0)
    assert (order.stats.columns, order.stats.breaks) == (3, 1)
    assert order.stats.extra_pairs == 192


# --- limits -------------------------------------------------------------------

def test_pair_limit(monkeypatch):
    cell = read(ROOT / "cells" / "th22_x1.spice")
    monkeypatch.setattr(ordering, "MAX_PAIRS", 144)
    assert order_cell(cell).stats.mode == "exhaustive"
    monkeypatch.setattr(ordering, "MAX_PAIRS", 143)
    monkeypatch.setattr(ordering, "SEEDED_TRIES", 50)
    order = order_cell(cell)
    check_order(cell, order)
    assert (order.stats.mode, order.stats.pairs, order.stats.fewest_pairs) == ("seeded", 50, None)


def test_extra_pair_limit(monkeypatch):
    cell = read(CASES / "crossed_chains.spice")
    monkeypatch.setattr(ordering, "EXTRA_PAIRS", 192)
    assert order_cell(cell).stats.extra_pairs == 192
    monkeypatch.setattr(ordering, "EXTRA_PAIRS", 191)
    assert order_cell(cell).stats.extra_pairs <= 191


def test_26_devices_under_20_seconds(record_property):
    cell = read(CASES / "th34w2_like.spice")
    assert len(cell.devices) == 26
    start = time.perf_counter()
    order = order_cell(cell)
    seconds = time.perf_counter() - start
    record_property("seconds", round(seconds, 2))
    print(f"th34w2_like: {seconds:.2f} s, {order.stats}")
    check_order(cell, order)
    assert order.stats.mode == "seeded"
    assert order.stats.cost[0] == 15
    assert seconds < 20.0


# --- chooser ------------------------------------------------------------------

@pytest.mark.parametrize("better, worse", [
    (((5_000_000, (), ()), "fewer columns"),   ((6_000_000, (), ()), "more columns")),
    (((6_003_000, (), ()), "fewer contacts"),  ((6_004_000, (), ()), "more contacts")),
    (((6_004_001, (), ()), "fewer steps"),     ((6_004_002, (), ()), "more steps")),
    (((6_004_001, (("XMN1", "a"),), ()), "a"), ((6_004_001, (("XMN2", "a"),), ()), "b")),
])
def test_chooser_ignores_presentation_order(better, worse):
    assert choose([better, worse]) == better
    assert choose([worse, better]) == better


def test_chooser_without_candidates_stops():
    with pytest.raises(OrderError, match="no candidate"):
        choose([])


# --- consistency check --------------------------------------------------------

def test_check_order_finds_faults():
    cell = read(ROOT / "cells" / "th22_x1.spice")
    order = order_cell(cell)

    dropped = replace(order, columns=order.columns[:-1], nmos=order.nmos[:-1], pmos=order.pmos[:-1])
    with pytest.raises(OrderError, match="devices missing"):
        check_order(cell, dropped)

    first, second = order.columns[0], order.columns[1]
    swapped = replace(order, columns=[replace(first, nmos=second.nmos), *order.columns[1:]])
    with pytest.raises(OrderError, match="gate"):
        check_order(cell, swapped)

    relabelled = replace(order, nmos=[replace(order.nmos[4], kind="contact"), *order.nmos[1:]])
    with pytest.raises(OrderError):
        check_order(cell, relabelled)

    short = replace(order, pmos=order.pmos[:-1])
    with pytest.raises(OrderError, match="junctions for 6 columns"):
        check_order(cell, short)


def test_one_row_only_stops():
    cell = read(ROOT / "cells" / "th22_x1.spice")
    nmos_only = Cell(cell.name, cell.ports, [device for device in cell.devices if device.kind == "nmos"])
    with pytest.raises(OrderError, match="both nmos and pmos"):
        order_cell(nmos_only)


# --- ranked placements --------------------------------------------------------

def test_th22_list_starts_with_the_aligned_order_and_holds_no_order_twice():
    orders = ordering.ranked_orders(read(ROOT / "cells" / "th22_x1.spice"), 12)
    assert [column.gate for column in orders[0].columns] == ["A", "B", "Y", "A", "B", "z"]
    assert all(column.nmos is not None and column.pmos is not None for column in orders[0].columns)
    signatures = [ordering.signature(order) for order in orders]
    assert len(signatures) == len(set(signatures))


def test_large_gate_gets_a_fixed_count_of_distinct_orders_and_the_same_list_twice():
    cell = read(ROOT / "cells" / "th34w2_x1.spice")
    first = ordering.ranked_orders(cell, 12)
    second = ordering.ranked_orders(cell, 12)
    assert len(first) == 12
    assert [summary(order) for order in first] == [summary(order) for order in second]
    assert len({ordering.signature(order) for order in first}) == 12
    for order in first:
        check_order(cell, order)
