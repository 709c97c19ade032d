# ==============================================================================
# test_route.py                     negotiated grid router on small cases
# ==============================================================================

import pytest

from cellsynth.route import M1, M2, POLY, PinRequest, RouteError, Router, Shape, ShapeStore, Spacing, Terminal

# SG13G2 values in nm: M1.a 160, M1.b 180, M1.c1 50, Gat.a 130, Gat.b 180, Gat.d 70, Cnt.a 160,
# Cnt.b 180, Cnt.d 70, Cnt.e 140, Cnt.f 110, M2.a 200, M2.b 210, M2.c 5, M2.c1 50, V1.a 190,
# V1.b 220, V1.c 10, V1.c1 50
RULES = dict(metal_width=160, metal_space=180, metal_endcap=50, poly_width=130, poly_space=180,
             poly_to_activ=70, contact_size=160, contact_space=180, poly_enclosure=70,
             contact_to_activ=140, contact_to_gate=110, left=90, right=4000)
METAL2 = dict(metal2_width=200, metal2_space=210, metal2_enclosure=5, metal2_endcap=50,
              via1_size=190, via1_space=220, via1_enclosure=10, via1_endcap=50)
LINES = list(range(200, 3001, 170))


def router(fixed=(), metal2=False):
    store = ShapeStore()
    for shape in fixed:
        store.add(shape)
    spacing = Spacing(**RULES, **(METAL2 if metal2 else {}))
    return Router(LINES, LINES, spacing, store)


def node(grid, x, y, layer=M1):
    return (layer, grid.x_index[x], grid.y_index[y])


def terminal(grid, net, x, y):
    return Terminal(net, {node(grid, x, y)}, "strap")


def test_straight_wire_between_two_points():
    grid = router()
    result, passes = grid.route(["a"], {"a": [terminal(grid, "a", 370, 710), terminal(grid, "a", 2410, 710)]}, {})
    assert passes == 1
    boxes = [shape.box for shape in result["a"].shapes]
    assert all(box[1] == 630 and box[3] == 790 for box in boxes)


def test_fixed_wall_forces_a_detour():
    wall = Shape("M1", (1300, 0, 1460, 1500), "other")
    grid = router([wall])
    result, _ = grid.route(["a"], {"a": [terminal(grid, "a", 370, 710), terminal(grid, "a", 2410, 710)]}, {})
    tops = max(shape.box[3] for shape in result["a"].shapes)
    assert tops > 1500 + 180


def test_no_path_fails():
    # Metal1 is cut by the wall and poly may not cross the diffusion under it
    walls = [Shape("M1", (1300, 0, 1460, 4000), "other"), Shape("ACTIV", (0, 0, 4000, 4000), None)]
    grid = router(walls)
    with pytest.raises(RouteError):
        grid.route(["a"], {"a": [terminal(grid, "a", 370, 710), terminal(grid, "a", 2410, 710)]}, {})


def test_two_nets_that_cross_use_metal2_when_allowed():
    # a's wall of fixed strap shapes splits b's two ends; poly is blocked by diffusion
    wall = Shape("M1", (1300, 0, 1460, 3100), "a")
    activ = Shape("ACTIV", (0, 0, 4000, 3100), None)
    grid = router([wall, activ], metal2=True)
    result, _ = grid.route(["b"], {"b": [terminal(grid, "b", 370, 1390), terminal(grid, "b", 2410, 1390)]}, {})
    assert any(shape.layer == "M2" for shape in result["b"].shapes)
    with pytest.raises(RouteError):
        router([wall, activ]).route(["b"], {"b": [terminal(grid, "b", 370, 1390),
                                                  terminal(grid, "b", 2410, 1390)]}, {})


def test_negotiation_separates_two_nets_in_either_order():
    for nets in (["a", "b"], ["b", "a"]):
        grid = router()
        terminals = {"a": [terminal(grid, "a", 370, 1390), terminal(grid, "a", 2410, 1390)],
                     "b": [terminal(grid, "b", 1390, 200), terminal(grid, "b", 1390, 2920)]}
        # a and b must cross: one of them goes through poly under the other
        result, _ = grid.route(nets, terminals, {})
        layers = {shape.layer for net in result.values() for shape in net.shapes}
        assert "POLY" in layers and "CONT" in layers


def test_pin_pad_holds_a_via1_landing_either_way_round():
    grid = router()
    standing = grid.pin_pad("a", 370, 710, 210, 290, True)
    lying = grid.pin_pad("a", 370, 710, 210, 290, False)
    assert standing.box == (265, 565, 475, 855)
    assert lying.box == (225, 605, 515, 815)


def test_pin_lands_on_the_nets_own_metal():
    grid = router()
    routed = grid.route_net(ShapeStore(), "a", [terminal(grid, "a", 370, 710), terminal(grid, "a", 1050, 710)],
                            PinRequest("a", 210, 290))
    pad = routed.pin
    assert pad[2] - pad[0] in (210, 290) and pad[3] - pad[1] in (210, 290)
    assert routed.pin_node[0] == M1
    # the pad sits on a node of the wire, so no wire was added to reach it
    wire_nodes = {node for move in routed.moves for node in move}
    assert routed.pin_node in wire_nodes


def test_pin_with_no_room_fails():
    wall = [Shape("M1", (0, 0, 4000, 3000), "other")]
    grid = router(fixed=wall)
    with pytest.raises(RouteError, match="no room for its pin"):
        grid.route_net(ShapeStore(), "a", [Terminal("a", {node(grid, 370, 710, POLY)}, "gate")],
                       PinRequest("a", 210, 290))


def test_own_cuts_too_close_are_reported():
    grid = router()
    routed = type("Routed", (), {})()
    routed.net = "a"
    first, second = (M1, 1, 1), (M1, 2, 1)
    routed.moves = [(first, (POLY, 1, 1)), (second, (POLY, 2, 1))]
    found = grid.own_vias(routed)
    assert found and all(entry[1] == "a" for entry in found)


def test_missing_terminal_with_a_pin_fails():
    grid = router()
    with pytest.raises(RouteError):
        grid.route_net(ShapeStore(), "a", [], PinRequest("a", 210, 290))


def test_pin_keeps_the_blocks_via1_and_metal2_pad_clear_of_other_nets():
    grid = router(metal2=True)
    request = PinRequest("a", 210, 290)
    store = ShapeStore()
    store.add(Shape("M2", (0, 1290, 4000, 1490), "x", "wire", routed=True))
    assert grid.pin_clashes(store, "a", request, node(grid, 1390, 1390), True) == {"x"}
    assert grid.pin_clashes(store, "a", request, node(grid, 1390, 2070), True) == set()
    # without Metal2 rules there is nothing to keep clear above the landing
    assert router().pin_reserve("a", 1390, 1390, True) == []
