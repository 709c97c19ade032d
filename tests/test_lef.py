# ==============================================================================
# test_lef.py                       LEF abstract of a small drawn cell
# ==============================================================================

from pathlib import Path
from types import SimpleNamespace

import pytest

from cellsynth import layout, lef, template

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def layers():
    return layout.row_from_template(template.load_template(ROOT / "tech" / "row_template.json")).layers


def small_view(pins):
    view = layout.Cellview("tiny", 960, 3780, 2)
    view.shapes = [("Metal1", (0, -220, 960, 220), "VSS"), ("Metal1", (0, 3560, 960, 4000), "VDD"),
                   ("Metal1", (400, 1000, 560, 2000), "A"), ("Metal1", (100, 2500, 860, 2660), None),
                   ("Metal2", (100, 1200, 860, 1400), None), ("Boundary", (0, 0, 960, 3780), None)]
    view.pins = pins
    return view


def test_pins_and_obstructions(layers, tmp_path):
    pins = {"A": (400, 1000, 560, 2000), "VSS": (0, -220, 960, 220), "VDD": (0, 3560, 960, 4000)}
    gds = tmp_path / "tiny.gds"
    layout.write_gds(small_view(pins), layers, gds)
    cell = SimpleNamespace(name="tiny", ports=["A", "VDD", "VSS"], function_ports=["A"], outputs=[], inputs=["A"])
    out = tmp_path / "tiny.lef"
    lef.write_lef(gds, cell, layers, "CoreSite", out)
    text = out.read_text()
    assert "SIZE 0.96 BY 3.78" in text
    assert "RECT 0.4 1 0.56 2 ;" in text
    obstruction = text[text.index("OBS"):]
    assert "LAYER Metal1" in obstruction and "RECT 0.1 2.5 0.86 2.66 ;" in obstruction
    assert "LAYER Metal2" in obstruction and "RECT 0.1 1.2 0.86 1.4 ;" in obstruction


def test_missing_pin_label_fails(layers, tmp_path):
    pins = {"VSS": (0, -220, 960, 220), "VDD": (0, 3560, 960, 4000)}
    gds = tmp_path / "tiny.gds"
    layout.write_gds(small_view(pins), layers, gds)
    cell = SimpleNamespace(name="tiny", ports=["A", "VDD", "VSS"], function_ports=["A"], outputs=[], inputs=["A"])
    with pytest.raises(lef.AbstractError, match="no pin for port A"):
        lef.write_lef(gds, cell, layers, "CoreSite", tmp_path / "tiny.lef")


def test_wrong_cell_name_fails(layers, tmp_path):
    gds = tmp_path / "tiny.gds"
    layout.write_gds(small_view({}), layers, gds)
    cell = SimpleNamespace(name="other", ports=["A"], function_ports=["A"], outputs=[], inputs=["A"])
    with pytest.raises(lef.AbstractError):
        lef.write_lef(gds, cell, layers, "CoreSite", tmp_path / "other.lef")
