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


# --- nets through Via1, and antenna areas -------------------------------------

def via_view(pins):
    """Pin A on Metal1, joined through two Via1 and a Metal2 strap to a second Metal1 piece; an internal wire beside."""
    view = layout.Cellview("tiny", 1920, 3780, 4)
    view.shapes = [("Metal1", (0, -220, 1920, 220), "VSS"), ("Metal1", (0, 3560, 1920, 4000), "VDD"),
                   ("Metal1", (300, 1000, 560, 2000), "A"), ("Via1", (335, 1700, 525, 1890), "A"),
                   ("Metal2", (285, 1695, 1625, 1895), "A"), ("Via1", (1385, 1700, 1575, 1890), "A"),
                   ("Metal1", (1350, 1500, 1610, 2200), "A"),
                   ("Metal1", (800, 1000, 960, 2600), None), ("Boundary", (0, 0, 1920, 3780), None)]
    view.pins = pins
    return view


def tiny_cell():
    return SimpleNamespace(name="tiny", ports=["A", "VDD", "VSS"], function_ports=["A"], outputs=[], inputs=["A"])


def test_shapes_joined_through_via1_go_into_the_pin_and_a_wire_beside_it_into_obs(layers, tmp_path):
    pins = {"A": (300, 1000, 560, 2000), "VSS": (0, -220, 1920, 220), "VDD": (0, 3560, 1920, 4000)}
    gds = tmp_path / "tiny.gds"
    layout.write_gds(via_view(pins), layers, gds)
    out = tmp_path / "tiny.lef"
    lef.write_lef(gds, tiny_cell(), layers, "CoreSite", out)
    text = out.read_text()
    pin = text[text.index("PIN A"):text.index("END A")]
    assert "RECT 0.3 1 0.56 2 ;" in pin and "RECT 1.35 1.5 1.61 2.2 ;" in pin
    assert "LAYER Via1 ;" in pin and "RECT 0.335 1.7 0.525 1.89 ;" in pin and "RECT 1.385 1.7 1.575 1.89 ;" in pin
    assert "LAYER Metal2 ;" in pin and "RECT 0.285 1.695 1.625 1.895 ;" in pin
    obstruction = text[text.index("OBS"):]
    assert "RECT 0.8 1 0.96 2.6 ;" in obstruction
    assert "Metal2" not in obstruction and "Via1" not in obstruction


def test_pin_whose_label_has_no_metal1_stops_the_writer_with_its_name(layers, tmp_path):
    pins = {"A": (1100, 3000, 1300, 3200), "VSS": (0, -220, 1920, 220), "VDD": (0, 3560, 1920, 4000)}
    view = via_view(pins)
    view.shapes = [shape for shape in view.shapes if shape[0] != "Metal1" or shape[2] != "A"]
    gds = tmp_path / "tiny.gds"
    layout.write_gds(view, layers, gds)
    with pytest.raises(lef.AbstractError, match="pin A has no Metal1 under its label"):
        lef.write_lef(gds, tiny_cell(), layers, "CoreSite", tmp_path / "tiny.lef")


def test_antenna_gate_area_of_th22_a_is_the_gate_area_of_its_devices():
    # A drives MN1 0.52, MP1 1.02, MN4 0.30 and MP4 0.30 um wide, all 0.13 um long: 2.14 x 0.13 = 0.2782 um2
    text = (ROOT / "lef" / "th22_x1.lef").read_text()
    pin = text[text.index("PIN A"):text.index("END A")]
    assert "ANTENNAGATEAREA 0.2782 LAYER Metal1 ;" in pin
    # Y drives MN3 and MP3, 0.30 um each: 0.60 x 0.13 = 0.078 um2; its drains are the output pair's end
    # junctions, 0.74 and 1.12 um wide and Cnt.f + Cnt.a + Cnt.c = 0.34 um long: 1.86 x 0.34 = 0.6324 um2
    pin = text[text.index("PIN Y"):text.index("END Y")]
    assert "ANTENNAGATEAREA 0.0780 LAYER Metal1 ;" in pin and "ANTENNADIFFAREA 0.6324 LAYER Metal1 ;" in pin
