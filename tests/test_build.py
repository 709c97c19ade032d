# ==============================================================================
# test_build.py                     th22_x1 from netlist to GDS, LEF and report
# ==============================================================================

import json
import subprocess
import sys
from pathlib import Path

from cellsynth import netlist, order

ROOT = Path(__file__).resolve().parent.parent


def test_ranked_orders_start_with_the_least_cost():
    cell = netlist.read(ROOT / "cells" / "th22_x1.spice")
    ranked = order.ranked_orders(cell, 12)
    costs = [order.measure(candidate)[0] for candidate in ranked]
    assert costs == sorted(costs)
    assert costs[0] == order.measure(order.order_cell(cell))[0]
    for candidate in ranked:
        order.check_order(cell, candidate)


def test_th22_builds(tmp_path):
    run = subprocess.run([sys.executable, "-m", "cellsynth", "build", "--out", str(tmp_path), "th22_x1"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    report = json.loads((tmp_path / "reports" / "th22_x1.json").read_text())
    assert report["sites"] >= 1 and report["devices"] == 12
    assert (tmp_path / "gds" / "th22_x1.gds").stat().st_size > 0
    assert "PIN Y" in (tmp_path / "lef" / "th22_x1.lef").read_text()


def test_unknown_cell_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "cellsynth", "build", "--out", str(tmp_path), "nocell_x1"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode != 0


def test_metal2_policy_is_checked(tmp_path):
    run = subprocess.run([sys.executable, "-m", "cellsynth", "build", "--metal2", "everywhere", "--out", str(tmp_path),
                          "th22_x1"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode != 0 and "invalid choice" in run.stderr
