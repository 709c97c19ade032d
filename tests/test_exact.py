# ==============================================================================
# test_exact.py                     exact routing model on small cases
# ==============================================================================

import pytest

from cellsynth import exact
from cellsynth.route import RouteError
from gridcase import layers_of, load


# --- decisions ----------------------------------------------------------------

def test_crossing_has_no_route_on_metal1_and_routes_with_metal2_on_the_named_net():
    grid, nets, terminals = load("crossing")
    proof = exact.decide(grid, nets, terminals)
    assert proof.status == exact.INFEASIBLE and proof.use == {}
    assert proof.text().startswith("no route on grid 9 x 9 on poly and Metal1 with 0 contact sites, proved in")

    grid, nets, terminals = load("crossing", metal2_nets=["b"])
    decision = exact.decide(grid, nets, terminals)
    assert decision.status == exact.ROUTED
    assert "M2" in layers_of(grid, decision.use["b"]) and "M2" not in layers_of(grid, decision.use["a"])
    assert not grid.clashing_items(decision.use)


def test_one_free_track_holds_one_net_and_two_hold_both():
    # Counted by hand: the walls leave lines 540 and 710 free (170 apart) in the narrow channel and 540 and
    # 880 (340 apart) in the wide one; two Metal1 wires need 160 + 180 = 340 between their lines.
    grid, nets, terminals = load("channel_one_track")
    assert exact.decide(grid, nets, terminals).status == exact.INFEASIBLE
    grid, nets, terminals = load("channel_two_tracks")
    decision = exact.decide(grid, nets, terminals)
    assert decision.status == exact.ROUTED and not grid.clashing_items(decision.use)


def test_limit_just_below_the_need_is_undecided_never_infeasible():
    grid, nets, terminals = load("crossing")
    need = exact.decide(grid, nets, terminals).conflicts
    for limit in range(1, need):
        assert exact.decide(grid, nets, terminals, limit=limit).status in (exact.UNDECIDED, exact.INFEASIBLE)
    assert exact.decide(grid, nets, terminals, limit=need).status == exact.INFEASIBLE


@pytest.mark.parametrize("limit", [0, -1, 2.5, "500", True])
def test_limit_that_is_no_count_fails(limit):
    grid, nets, terminals = load("crossing")
    with pytest.raises(ValueError):
        exact.decide(grid, nets, terminals, limit=limit)


@pytest.mark.parametrize("work", [0, -1.0, "40", None, False])
def test_work_limit_that_is_no_number_fails(work):
    grid, nets, terminals = load("crossing")
    with pytest.raises(ValueError):
        exact.decide(grid, nets, terminals, work=work)


def test_model_over_its_size_is_undecided_without_a_solve(monkeypatch):
    grid, nets, terminals = load("crossing")
    size = exact.terms(grid)
    monkeypatch.setattr(exact, "TERMS", size)
    assert exact.decide(grid, nets, terminals).status == exact.INFEASIBLE
    monkeypatch.setattr(exact, "TERMS", size - 1)
    decision = exact.decide(grid, nets, terminals)
    assert decision.status == exact.UNDECIDED and decision.conflicts == 0
    assert f"{size} pair terms, over the model's {size - 1}" in decision.text()


def test_shorter_way_round_is_taken_in_both_orders():
    for mirror in (False, True):
        spans = []
        for reverse in (False, True):
            grid, nets, terminals = load("detour", mirror=mirror)
            if reverse:
                terminals["a"].reverse()
            decision = exact.decide(grid, nets, terminals)
            assert decision.status == exact.ROUTED
            ys = [grid.point(node)[1] for number in decision.use["a"] for node in grid.items[number][1:3]]
            spans.append((min(ys), max(ys)))
        # the wall stands from 540 to 1900 and the way below it is the shorter one
        below = (200, 880) if not mirror else (1560, 2240)
        assert spans == [below, below]


def test_two_nets_exactly_m1b_apart_both_route_and_one_more_nm_does_not():
    grid, nets, terminals = load("pitch")
    decision = exact.decide(grid, nets, terminals)
    assert decision.status == exact.ROUTED
    grid, nets, terminals = load("pitch", metal_space=181)
    assert exact.decide(grid, nets, terminals).status == exact.INFEASIBLE


def test_model_route_places_one_pin_landing_clear_of_other_nets():
    grid, nets, terminals = load("detour", pins=["a"])
    decision = exact.decide(grid, nets, terminals)
    assert decision.status == exact.ROUTED
    landings = [number for number in decision.use["a"] if grid.items[number][0] == "pin"]
    assert len(landings) == 1 and not grid.clashing_items(decision.use)


def test_pin_net_without_a_terminal_fails():
    grid, nets, terminals = load("detour", pins=["a"])
    grid.pins["q"] = grid.pins["a"]
    with pytest.raises(RouteError, match="net q has a pin but no terminal"):
        exact.decide(grid, nets + ["q"], terminals)
