# ==============================================================================
# test_build.py                     cells from netlist to GDS, LEF and report
# ==============================================================================

import json
import subprocess
import sys
from pathlib import Path

import pytest

from cellsynth import __main__ as synthesiser
from cellsynth import devices, layout, netlist, order, pitches, rules, template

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


def test_gate_that_needs_one_extra_site_routes_one_site_wider(tmp_path):
    run, report = build(tmp_path, "aoi221_x1", CORPUS)
    assert run.returncode == 0, run.stderr
    assert report["sites"] == report["narrowest_sites"] + 1
    assert {attempt["sites"] for attempt in report["tries"]} == {report["narrowest_sites"], report["sites"]}
    narrow = [attempt for attempt in report["tries"] if attempt["sites"] == report["narrowest_sites"]]
    assert narrow and all(attempt["result"] != "routed" for attempt in narrow)


def test_gate_that_needs_more_than_the_extra_count_fails_naming_the_widths(tmp_path, kit_tables):
    cell, candidates, geometries = prepared("aoi221_x1", kit_tables, tmp_path)
    rule_table, row = kit_tables
    layers = layout.row_from_template(row).layers

    def finish(view):
        layout.write_cell_gds(view, layers, tmp_path / "aoi221_x1.gds", rule_table)

    with pytest.raises(layout.RouteError, match=r"at 8 sites \(3 tries\)") as caught:
        synthesiser.place_and_route(cell, candidates, geometries, rule_table, row, extra=0, finish=finish)
    assert {attempt["sites"] for attempt in caught.value.tries} == {8}


class Fake:
    def __init__(self, name, sites):
        self.name, self.sites = name, sites
        self.nmos = self.pmos = []


def test_unequal_widths_pick_the_narrower_order_in_either_order(monkeypatch):
    narrow, wide = Fake("narrow", 5), Fake("wide", 6)
    monkeypatch.setattr(layout, "narrowest_sites", lambda arrangement, rule_table, row: arrangement.sites)
    monkeypatch.setattr(layout, "assemble", lambda cell, arrangement, *args, **kwargs: arrangement.name)
    for candidates in ([narrow, wide], [wide, narrow]):
        rank, arrangement, view, tries, least = synthesiser.place_and_route(None, candidates, {}, {}, {})
        assert view == "narrow" and least == 5 and tries[-1]["sites"] == 5


def test_attempt_plan_widens_after_every_metal2_setting():
    plan = synthesiser.attempt_plan([6, 5], extra=1)
    assert plan[0] == (5, 1, "none")
    assert [step for step in plan if step[0] == 5] == [(5, 1, "none"), (5, 1, "crossing"), (5, 1, "every")]
    assert plan[3:] == [(6, 0, "none"), (6, 1, "none"), (6, 0, "crossing"), (6, 1, "crossing"),
                        (6, 0, "every"), (6, 1, "every")]
    assert synthesiser.attempt_plan([6, 5], metal2="none", extra=0) == [(5, 1, "none")]
    assert synthesiser.attempt_plan([]) == []


def test_failed_build_leaves_a_report_and_no_layout(tmp_path, kit_tables):
    # the last try of aoi221_x1 at 8 sites routes, writes its GDS and is refused for a piece under M1.d
    with pytest.raises(layout.RouteError):
        synthesiser.build_cell("aoi221_x1", *kit_tables, tmp_path, CORPUS, extra=0)
    report = json.loads((tmp_path / "reports" / "aoi221_x1.json").read_text())
    assert report["result"] == "failed" and "under M1.d" in report["tries"][-1]["result"]
    assert not (tmp_path / "gds" / "aoi221_x1.gds").exists()


def test_unknown_cell_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "cellsynth", "build", "--out", str(tmp_path), "nocell_x1"],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert run.returncode != 0


def test_metal2_policy_is_checked(tmp_path):
    run = subprocess.run([sys.executable, "-m", "cellsynth", "build", "--metal2", "everywhere", "--out", str(tmp_path),
                          "th22_x1"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode != 0 and "invalid choice" in run.stderr
