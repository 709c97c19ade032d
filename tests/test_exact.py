# ==============================================================================
# test_exact.py                     exact routing model on small cases
# ==============================================================================

import json
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from cellsynth import __main__ as synthesiser
from cellsynth import exact, layout, rules, template
from cellsynth.route import M1, PinRequest, RouteError, Router, Shape, ShapeStore, Spacing, Terminal

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "route"
CORPUS = ROOT / "tests" / "cases" / "corpus"

# SG13G2 values in nm, as in test_route.py
RULES = dict(metal_width=160, metal_space=180, metal_endcap=50, poly_width=130, poly_space=180,
             poly_to_activ=70, contact_size=160, contact_space=180, poly_enclosure=70,
             contact_to_activ=140, contact_to_gate=110, left=90, right=4000)
METAL2 = dict(metal2_width=200, metal2_space=210, metal2_enclosure=5, metal2_endcap=50,
              via1_size=190, via1_space=220, via1_enclosure=10, via1_endcap=50)


def load(name, mirror=False, **changes):
    """Router, nets and terminals of a case file; mirror flips it top to bottom."""
    case = json.loads((CASES / f"{name}.json").read_text())
    ys = list(range(case["y"][0], case["y"][1] + 1, case["y"][2]))
    flip = (lambda y: ys[0] + ys[-1] - y) if mirror else (lambda y: y)
    store = ShapeStore()
    for shape in case["fixed"]:
        left, bottom, right, top = shape["box"]
        bottom, top = sorted((flip(bottom), flip(top)))
        store.add(Shape(shape["layer"], (left, bottom, right, top), shape["net"]))
    router = Router(range(case["x"][0], case["x"][1] + 1, case["x"][2]), ys,
                    Spacing(**{**RULES, **METAL2, **changes}), store)
    terminals = {net: [Terminal(net, {(M1, router.x_index[x], router.y_index[flip(y)])}, "strap")
                       for x, y in ends] for net, ends in case["terminals"].items()}
    return router, sorted(terminals), terminals


def layers_of(decision, net):
    return {shape.layer for shape in decision.routed[net].shapes}


# --- decisions ----------------------------------------------------------------

def test_crossing_has_no_route_on_metal1_and_routes_with_metal2_on_the_named_net():
    router, nets, terminals = load("crossing")
    proof = exact.decide(router, nets, terminals, {})
    assert proof.status == exact.INFEASIBLE and proof.routed == {}
    assert proof.text().startswith("no route on poly and Metal1, proved in")

    decision = exact.decide(router, nets, terminals, {}, metal2_nets=["b"])
    assert decision.status == exact.ROUTED
    assert "M2" in layers_of(decision, "b") and "M2" not in layers_of(decision, "a")
    assert not [found for net in nets for found in router.clashes_of(decision.routed, net)]


def test_limit_just_below_the_need_is_undecided_never_infeasible():
    router, nets, terminals = load("crossing")

    def status(limit):
        return exact.decide(router, nets, terminals, {}, limit=limit)

    low, high = 1, exact.CONFLICTS
    assert status(high).status == exact.INFEASIBLE
    assert status(low).status == exact.UNDECIDED
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if status(middle).status == exact.INFEASIBLE else (middle, high)
    below = status(high - 1)
    assert below.status == exact.UNDECIDED and below.routed == {}
    assert below.text().startswith("undecided on poly and Metal1")
    assert status(high).status == exact.INFEASIBLE


@pytest.mark.parametrize("limit", [0, -1, 2.5, "100", True])
def test_limit_that_is_no_count_fails(limit):
    router, nets, terminals = load("crossing")
    with pytest.raises(ValueError, match="conflict limit"):
        exact.decide(router, nets, terminals, {}, limit=limit)


@pytest.mark.parametrize("work", [0, -1.0, "40", True, float("nan")])
def test_work_limit_that_is_no_number_fails(work):
    router, nets, terminals = load("crossing")
    with pytest.raises(ValueError, match="work limit"):
        exact.decide(router, nets, terminals, {}, work=work)


def test_work_limit_below_the_need_is_undecided():
    router, nets, terminals = load("crossing")
    decided = exact.decide(router, nets, terminals, {})
    assert decided.status == exact.INFEASIBLE and 0 < decided.work < exact.WORK
    short = exact.decide(router, nets, terminals, {}, work=decided.work / 10)
    assert short.status == exact.UNDECIDED and short.routed == {}


def test_shorter_way_round_is_taken_in_both_orders():
    # the same net with its ends given in either order, and the case mirrored so the short way is above
    for mirror, side in ((False, "below"), (True, "above")):
        routes = []
        for reverse in (False, True):
            router, nets, terminals = load("detour", mirror=mirror)
            if reverse:
                terminals["a"].reverse()
            decision = exact.decide(router, nets, terminals, {})
            assert decision.status == exact.ROUTED
            boxes = [shape.box for shape in decision.routed["a"].shapes]
            routes.append(sorted(boxes))
            low, high = min(box[1] for box in boxes), max(box[3] for box in boxes)
            if side == "below":
                assert low < 540 and high < 1900
            else:
                assert high > 2440 - 540 and low > 2440 - 1900
        assert routes[0] == routes[1]


def test_two_nets_exactly_m1b_apart_both_route_and_one_more_nm_does_not():
    router, nets, terminals = load("pitch")
    decision = exact.decide(router, nets, terminals, {})
    assert decision.status == exact.ROUTED
    assert {box[1] for net in nets for box in (shape.box for shape in decision.routed[net].shapes)} == {460, 800}

    router, nets, terminals = load("pitch", metal_space=181)
    assert exact.decide(router, nets, terminals, {}).status == exact.INFEASIBLE


# --- geometry helpers ---------------------------------------------------------

def test_halfway_point_only_for_boxes_nearer_than_the_space():
    # doubled coordinates as in the model: the first two boxes are 358 apart, the first and last exactly 360
    boxes = numpy.array([[0, 0, 20, 20], [378, 0, 398, 20], [0, 380, 20, 400]])
    assert exact.halfway_points(boxes, boxes, 360).tolist() == [[199, 10]]
    assert exact.halfway_points(boxes, boxes, 362).tolist() == [[199, 10], [10, 200]]


def test_bits_of_a_mask():
    assert exact.bits(0b101001) == [0, 3, 5]
    assert exact.bits(0) == []


# --- rule table ---------------------------------------------------------------

def test_model_space_is_the_rule_table_m1b(tmp_path):
    rule_table = rules.load_table(ROOT / "tech" / "sg13g2_rules.json")
    row = template.load_template(ROOT / "tech" / "row_template.json")
    assembler = layout.Assembler(None, None, {}, rule_table, row)
    spacing = assembler.spacing(4800)
    assert exact.spaces(spacing)["M1"] == round(rule_table["M1.b"] * 1000) == 180


def test_rule_table_without_m1b_stops_the_build_with_its_name(tmp_path):
    table = json.loads((ROOT / "tech" / "sg13g2_rules.json").read_text())
    del table["rules"]["M1.b"]
    broken = tmp_path / "rules.json"
    broken.write_text(json.dumps(table))
    run = subprocess.run([sys.executable, "-m", "cellsynth", "build", "--rules", str(broken), "--out",
                          str(tmp_path / "out"), "th22_x1"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode != 0 and "M1.b" in run.stderr
    assert not (tmp_path / "out" / "gds").exists()


# --- builds -------------------------------------------------------------------

def test_undecided_model_gives_a_failed_build_and_no_metal2(tmp_path):
    rule_table = rules.load_table(ROOT / "tech" / "sg13g2_rules.json")
    row = template.load_template(ROOT / "tech" / "row_template.json")
    with pytest.raises(layout.RouteError):
        synthesiser.build_cell("aoi21_x1", rule_table, row, tmp_path, CORPUS, extra=0, limit=1)
    report = json.loads((tmp_path / "reports" / "aoi21_x1.json").read_text())
    modelled = [attempt for attempt in report["tries"] if attempt["method"] == "model"]
    assert report["result"] == "failed" and modelled
    assert all(attempt["result"] == "undecided" for attempt in modelled)
    assert not [attempt for attempt in report["tries"] if attempt["metal2"] or attempt["result"] == "infeasible"]
    assert not (tmp_path / "gds" / "aoi21_x1.gds").exists()


def test_metal2_net_of_a_build_names_its_proof(tmp_path):
    rule_table = rules.load_table(ROOT / "tech" / "sg13g2_rules.json")
    row = template.load_template(ROOT / "tech" / "row_template.json")
    record = synthesiser.build_cell("aoi21_x1", rule_table, row, tmp_path, CORPUS)
    assert record["metal2_nets"] and set(record["metal2_proofs"]) == set(record["metal2_nets"])
    proved = [attempt for attempt in record["tries"] if attempt["result"] == "infeasible"]
    assert all(proof in [attempt["reason"] for attempt in proved] for proof in record["metal2_proofs"].values())


def test_landing_excludes_other_nets_metal2_and_every_near_via1():
    router, nets, terminals = load("crossing")
    pins = {"a": PinRequest("a", 210, 290)}
    model = exact.Model(router, nets, terminals, pins, metal2_nets=["b"])
    centre = (M1, router.x_index[880], router.y_index[880])
    number = next(number for number, (node, upright, _) in enumerate(model.pin_items["a"])
                  if node == centre and upright)
    usable = set(model.allowed["b"])
    layers = {layer for key, layer in model.landing_conflicts[("pin", "a", number)]
              if key[0] == "item" and key[1] in usable}
    assert {"M1", "M2", "VIA1"} <= layers


def test_model_route_places_its_pin_with_the_reserve():
    router, nets, terminals = load("detour")
    pins = {"a": PinRequest("a", 210, 290)}
    decision = exact.decide(router, nets, terminals, pins)
    assert decision.status == exact.ROUTED
    placed = decision.routed["a"]
    assert placed.pin is not None and placed.pin_request == pins["a"]
    assert {shape.layer for shape in placed.reserved} == {"VIA1", "M2"}
    assert not [found for net in nets for found in router.clashes_of(decision.routed, net)]


def test_pin_net_without_a_terminal_fails():
    router, nets, terminals = load("detour")
    with pytest.raises(RouteError, match="net q has a pin but no terminal"):
        exact.decide(router, nets + ["q"], terminals, {"q": PinRequest("q", 210, 290)})
