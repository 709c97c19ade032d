# ==============================================================================
# test_function.py                  cell function table and derived sets
# ==============================================================================

import pytest

from cellchar import function


def table(tmp_path, text):
    path = tmp_path / "functions.toml"
    path.write_text(text)
    return path


def test_th22_arcs_and_side_states():
    arcs = {(arc.pin, arc.output_edge): arc for arc in function.cell("th22_x1").arcs()}
    assert set(arcs) == {("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")}
    assert arcs[("A", "rise")].side_states == [{"B": 1}]
    assert arcs[("B", "fall")].side_states == [{"A": 0}]


def test_majority_gate_has_two_side_states_an_arc(tmp_path):
    path = table(tmp_path, '[th23]\ninputs = "A B C"\noutput = "Y"\n'
                           'set = "A & B | A & C | B & C"\nreset = "!A & !B & !C"\n')
    arcs = {(arc.pin, arc.output_edge): arc for arc in function.cell("th23", path).arcs()}
    assert arcs[("A", "rise")].side_states == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert arcs[("A", "fall")].side_states == [{"B": 0, "C": 0}]


def test_combinational_gate_is_negative_unate(tmp_path):
    path = table(tmp_path, '[aoi21]\ninputs = "A1 A2 B"\noutput = "Y"\nfunction = "!(A1 & A2 | B)"\n')
    cell = function.cell("aoi21", path)
    assert cell.timing_sense("A1") == "negative_unate"
    assert cell.function.liberty() == "!((A1 * A2) + B)"


@pytest.mark.parametrize("entry, message", [
    ('inputs = "A B"\noutput = "Y"\nset = "A &"\nreset = "!A"', "expected"),
    ('inputs = "A B"\noutput = "Y"\nset = "A & C"\nreset = "!A & !B"', "unknown input C"),
    ('inputs = "A B"\noutput = "Y"\nset = "A"\nreset = "!B"', "both true"),
    ('inputs = "A B"\noutput = "Y"\nset = "A & B"', "needs 'set' and 'reset'"),
    ('inputs = "A B"\nset = "A & B"\nreset = "!A & !B"', "no 'output'"),
    ('inputs = "A B"\noutput = "Y"\nset = "A # B"\nreset = "!A & !B"', "cannot read"),
])
def test_garbled_entries_fail(tmp_path, entry, message):
    path = table(tmp_path, f"[bad]\n{entry}\n")
    with pytest.raises(function.FunctionError, match=message):
        function.cell("bad", path)


def test_missing_table_and_cell_fail(tmp_path):
    with pytest.raises(function.FunctionError, match="no function table"):
        function.load(tmp_path / "absent.toml")
    with pytest.raises(function.FunctionError, match="not in the function table"):
        function.cell("nokit_th99_x1")
