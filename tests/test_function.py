# ==============================================================================
# test_function.py                  cell function table and derived sets
# ==============================================================================

from pathlib import Path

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
    assert cell.function.verilog() == "~((A1 & A2) | B)"


@pytest.mark.parametrize("text, written", [
    ("!!A", "~(~A)"),
    ("!A & !(B | C)", "~A & ~(B | C)"),
    ("(A | B) & (C | D)", "(A | B) & (C | D)"),
    ("A & B & C | D", "(A & B & C) | D"),
])
def test_verilog_expression_keeps_each_operator_group(text, written):
    assert function.Expression(text).verilog() == written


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


# --- override pins ------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases" / "function"
CELLS = Path(__file__).resolve().parent.parent / "cells"


@pytest.mark.parametrize("name, pin, forced", [("th22r_x1", "RST", 0), ("th22s_x1", "SET", 1)])
def test_override_forces_its_level_in_every_input_state(name, pin, forced):
    cell = function.cell(name)
    assert (cell.override, cell.inactive, cell.forced) == (pin, 0, forced)
    active = [vector for vector in cell.vectors() if vector[pin]]
    assert len(active) == 2 ** (len(cell.inputs) - 1)
    for vector in active:
        assert [cell.next_state(vector, state) for state in (0, 1)] == [forced, forced], cell.describe(vector)


@pytest.mark.parametrize("name, pin", [("th22r_x1", "RST"), ("th22s_x1", "SET")])
def test_override_inactive_leaves_a_c_element(name, pin):
    cell = function.cell(name)
    for state in (0, 1):
        for a in (0, 1):
            for b in (0, 1):
                vector = {"A": a, "B": b, pin: 0}
                expected = 1 if a and b else 0 if not (a or b) else state
                assert cell.next_state(vector, state) == expected


def test_gates_without_override_name_none():
    cells = function.load()
    assert {name for name, cell in cells.items() if cell.override} == {"th22r_x1", "th22s_x1"}


@pytest.mark.parametrize("case, line, phrase", [
    ("port_missing.toml",       6,  "CLR not a port of"),
    ("garbled_operator.toml",   8,  "cannot read ' ^ C'"),
    ("weak_override.toml",      10, "RST at 1 does not force one level"),
    ("override_not_input.toml", 10, "override 'SET' is not an input"),
    ("inactive_garbled.toml",   11, "inactive level must be 0 or 1"),
])
def test_bad_row_stops_with_file_and_line(case, line, phrase):
    path = CASES / case
    with pytest.raises(function.FunctionError) as error:
        function.load(path, netlists=CELLS)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert phrase in str(error.value)


def test_ports_on_a_continuation_line_are_read():
    cells = function.load(CASES / "continued.toml", netlists=CASES / "continued")
    assert cells["th22r_x1"].inputs == ["A", "B", "RST"]


def test_missing_netlist_stops_with_the_cell(tmp_path):
    with pytest.raises(function.FunctionError, match=r"port_missing.toml:5: th22r_x1: no netlist"):
        function.load(CASES / "port_missing.toml", netlists=tmp_path)


def test_library_table_matches_every_netlist():
    cells = function.load()
    assert set(cells) == {path.stem for path in CELLS.glob("*.spice")}


# --- override pin in the arcs (R4-3) -------------------------------------------

def arcs_by_edge(cell):
    return {(arc.pin, arc.input_edge, arc.output_edge): arc for arc in cell.arcs()}


def test_th22r_arcs_include_data_falls_and_reset_rise_with_each_side_state():
    arcs = arcs_by_edge(function.cell("th22r_x1"))
    assert arcs["A", "fall", "fall"].side_states == [{"B": 0, "RST": 0}]
    assert arcs["B", "fall", "fall"].side_states == [{"A": 0, "RST": 0}]
    reset = arcs["RST", "rise", "fall"]
    assert reset.start_state == 1
    assert reset.side_states == [{"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert arcs["RST", "fall", "rise"].side_states == [{"A": 1, "B": 1}]
    assert len(arcs) == 6


def test_th22s_set_rise_has_each_side_state_from_null():
    arcs = arcs_by_edge(function.cell("th22s_x1"))
    assert arcs["SET", "rise", "rise"].start_state == 0
    assert arcs["SET", "rise", "rise"].side_states == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert arcs["A", "fall", "fall"].side_states == [{"B": 0, "SET": 0}]


def test_undeclared_override_loses_the_falling_arcs(tmp_path):
    """RST read as a data input makes every input high NULL, so no run starts from DATA."""
    text = (Path(function.TABLE)).read_text()
    table = tmp_path / "functions.toml"
    table.write_text(text.replace('override = "RST"\ninactive = 0\n', ""))
    cell = function.load(table, netlists=function.TABLE.parent)["th22r_x1"]
    assert cell.override is None
    edges = set(arcs_by_edge(cell))
    assert ("A", "fall", "fall") not in edges and ("RST", "rise", "fall") not in edges


def test_characteriser_enters_side_states_with_the_override_inactive():
    from cellchar import characterise

    cell = function.cell("th22r_x1")
    assert characterise.entry_origin(cell, 1, {"A": 1, "B": 0, "RST": 0}) == {"A": 1, "B": 1, "RST": 0}
    held = {(tuple(vector.values()), level) for _, vector, level in characterise.passive_states(cell, "RST", "rise")}
    assert ((0, 1, 0), 0) in held and ((1, 0, 0), 0) in held
    for origin, _, _ in characterise.passive_states(cell, "A", "rise"):
        assert origin["RST"] == 0


# --- stage 3 cells --------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("oai222_x1", lambda v: not ((v["A1"] or v["A2"]) and (v["B1"] or v["B2"]) and (v["C1"] or v["C2"]))),
    ("nand5_x1", lambda v: not all(v[pin] for pin in "ABCDE")),
    ("nor5_x1", lambda v: not any(v[pin] for pin in "ABCDE")),
])
def test_stage_3_gates_give_their_function_over_every_vector(name, expected):
    cell = function.cell(name)
    assert not cell.holds
    vectors = list(cell.vectors())
    assert len(vectors) == 2 ** len(cell.inputs)
    for vector in vectors:
        assert cell.next_state(vector, 0) == int(expected(vector)) == cell.next_state(vector, 1)


def test_th22_x2_sets_resets_and_holds_as_th22_x1():
    x1, x2 = function.cell("th22_x1"), function.cell("th22_x2")
    assert x2.holds and x2.inputs == x1.inputs and x2.override is None
    for vector in x1.vectors():
        for state in (0, 1):
            assert x2.next_state(vector, state) == x1.next_state(vector, state)
