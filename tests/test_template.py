# ==============================================================================
# test_template.py                row template measurement and loading
# ==============================================================================

import json
import os
import subprocess
import sys
from fractions import Fraction

import pytest

from cellsynth import template

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = os.path.join(ROOT, "tests", "cases", "template", "make_cases.py")
COMMITTED = os.path.join(ROOT, "tech", "row_template.json")
CASES = {}


@pytest.fixture(scope="session", autouse=True)
def generated_cases(tmp_path_factory):
    """The template cases, written by their generator; GDS files are never committed."""
    folder = tmp_path_factory.mktemp("template_cases")
    subprocess.run([sys.executable, GENERATOR, str(folder)], check=True, timeout=120)
    CASES["folder"] = str(folder)


def case(name):
    return os.path.join(CASES["folder"], name)


@pytest.fixture(scope="module")
def layers():
    return template.kit_layers(case("layers.lyp"), case("layers.map"))


def measure(layers, gds="good.gds", lef="good.lef"):
    return template.measure_cell(case(gds), [case("tech.lef"), case(lef)], layers)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, the kit template cannot be checked"
    kit = os.path.join(root, "ihp-sg13g2")
    assert os.path.isdir(kit), f"kit {kit} not found"
    return kit


# --- known numbers ------------------------------------------------------------

def test_known_cell(layers):
    measured = measure(layers)
    assert measured["cell"]["site"] == {"name": "TestSite", "width": 0.5, "height": 4.0}
    assert (measured["cell"]["width"], measured["cell"]["width_sites"]) == (1.5, 3)
    assert measured["rails"]["VSS"]["center_y"] == 0.0
    assert measured["rails"]["VDD"]["center_y"] == 4.0
    assert measured["rails"]["VDD"]["width"] == 0.5
    assert measured["rails"]["VDD"]["use"] == "POWER"
    assert measured["nwell"] == {"bottom": 1.9, "top": 4.4,
                                 "extension_left": 0.3, "extension_right": 0.3}
    assert measured["psd"]["ptap"]["top"] == 0.2
    assert measured["psd"]["pmos"]["bottom"] == 2.0


def test_known_pins_and_taps(layers):
    measured = measure(layers)
    assert measured["pin_grid"]["offset"] == 0.01
    assert measured["pins"]["A"]["off_grid"] == -0.06
    assert measured["pins"]["Y"]["center_x"] == 1.07
    ptap, ntap = measured["taps"]["ptap"], measured["taps"]["ntap"]
    assert (ptap["cont_pitch_x"], ptap["cont_offset_x"], ptap["cont_size"]) == (0.5, 0.25, 0.16)
    assert (ntap["activ_bottom"], ntap["activ_top"], ntap["in_nwell"]) == (3.84, 4.16, True)
    assert measured["devices"]["gate_poly"] == {"bottom": 0.4, "top": 3.5}


def test_pin_grid_either_order():
    pitch, grid = Fraction("0.5"), Fraction("0.005")
    first = template.pin_grid([Fraction("0.45"), Fraction("1.07")], pitch, grid)
    second = template.pin_grid([Fraction("1.07"), Fraction("0.45")], pitch, grid)
    assert first[0] == second[0] == Fraction("0.01")
    assert first[1] == list(reversed(second[1]))


def test_tap_cell_search():
    found = template.kit_tap_cells(case("good.gds"), [case("tech.lef"), case("good.lef")])
    assert found["name_matches"] == ["demo_tiehi", "demo_welltap"]
    assert found["well_tie_cells"] == ["demo_welltap"]


# --- failures -----------------------------------------------------------------

@pytest.mark.parametrize("gds, lef, message", [
    ("nocell.gds",    "good.lef",    "cell sg13g2_inv_1 not found"),
    ("norail.gds",    "good.lef",    "spans the full cell width"),
    ("shortrail.gds", "good.lef",    "across the top boundary"),
    ("ntap_psd.gds",  "good.lef",    "ntap stripe of sg13g2_inv_1 is covered by pSD"),
    ("garbled.gds",   "good.lef",    "cannot read GDS"),
    ("missing.gds",   "good.lef",    "not found"),
    ("good.gds",      "size.lef",    "GDS boundary 1.5 x 4.0, LEF SIZE 1.5 x 4.1"),
    ("good.gds",      "pin.lef",     "GDS (0.3 1.6 0.6 1.9), LEF (0.3 1.6 0.6 1.95)"),
    ("good.gds",      "use.lef",     "LEF says USE GROUND"),
    ("good.gds",      "garbled.lef", "cannot parse RECT"),
])
def test_bad_input_fails(layers, gds, lef, message):
    with pytest.raises(template.TemplateError) as error:
        measure(layers, gds, lef)
    assert message in str(error.value)


def test_layer_map_disagreement_fails():
    with pytest.raises(template.TemplateError, match="8/2 in .* but 8/3 in"):
        template.kit_layers(case("layers.lyp"), case("mismatch.map"))


def test_nokit_fails(tmp_path, capsys):
    assert template.main(["--kit", str(tmp_path / "nokit"), "--out", str(tmp_path / "t.json")]) == 1
    assert "kit file" in capsys.readouterr().err


# --- loading ------------------------------------------------------------------

def test_load_committed():
    loaded = template.load_template(COMMITTED)
    assert loaded["cell"]["site"]["name"] == "CoreSite"


def test_load_missing_key(tmp_path):
    data = json.load(open(COMMITTED, encoding="utf-8"))
    del data["rails"]["VDD"]["width"]
    path = tmp_path / "template.json"
    path.write_text(json.dumps(data))
    with pytest.raises(template.TemplateError, match="lacks key rails.VDD.width"):
        template.load_template(str(path))


def test_load_garbled():
    with pytest.raises(template.TemplateError, match="not valid JSON"):
        template.load_template(case("garbled.json"))


# --- the kit ------------------------------------------------------------------

def test_kit_layers_and_rails():
    measured = template.load_template(COMMITTED)
    numbers = {role: (info["layer"], info["datatype"]) for role, info in measured["layers"].items()}
    assert numbers == {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
                       "metal1_pin": (8, 2), "metal1_text": (8, 25), "via1": (19, 0), "metal2": (10, 0),
                       "psd": (14, 0),
                       "nwell": (31, 0), "boundary": (189, 4)}
    assert measured["kit_tap_cells"]["well_tie_cells"] == []


def test_committed_template_is_fresh(tmp_path):
    out = tmp_path / "row_template.json"
    subprocess.run([sys.executable, "-m", "cellsynth.template", "--kit", kit_root(),
                    "--out", str(out)], cwd=ROOT, check=True, timeout=120)
    assert out.read_text() == open(COMMITTED, encoding="utf-8").read(), \
        "tech/row_template.json is stale: rerun make template"
