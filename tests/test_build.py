# ==============================================================================
# test_build.py                     cells from netlist to GDS, LEF and report
# ==============================================================================

import json
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from cellsynth import __main__ as synthesiser
from cellsynth import devices, layout, netlist, order, pitches, rules, survey, template

ROOT = Path(__file__).resolve().parent.parent
CORPUS = ROOT / "tests" / "cases" / "corpus"


def build(tmp_path, name, cells=ROOT / "cells"):
    run = subprocess.run([sys.executable, "-m", "cellsynth", "build", "--cells", str(cells), "--out", str(tmp_path),
                          name], cwd=ROOT, capture_output=True, text=True, timeout=900)
    report = json.loads((tmp_path / "reports" / f"{name}.json").read_text())
    return run, report


def lef_pins(path):
    return [line.split()[1] for line in path.read_text().splitlines() if line.strip().startswith("PIN ")]


@pytest.fixture(scope="module")
def kit_tables():
    return (rules.load_table(ROOT / "tech" / "sg13g2_rules.json"),
            template.load_template(ROOT / "tech" / "row_template.json"))


def prepared(name, kit_tables, tmp_path):
    rule_table, row = kit_tables
    cell = netlist.read(CORPUS / f"{name}.spice")
    candidates = order.ranked_orders(cell, synthesiser.ORDERS_TRIED)
    specs = sorted({devices.DeviceSpec(device.kind, device.w, device.l) for device in cell.devices},
                   key=lambda spec: (spec.kind, spec.w, spec.l))
    drawn = devices.draw_devices(specs, pitches.magic_overrides(rule_table), tmp_path / "devices")
    geometries = {(spec.kind, spec.w, spec.l): geometry for spec, geometry in drawn.items()}
    return cell, candidates, geometries


def test_ranked_orders_start_with_the_least_cost():
    cell = netlist.read(ROOT / "cells" / "th22_x1.spice")
    ranked = order.ranked_orders(cell, 12)
    costs = [order.measure(candidate)[0] for candidate in ranked]
    assert costs == sorted(costs)
    assert costs[0] == order.measure(order.order_cell(cell))[0]
    for candidate in ranked:
        order.check_order(cell, candidate)


def test_th22_builds_with_pins_on_neighbouring_uncontacted_columns(tmp_path, kit_tables):
    run, report = build(tmp_path, "th22_x1")
    assert run.returncode == 0, run.stderr
    assert report["devices"] == 12 and report["sites"] == report["narrowest_sites"]
    assert (tmp_path / "gds" / "th22_x1.gds").stat().st_size > 0
    assert set(lef_pins(tmp_path / "lef" / "th22_x1.lef")) == {"A", "B", "Y", "VDD", "VSS"}
    # two input columns side by side at the uncontacted pitch, and both inputs have a pin
    uncontacted = pitches.uncontacted_pitch(kit_tables[0])
    gates, xs = report["order"], report["gate_x_um"]
    pairs = [(gates[i], gates[i + 1]) for i in range(len(gates) - 1)
             if abs(xs[i + 1] - xs[i] - uncontacted) < 1e-6]
    assert {"A", "B"} in [set(pair) for pair in pairs]


def test_nand2_gets_both_input_pins_at_its_narrowest_width(tmp_path):
    # the NMOS stack shares its middle junction; the PMOS pair puts a contact between the columns
    run, report = build(tmp_path, "nand2_x1", CORPUS)
    assert run.returncode == 0, run.stderr
    assert report["sites"] == report["narrowest_sites"] == 4
    assert report["metal2_nets"] == []
    assert {"A", "B", "Y"} <= set(lef_pins(tmp_path / "lef" / "nand2_x1.lef"))


def test_gate_that_needs_more_than_the_extra_count_fails_naming_the_widths(tmp_path, kit_tables):
    # mux2_x1 does not route on poly and Metal1 at its narrowest 6 sites in any of the orders that fit
    cell, candidates, geometries = prepared("mux2_x1", kit_tables, tmp_path)
    rule_table, row = kit_tables
    fitting = sum(layout.narrowest_sites(candidate, rule_table, row) <= 6 for candidate in candidates)
    assert fitting >= 2
    with pytest.raises(layout.RouteError, match=rf"at 6 sites \({2 * fitting} tries\)") as caught:
        synthesiser.place_and_route(cell, candidates, geometries, rule_table, row, metal2="none", extra=0)
    assert {attempt["sites"] for attempt in caught.value.tries} == {6}
    assert [attempt["method"] for attempt in caught.value.tries] == ["negotiate"] * fitting + ["model"] * fitting


def test_aoi21_routes_at_five_sites_on_poly_and_metal1_with_a_supply_contact_left_out(tmp_path, kit_tables):
    cell, candidates, geometries = prepared("aoi21_x1", kit_tables, tmp_path)
    view = layout.assemble(cell, candidates[0], geometries, *kit_tables, metal2=False)
    assert view.sites == 5 and view.metal2_nets == []
    assert all(used >= 1 for used, sites in view.contacts.values())
    supplies = [(used, sites) for (side, index, column, net), (used, sites) in view.contacts.items()
                if net in ("VSS", "VDD")]
    assert any(used < sites for used, sites in supplies)


class Fake:
    def __init__(self, name, sites, routes_at=None):
        self.name, self.sites, self.routes_at = name, sites, routes_at
        self.nmos = self.pmos = []


def fake_assemble(cell, arrangement, *args, sites=None, **kwargs):
    if arrangement.routes_at is not None and sites < arrangement.routes_at:
        raise layout.RouteError(f"{arrangement.name} does not route at {sites} sites")
    return SimpleNamespace(name=arrangement.name, method="negotiated in 1 passes", metal2_nets=[])


class FakeCell:
    name = "fake_x1"
    devices = []


def test_unequal_widths_pick_the_narrower_order_in_either_order(monkeypatch):
    narrow, wide = Fake("narrow", 5), Fake("wide", 6)
    monkeypatch.setattr(layout, "narrowest_sites", lambda arrangement, rule_table, row: arrangement.sites)
    monkeypatch.setattr(layout, "assemble", fake_assemble)
    for candidates in ([narrow, wide], [wide, narrow]):
        rank, arrangement, view, tries, least = synthesiser.place_and_route(FakeCell(), candidates, {}, {}, {})
        assert view.name == "narrow" and least == 5 and tries[-1]["sites"] == 5


def test_gate_that_routes_one_site_wider_tries_each_router_at_the_narrowest_first(monkeypatch):
    late, never = Fake("late", 5, routes_at=6), Fake("never", 5, routes_at=99)
    monkeypatch.setattr(layout, "narrowest_sites", lambda arrangement, rule_table, row: arrangement.sites)
    monkeypatch.setattr(layout, "assemble", fake_assemble)
    rank, arrangement, view, tries, least = synthesiser.place_and_route(FakeCell(), [never, late], {}, {}, {})
    assert view.name == "late" and least == 5
    steps = [(attempt["sites"], attempt["order"], attempt["method"]) for attempt in tries]
    # a cell with no signal net has nothing to offer Metal2 one net at a time; the last step offers it every net
    assert steps == [(5, 0, "negotiate"), (5, 1, "negotiate"), (5, 0, "model"), (5, 1, "model"),
                     (5, 0, "negotiate"), (5, 1, "negotiate"), (6, 0, "negotiate"), (6, 1, "negotiate")]
    assert [attempt["metal2"] for attempt in tries[4:6]] == [list(synthesiser.EVERY_NET)] * 2


def test_failed_build_leaves_a_report_and_no_layout(tmp_path, kit_tables):
    with pytest.raises(layout.RouteError):
        synthesiser.build_cell("mux2_x1", *kit_tables, tmp_path, CORPUS, metal2="none", extra=0, limit=1)
    report = json.loads((tmp_path / "reports" / "mux2_x1.json").read_text())
    assert report["result"] == "failed" and len(report["tries"]) == 8
    assert report["inputs"] == {"netlist": survey.digest(CORPUS / "mux2_x1.spice")}
    assert not (tmp_path / "gds" / "mux2_x1.gds").exists()


def test_model_of_a_library_gate_is_over_its_size_and_undecided(kit_tables, tmp_path):
    # negotiation routes inv_x1, while the exact model of the same grid is too large to be built
    cell, candidates, geometries = prepared("inv_x1", kit_tables, tmp_path)
    view = layout.assemble(cell, candidates[0], geometries, *kit_tables, metal2=False)
    assert view.sites == 3 and view.metal2_nets == []
    with pytest.raises(layout.RouteError, match="over the model's") as caught:
        layout.assemble(cell, candidates[0], geometries, *kit_tables, metal2=False, method="model")
    assert caught.value.decision.status == "undecided"


def test_unknown_cell_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "cellsynth", "build", "--out", str(tmp_path), "nocell_x1"],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert run.returncode != 0


def test_metal2_policy_is_checked(tmp_path):
    run = subprocess.run([sys.executable, "-m", "cellsynth", "build", "--metal2", "everywhere", "--out", str(tmp_path),
                          "th22_x1"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode != 0 and "invalid choice" in run.stderr


def test_metal2_goes_first_to_a_crossing_net_then_to_the_most_clashing(monkeypatch):
    device = SimpleNamespace
    cell = SimpleNamespace(devices=[device(gate="A", drain="Y", source="n1"), device(gate="B", drain="n1", source="VSS"),
                                    device(gate="A", drain="Y", source="VDD")])
    monkeypatch.setattr(synthesiser, "crossing_nets", lambda arrangement: {"Y"})
    assert synthesiser.next_metal2_net(cell, None, [], {"n1": 9}) == "Y"
    assert synthesiser.next_metal2_net(cell, None, ["Y"], {"A": 3, "n1": 5}) == "n1"
    assert synthesiser.next_metal2_net(cell, None, ["Y"], {"A": 5, "n1": 3}) == "A"
    # a tie goes by name, supplies are never offered, and with no clash the first other net by name
    assert synthesiser.next_metal2_net(cell, None, ["Y"], {"n1": 4, "B": 4, "VSS": 9}) == "B"
    assert synthesiser.next_metal2_net(cell, None, ["Y"], {}) == "A"
    assert synthesiser.next_metal2_net(cell, None, ["Y", "A", "B", "n1"], {}) is None


def test_clash_counts_are_the_clashing_items_of_each_net():
    error = layout.RouteError("failed")
    error.clashing = {"A": {3, 4}, "Y": {5}}
    assert synthesiser.clash_counts(error) == {"A": 2, "Y": 1}
    assert synthesiser.clash_counts(layout.RouteError("no clash list")) == {}


# --- Metal2 release -------------------------------------------------------------

def routed_view(nets, proofs=None):
    return SimpleNamespace(metal2_nets=sorted(nets), metal2_proofs=dict(proofs or {}))


def release_attempts(routes):
    """Fake tries: a route where the nets offered are in routes, each offer logged."""
    offers = []

    def attempt(offered):
        offers.append(list(offered))
        if tuple(offered) in routes:
            return routed_view(routes[tuple(offered)]), None, 3
        return None, None, 7
    return attempt, offers


def test_release_takes_a_net_back_and_keeps_the_failures_of_the_rest():
    attempt, offers = release_attempts({("hn", "hp", "n2"): ["hn", "hp", "n2"]})
    view = routed_view(["B", "hn", "hp", "n2"], {net: "round" for net in ("B", "hn", "hp", "n2")})
    kept, left = synthesiser.release_metal2(view, attempt, tries=8)
    assert kept.metal2_nets == ["hn", "hp", "n2"] and left == 4
    assert offers == [["hn", "hp", "n2"], ["hp", "n2"], ["hn", "n2"], ["hn", "hp"]]
    assert kept.metal2_proofs["hn"] == "not found in 7 passes on poly and Metal1 with Metal2 kept for hp n2"


def test_release_of_nothing_keeps_every_net_with_its_failed_try():
    attempt, offers = release_attempts({})
    kept, left = synthesiser.release_metal2(routed_view(["A", "Y"], {"A": "round", "Y": "round"}), attempt, tries=8)
    assert kept.metal2_nets == ["A", "Y"] and left == 6
    assert kept.metal2_proofs == {"A": "not found in 7 passes on poly and Metal1 with Metal2 kept for Y",
                                  "Y": "not found in 7 passes on poly and Metal1 with Metal2 kept for A"}


def test_one_metal2_net_is_never_tried_again_on_poly_and_metal1():
    attempt, offers = release_attempts({})
    view = routed_view(["Y"], {"Y": "round finding"})
    kept, left = synthesiser.release_metal2(view, attempt, tries=8)
    assert kept is view and offers == [] and kept.metal2_proofs == {"Y": "round finding"}
    # released down to one net, that net keeps the finding it came with
    attempt, offers = release_attempts({("Y",): ["Y"]})
    kept, _ = synthesiser.release_metal2(routed_view(["A", "Y"], {"A": "a", "Y": "round finding"}), attempt, tries=8)
    assert kept.metal2_nets == ["Y"] and kept.metal2_proofs == {"Y": "round finding"} and offers == [["Y"]]


def test_release_stops_at_its_count_of_tries():
    attempt, offers = release_attempts({})
    view = routed_view(["A", "B", "C"])
    kept, left = synthesiser.release_metal2(view, attempt, tries=2)
    assert left == 0 and offers == [["B", "C"], ["A", "C"]]
    assert kept.metal2_proofs["C"] == ""
    # one try more reaches the third net
    attempt, offers = release_attempts({})
    _, left = synthesiser.release_metal2(routed_view(["A", "B", "C"]), attempt, tries=3)
    assert left == 0 and len(offers) == 3


@pytest.mark.xfail(strict=True, reason="listed miss: nets are released greedily by name, so releasing a first "
                                       "keeps b and c where releasing b and c would keep a alone")
def test_release_keeps_the_fewest_metal2_nets_whatever_their_names():
    attempt, offers = release_attempts({("b", "c"): ["b", "c"], ("a", "c"): ["a", "c"], ("a",): ["a"]})
    kept, _ = synthesiser.release_metal2(routed_view(["a", "b", "c"]), attempt, tries=8)
    assert kept.metal2_nets == ["a"]
