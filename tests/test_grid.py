# ==============================================================================
# test_grid.py                      routing grid items, rules and pairs
# ==============================================================================

import json
import random
import subprocess
import sys

import pytest

from cellsynth import layout, pitches, rules
from cellsynth.grid import ESCAPE, Grid, GridError, PinRequest, Shape, ShapeStore, close_pairs, metal2_frame, near
from gridcase import PIN, load, spacing

LINES = list(range(200, 1201, 170))


def grid_with(fixed=(), **changes):
    rules_here = spacing(**changes)
    rules_here.metal2_frame = metal2_frame(rules_here, 3840, 3780, 440)
    return Grid(LINES, LINES, rules_here, ShapeStore(fixed), ["a", "b"])


# --- Metal2 margins -----------------------------------------------------------

def test_metal2_frame_hand_values():
    # M2.b/2 = 105 from the sides, half the 440 rail plus M2.b = 430 from top and bottom
    assert metal2_frame(spacing(), 3840, 3780, 440) == (105, 430, 3735, 3350)


@pytest.mark.parametrize("box", [(104, 1000, 304, 1200), (3536, 1000, 3736, 1200),
                                 (1000, 429, 1200, 629), (1000, 3151, 1200, 3351)])
def test_metal2_one_nm_past_the_margin_is_refused(box):
    assert not grid_with().clear_of_fixed(Shape("M2", box), "a")


@pytest.mark.parametrize("box", [(105, 1000, 305, 1200), (3535, 1000, 3735, 1200),
                                 (1000, 430, 1200, 630), (1000, 3150, 1200, 3350)])
def test_metal2_at_the_margin_is_accepted(box):
    assert grid_with().clear_of_fixed(Shape("M2", box), "a")


# --- wide metal beside a rail -------------------------------------------------

def test_run_along_a_rail_keeps_m1e_and_a_crossing_keeps_m1b():
    rail = Shape("M1", (0, -220, 4000, 220), "VSS", "rail")
    grid = grid_with([rail])
    assert not grid.clear_of_fixed(Shape("M1", (300, 439, 900, 599), kind="wire x"), "a")
    assert grid.clear_of_fixed(Shape("M1", (300, 440, 900, 600), kind="wire x"), "a")
    assert grid.clear_of_fixed(Shape("M1", (300, 400, 460, 900), kind="wire y"), "a")
    assert not grid.clear_of_fixed(Shape("M1", (300, 399, 460, 900), kind="wire y"), "a")
    assert grid.clear_of_fixed(Shape("M1", (300, 0, 460, 900), kind="wire y"), "VSS")


# --- pairs --------------------------------------------------------------------

def wire_items(grid, y):
    return [number for number, (kind, first, second, _) in enumerate(grid.items)
            if kind == "wire" and first[0] == 0 and first[2] == second[2] and grid.point(first)[1] == y]


@pytest.mark.parametrize("gap", [340, 339])
def test_wires_at_m1b_are_no_pair_and_one_nm_nearer_are(gap):
    lines = [200, 200 + gap, 900]
    grid = Grid(lines, lines, spacing(), ShapeStore(), ["a", "b"])
    low, high = wire_items(grid, 200), wire_items(grid, 200 + gap)
    first, second = grid.other_pairs
    pairs = set(zip(first.tolist(), second.tolist()))
    near = {(a, b) for a in low for b in high if (a, b) in pairs}
    assert bool(near) == (gap < 340)
    # each pair is listed both ways
    assert near == {(a, b) for a in low for b in high if (b, a) in pairs}


def test_clash_is_found_in_either_net_order():
    grid = grid_with()
    low, high = wire_items(grid, 200)[0], wire_items(grid, 370)[0]
    for first, second in (("a", "b"), ("b", "a")):
        found = grid.clashing_items({first: [low], second: [high]})
        assert found == {first: {low}, second: {high}}
    assert grid.clashing_items({"a": [low, high]}) == {}


def every_pair_clash(grid, use):
    """Clashing items found by scanning every pair of the grid, as a second method."""
    owner, many = {}, set()
    for net, items in use.items():
        for item in items:
            if item in owner:
                many.add(item)
            owner[item] = net
    found = {}
    first, second = grid.other_pairs
    for a, b in zip(first.tolist(), second.tolist()):
        if a in owner and b in owner and (owner[a] != owner[b] or a in many):
            found.setdefault(owner[a], set()).add(a)
    first, second = grid.cut_pairs
    for a, b in zip(first.tolist(), second.tolist()):
        if a in owner and b in owner:
            found.setdefault(owner[a], set()).add(a)
    return found


def test_clashes_from_the_rows_of_items_in_use_match_a_scan_of_every_pair():
    grid = grid_with()
    wires = wire_items(grid, 200) + wire_items(grid, 370) + wire_items(grid, 540)
    contacts = [number for number, item in enumerate(grid.items) if item[0] == "gate contact"]
    uses = [{"a": wires[:3], "b": wires[3:6]},
            {"a": wires[:4] + contacts[:2], "b": contacts[2:5] + wires[-2:]},
            {"a": wires[:2], "b": wires[1:3]},
            {"a": [], "b": wires[:1]}]
    for use in uses:
        assert grid.clashing_items(use) == every_pair_clash(grid, use)
    assert any(grid.clashing_items(use) for use in uses)


def spread_boxes(count, seed):
    """Boxes of a few sizes spread over several strips along x, from a fixed seed."""
    rng = random.Random(seed)
    boxes = []
    for item in range(count):
        x, y = rng.randrange(0, 3000, 5), rng.randrange(0, 3000, 5)
        w, h = rng.choice([(160, 160), (160, 500), (700, 160), (210, 960)])
        boxes.append((item, (x, y, x + w, y + h)))
    return boxes


@pytest.mark.parametrize("seed", [1, 2])
def test_close_pairs_match_a_scan_of_every_pair_in_either_order(seed):
    boxes = spread_boxes(300, seed)
    left, right = boxes[:170], boxes[170:]
    count = len(boxes)
    expected = {a * count + b for a, box_a in left for b, box_b in right if near(box_a, box_b, 180)}
    expected |= {b * count + a for a, box_a in left for b, box_b in right if near(box_a, box_b, 180)}
    for first, second in ((left, right), (right, left)):
        keys = close_pairs(first, second, 180, count)
        assert set(keys.tolist()) == expected and list(keys) == sorted(keys)
    assert expected


def test_metal2_for_an_unknown_net_fails():
    with pytest.raises(GridError, match="unknown nets q"):
        Grid(LINES, LINES, spacing(), ShapeStore(), ["a"], {"q"})


def test_point_off_the_lines_fails():
    with pytest.raises(GridError, match="not on the grid"):
        grid_with().node(0, 201, 200)


# --- jog and least area -------------------------------------------------------

def test_gate_contact_jog_hand_value_and_raised_cnt_f():
    table = rules.load_table(layout_rules())
    assert pitches.gate_contact_jog(table) == 0.085
    raised = dict(table)
    raised["Cnt.f"] = table["Cnt.f"] + 0.1
    assert pitches.gate_contact_jog(raised) == 0.085


def layout_rules():
    from pathlib import Path
    return Path(__file__).resolve().parent.parent / "tech" / "sg13g2_rules.json"


@pytest.mark.parametrize("height, refused", [(562, True), (563, False)])
def test_pin_island_under_m1d_is_refused_and_one_over_is_kept(height, refused):
    # a 160 nm wide island hemmed in on every side by net b at M1.b: 160 x 562 nm is 0.08992 um2, under
    # M1.d (0.09), and 160 x 563 nm is 0.09008 um2
    island = ("M1", (1000, 1000, 1160, 1000 + height), "a")
    top = 1000 + height + 180
    walls = [("M1", (640, 0, 820, 3000), "b"), ("M1", (1340, 0, 1520, 3000), "b"),
             ("M1", (820, 0, 1340, 820), "b"), ("M1", (820, top, 1340, 3000), "b")]
    found = layout.small_pieces([island] + walls, "M1", 90000, 180, (90, 3750))
    assert [net for net, _ in found] == (["a"] if refused else [])


# --- rules that the grid needs --------------------------------------------------

@pytest.mark.parametrize("change, message", [("drop", "needed rules missing: M1.e"),
                                             ("garble", "rule M1.e has no numeric value ('wide')")])
def test_missing_or_garbled_rule_of_the_grid_stops_the_build_with_its_name(tmp_path, change, message):
    root = layout_rules().parent.parent
    table = json.loads(layout_rules().read_text())
    if change == "drop":
        del table["rules"]["M1.e"]
    else:
        table["rules"]["M1.e"]["value"] = "wide"
    broken = tmp_path / "rules.json"
    broken.write_text(json.dumps(table))
    run = subprocess.run([sys.executable, "-m", "cellsynth", "build", "--rules", str(broken), "--cells",
                          str(root / "tests" / "cases" / "corpus"), "--out", str(tmp_path / "out"), "inv_x1"],
                         cwd=root, capture_output=True, text=True, timeout=300)
    assert run.returncode != 0 and message in run.stderr
    assert not (tmp_path / "out" / "gds").exists()


# --- Metal2 escape of a pin landing ---------------------------------------------

def test_pin_landing_keeps_a_metal2_strip_clear_along_y_clipped_at_the_frame():
    grid, _, _ = load("crossing", pins=["a"], metal2_frame=(105, 430, 3900, 3350))
    request = PinRequest("a", *PIN)
    strips = [shape.box for shape in grid.pin_shapes(request, 1000, 1500, True)
              if shape.layer == "M2" and shape.kind == "reserve" and shape.box[3] - shape.box[1] > 2 * 145]
    assert strips == [(900, 1500 - ESCAPE, 1100, 1500 + ESCAPE)]
    near_edge = [shape.box for shape in grid.pin_shapes(request, 1000, 600, True)
                 if shape.layer == "M2" and shape.kind == "reserve" and shape.box[1] == 430]
    assert near_edge == [(900, 430, 1100, 600 + ESCAPE)]
