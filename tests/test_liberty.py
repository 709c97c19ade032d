# ==============================================================================
# test_liberty.py                   Liberty writer on a made-up record
# ==============================================================================

import copy
from pathlib import Path

import pytest

from cellchar import characterise, function, liberty, liberty_parser

SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
HEADER = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
          "output_threshold_pct_fall": 50.0, "slew_lower_threshold_pct_rise": 20.0,
          "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_rise": 80.0,
          "slew_upper_threshold_pct_fall": 80.0, "slew_derate_from_library": 1.0, "nom_process": 1.0,
          "nom_temperature": 25.0, "nom_voltage": 1.2}


def table(offset):
    return [[offset + row + column / 10 for column in range(7)] for row in range(7)]


@pytest.fixture
def made_up():
    cell = function.cell("th22_x1")
    grid = characterise.Grid(SLEWS, LOADS, 0.5, 0.5, 0.2, 0.8, HEADER)
    corner = characterise.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    record = {"cell": "th22_x1", "arcs": [], "pins": {}, "leakage": []}
    for pin in cell.inputs:
        for edge, offset in (("rise", 10), ("fall", 20)):
            record["arcs"].append({"pin": pin, "input_edge": edge, "output_edge": edge,
                                   "delay": table(offset), "transition": table(offset + 100),
                                   "energy": table(offset + 200)})
        record["pins"][pin] = {"rise_capacitance": 0.003, "fall_capacitance": 0.004,
                               "rise_capacitance_range": [0.0029, 0.0031],
                               "fall_capacitance_range": [0.0039, 0.0041],
                               "rise_energy": [-0.001] * 7, "fall_energy": [0.002] * 7}
    for vector, state in characterise.leakage_states(cell):
        record["leakage"].append({"vector": vector, "state": state, "power": 100.0 + 10 * state})
    return cell, grid, corner, record


def write(made_up, tmp_path, record=None):
    cell, grid, corner, original = made_up
    (tmp_path / "th22_x1.lef").write_text("MACRO th22_x1\n  SIZE 3.84 BY 3.78 ;\nEND th22_x1\n")
    text = liberty.write([record or original], corner, grid, [cell], tmp_path)
    path = tmp_path / "out.lib"
    path.write_text(text)
    return liberty_parser.read(path)


def test_written_library_reads_back(made_up, tmp_path):
    library = write(made_up, tmp_path)
    cell = library.only("cell", "th22_x1")
    assert float(cell.value("area")) == pytest.approx(3.84 * 3.78)
    output = cell.only("pin", "Y")
    assert output.value("state_function") == "IQ"
    timing = [group for group in output.subgroups("timing") if group.value("related_pin") == "B"][0]
    rise = liberty_parser.numbers(timing.only("cell_rise"), timing.only("cell_rise").find("values")[0])
    fall = liberty_parser.numbers(timing.only("cell_fall"), timing.only("cell_fall").find("values")[0])
    assert rise[3][3] == pytest.approx(13.3) and fall[3][3] == pytest.approx(23.3)
    assert timing.value("timing_sense") == "positive_unate"


def test_statetable_follows_the_function_table(made_up, tmp_path):
    library = write(made_up, tmp_path)
    statetable = library.only("cell", "th22_x1").only("statetable")
    rows = [row.strip(" ,") for row in statetable.value("table").split(",")]
    assert rows == ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]


def test_held_leakage_states_name_the_output(made_up, tmp_path):
    library = write(made_up, tmp_path)
    whens = [group.value("when") for group in library.only("cell", "th22_x1").subgroups("leakage_power")]
    assert whens == ["!A&!B", "!A&B&!Y", "!A&B&Y", "A&!B&!Y", "A&!B&Y", "A&B"]


def test_table_of_the_wrong_shape_fails(made_up, tmp_path):
    record = copy.deepcopy(made_up[3])
    record["arcs"][0]["delay"] = record["arcs"][0]["delay"][:6]
    with pytest.raises(liberty.LibertyError, match="7 by 7"):
        write(made_up, tmp_path, record)


def test_pin_without_an_arc_fails(made_up, tmp_path):
    record = copy.deepcopy(made_up[3])
    record["arcs"] = [arc for arc in record["arcs"] if arc["pin"] != "B"]
    with pytest.raises(liberty.LibertyError, match="pin B has no arc"):
        write(made_up, tmp_path, record)


def test_missing_lef_fails(made_up, tmp_path):
    cell, grid, corner, record = made_up
    with pytest.raises(liberty.LibertyError, match="no LEF"):
        liberty.write([record], corner, grid, [cell], tmp_path / "nokit")


# --- every table on its own edge ----------------------------------------------------

def numbers_of(group, kind):
    entry = group.only(kind)
    return liberty_parser.numbers(entry, entry.find("values")[0])


def test_every_edge_of_transition_power_and_capacitance_lands_on_its_own_name(made_up, tmp_path):
    cell, grid, corner, record = made_up
    record = copy.deepcopy(record)
    # each pin, edge and kind gets its own offset, so a swap of any two shows
    for arc in record["arcs"]:
        base = {"A": 0, "B": 1000}[arc["pin"]] + {"rise": 10, "fall": 20}[arc["output_edge"]]
        arc["delay"], arc["transition"], arc["energy"] = table(base), table(base + 100), table(base + 200)
    library = write(made_up, tmp_path, record)
    output = library.only("cell", "th22_x1").only("pin", "Y")
    for pin, offset in (("A", 0), ("B", 1000)):
        timing = [group for group in output.subgroups("timing") if group.value("related_pin") == pin][0]
        power = [group for group in output.subgroups("internal_power") if group.value("related_pin") == pin][0]
        assert numbers_of(timing, "cell_rise")[2][5] == pytest.approx(offset + 10 + 2.5)
        assert numbers_of(timing, "cell_fall")[2][5] == pytest.approx(offset + 20 + 2.5)
        assert numbers_of(timing, "rise_transition")[2][5] == pytest.approx(offset + 110 + 2.5)
        assert numbers_of(timing, "fall_transition")[2][5] == pytest.approx(offset + 120 + 2.5)
        assert numbers_of(power, "rise_power")[2][5] == pytest.approx(offset + 210 + 2.5)
        assert numbers_of(power, "fall_power")[2][5] == pytest.approx(offset + 220 + 2.5)


def test_input_capacitance_and_passive_energy_keep_their_edges(made_up, tmp_path):
    library = write(made_up, tmp_path)
    pin = library.only("cell", "th22_x1").only("pin", "A")
    assert float(pin.value("rise_capacitance")) == pytest.approx(0.003)
    assert float(pin.value("fall_capacitance")) == pytest.approx(0.004)
    passive = pin.only("internal_power")
    assert numbers_of(passive, "rise_power")[0][3] == pytest.approx(-0.001)
    assert numbers_of(passive, "fall_power")[0][3] == pytest.approx(0.002)


def test_each_leakage_value_stands_under_its_own_condition(made_up, tmp_path):
    cell, grid, corner, record = made_up
    record = copy.deepcopy(record)
    for entry in record["leakage"]:
        entry["power"] = 100.0 + 10 * entry["vector"]["A"] + 20 * entry["vector"]["B"] + 40 * entry["state"]
    library = write(made_up, tmp_path, record)
    found = {group.value("when"): float(group.value("value"))
             for group in library.only("cell", "th22_x1").subgroups("leakage_power")}
    assert found == {"!A&!B": 100.0, "!A&B&!Y": 120.0, "!A&B&Y": 160.0, "A&!B&!Y": 110.0, "A&!B&Y": 150.0,
                     "A&B": 170.0}


# --- stage libraries ----------------------------------------------------------

STAGES  = Path(__file__).resolve().parent / "cases" / "liberty" / "stage"
LIBRARY = Path(__file__).resolve().parent.parent / "lib" / "blueprint_gates_typ_1p20V_25C.lib"


def cell_text(text, name):
    lines = text.splitlines()
    start = lines.index(f"  cell ({name}) {{")
    return lines[start:lines.index("  }", start) + 1]


def test_stage_library_keeps_the_named_cells_alone_in_the_stage_order():
    full = LIBRARY.read_text()
    cut = liberty.stage_library(full, ["th22s_x1", "th22_x1"], "two")
    library = liberty_parser.parse(cut, "cut.lib")
    assert [group.name for group in library.subgroups("cell")] == ["th22s_x1", "th22_x1"]
    for name in ("th22s_x1", "th22_x1"):
        assert cell_text(cut, name) == cell_text(full, name)
    assert "The cells of stage two alone" in cut
    assert library.value("nom_voltage") == liberty_parser.read(LIBRARY).value("nom_voltage")


def test_stage_cell_missing_from_the_library_stops_with_its_name():
    with pytest.raises(liberty.LibertyError, match="no cell nocell_x1 for stage two"):
        liberty.stage_library(LIBRARY.read_text(), ["th22_x1", "nocell_x1"], "two", "typ.lib")


@pytest.mark.parametrize("text, phrase", [
    ("library (x) {\n}\n", "not a library written by cellchar.liberty"),
    ("/* x */\nlibrary (x) {\n  cell (a) {\n    area : 1;\n}\n", "cell group does not close"),
    ("library (x) {\n  cell (a) {\n  }\n}\n", "no header comment"),
])
def test_garbled_library_stops_the_stage_copy(text, phrase):
    with pytest.raises(liberty.LibertyError, match=phrase):
        liberty.stage_library(text, ["a"], "two")


def test_stage_list_is_read_from_its_configuration(tmp_path):
    assert liberty.stage_cells("two", STAGES) == ["th22s_x1", "th22_x1"]
    with pytest.raises(liberty.LibertyError, match="lists no cell"):
        liberty.stage_cells("empty", STAGES)
    with pytest.raises(liberty.LibertyError, match="no stage configuration"):
        liberty.stage_cells("nostage", STAGES)


def test_stage_command_writes_every_library_or_none(tmp_path):
    assert liberty.main(["--stage", "two", "--config", str(STAGES), "--out", str(tmp_path / "two"),
                         str(LIBRARY)]) == 0
    assert (tmp_path / "two" / LIBRARY.name).is_file()
    assert liberty.main(["--stage", "two", "--config", str(STAGES), "--out", str(tmp_path / "none"),
                         str(LIBRARY), str(tmp_path / "absent.lib")]) == 1
    assert not (tmp_path / "none").exists()
