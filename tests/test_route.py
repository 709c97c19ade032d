# ==============================================================================
# test_route.py                     negotiated router on small cases
# ==============================================================================

import pytest

from cellsynth import route
from cellsynth.grid import M1, POLY, ContactSite, Grid, PinRequest, Shape, ShapeStore
from cellsynth.route import RouteError, Router, Terminal, fill_contacts, route_net
from gridcase import PIN, layers_of, load, spacing

LINES = list(range(200, 3001, 170))


def open_grid(nets, fixed=(), metal2_nets=(), sites=(), pins=()):
    requests = {net: PinRequest(net, *PIN) for net in pins}
    return Grid(LINES, LINES, spacing(), ShapeStore(fixed), nets, set(metal2_nets), list(sites), requests)


def ends(grid, net, *points, layer=M1):
    return [Terminal(net, {grid.node(layer, x, y)}, "end") for x, y in points]


def test_straight_wire_between_two_points():
    grid = open_grid(["a"])
    routed = Router(grid, {"a": ends(grid, "a", (370, 710), (2410, 710))}).route(["a"])
    assert {shape.box[1] for shape in routed["a"].shapes} == {630}


def test_fixed_wall_forces_a_detour():
    grid = open_grid(["a"], [Shape("M1", (1300, 0, 1460, 1500), "other")])
    routed = Router(grid, {"a": ends(grid, "a", (370, 710), (2410, 710))}).route(["a"])
    assert max(shape.box[3] for shape in routed["a"].shapes) > 1500 + 180


def test_no_path_fails():
    # Metal1 is cut by the wall and poly may not cross the diffusion under it
    walls = [Shape("M1", (1300, 0, 1460, 4000), "other"), Shape("ACTIV", (0, 0, 4000, 4000))]
    grid = open_grid(["a"], walls)
    with pytest.raises(RouteError, match="no path"):
        Router(grid, {"a": ends(grid, "a", (370, 710), (2410, 710))}).route(["a"])


def test_negotiation_separates_two_nets_in_either_order():
    for nets in (["a", "b"], ["b", "a"]):
        grid = open_grid(nets)
        terminals = {"a": ends(grid, "a", (370, 1390), (2410, 1390)), "b": ends(grid, "b", (1390, 200), (1390, 2920))}
        routed = Router(grid, terminals).route(nets)
        # a and b must cross, so one of them takes poly under the other
        layers = {shape.layer for result in routed.values() for shape in result.shapes}
        assert "POLY" in layers and "CONT" in layers
        assert not grid.clashing_items({net: result.items for net, result in routed.items()})


def test_pin_lands_on_the_nets_own_metal():
    grid = open_grid(["a"], pins=["a"])
    routed = Router(grid, {"a": ends(grid, "a", (370, 710), (1050, 710))}).route(["a"])
    pad = routed["a"].pin
    assert sorted((pad[2] - pad[0], pad[3] - pad[1])) == [210, 290]
    assert 630 <= (pad[1] + pad[3]) // 2 <= 790


def test_pin_with_no_room_fails():
    grid = open_grid(["a"], [Shape("M1", (0, 0, 4000, 3200), "other")], pins=["a"])
    price = [0.0] * len(grid.items)
    with pytest.raises(RouteError, match="no room for its pin"):
        route_net(grid, "a", ends(grid, "a", (370, 710), layer=POLY), price)


def test_missing_terminal_with_a_pin_fails():
    grid = open_grid(["a"], pins=["a"])
    with pytest.raises(RouteError, match="pin but no terminal"):
        route_net(grid, "a", [], [0.0] * len(grid.items))


def test_junction_alone_takes_one_contact():
    sites = [ContactSite(0, "n", 710, y) for y in (710, 1050, 1390)]
    grid = open_grid(["n"], sites=sites)
    terminals = {"n": [Terminal("n", grid.junction_nodes(0), "junction")]}
    routed = Router(grid, terminals).route(["n"])
    assert [grid.items[number][0] for number in routed["n"].items] == ["diffusion contact"]


def test_contact_column_fills_up_to_another_nets_wire():
    # the column of n at x 710 has five sites; a's wire along y 1730 keeps the top three from n, since the
    # pad of the site at 1390 reaches 1520, 130 from the wire
    sites = [ContactSite(0, "n", 710, y) for y in (710, 1050, 1390, 1730, 2070)]
    grid = open_grid(["a", "n"], sites=sites)
    terminals = {"n": [Terminal("n", grid.junction_nodes(0), "junction"), *ends(grid, "n", (2410, 710))],
                 "a": ends(grid, "a", (370, 1730), (2410, 1730))}
    routed = Router(grid, terminals).route(["a", "n"])
    use = fill_contacts(grid, {net: result.items for net, result in routed.items()})
    filled = sorted(grid.sites[grid.items[number][1][1]].y for number in use["n"]
                    if grid.items[number][0] == "diffusion contact")
    assert filled == [710, 1050] and not grid.clashing_items(use)


# --- stopping -----------------------------------------------------------------

def stalled(monkeypatch, counts):
    """A router whose passes find the given clash counts in turn; the passes it ran."""
    grid, nets, terminals = load("detour")
    sequence = iter(counts)
    monkeypatch.setattr(grid, "clashing_items", lambda use: {"a": set(range(next(sequence)))})
    router = Router(grid, terminals, passes=len(counts))
    with pytest.raises(RouteError):
        router.route(nets)
    return router.passes_run


def test_try_stops_after_stall_passes_without_a_fall(monkeypatch):
    assert stalled(monkeypatch, [5] * 12) == 1 + route.STALL


def test_try_one_pass_short_of_the_stall_goes_on(monkeypatch):
    counts = [5] * route.STALL + [4] + [4] * 7
    assert stalled(monkeypatch, counts) == route.STALL + 1 + route.STALL


def test_area_check_refusal_counts_as_a_clash():
    grid, nets, terminals = load("detour")
    router = Router(grid, terminals, area=lambda use: {"a": set(use["a"][:1])}, passes=3)
    with pytest.raises(RouteError) as caught:
        router.route(nets)
    assert caught.value.passes == 3 and router.clash_counts == [1, 1, 1]
