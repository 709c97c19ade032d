# ==============================================================================
# test_liberty_parser.py            tests of the Liberty reader
# ==============================================================================

import os
import re
from pathlib import Path

import pytest

from cellchar.liberty_parser import LibertyError, numbers, read

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"


def test_short_case_reads():
    library = read(CASES / "short.lib")
    assert (library.kind, library.name, library.line) == ("library", "short", 5)
    assert library.value("time_unit") == "1ns"
    assert library.value("delay_model") == "table_lookup"
    assert library.find("capacitive_load_unit")[0].value == ["1", "pf"]
    assert [cell.name for cell in library.subgroups("cell")] == ["latch_x1", "inv_x1"]

    latch = library.only("cell", "latch_x1")
    statetable = latch.only("statetable")
    assert statetable.args == ["D G", "IQ"]
    rows = [row.strip() for row in statetable.value("table").split(",")]
    assert rows == ["- L : - : N", "L H : - : L", "H H : - : H"]
    assert latch.only("bus").name == "D[0:3]"

    table = latch.only("pin", "Q").only("timing").only("cell_rise")
    assert table.name == "TIMING_DELAY_2x3"
    assert numbers(table, table.find("values")[0]) == [[0.11, 0.12, 0.13], [0.21, 0.22, 0.23]]

    inverter = library.only("cell", "inv_x1")
    assert inverter.value("area") == "3.6288"
    assert inverter.only("pin", "A").value("capacitance") == "0.002"


def test_kit_typical_liberty_reads():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit Liberty cannot be read"
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert path.is_file(), f"kit Liberty {path} not found"

    library = read(path)
    text = path.read_text()
    assert library.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert len(library.subgroups("cell")) == len(re.findall(r"^\s*cell\s*\(", text, re.M))
    assert library.value("time_unit") == "1ns"
    assert library.only("lu_table_template", "TIMING_DELAY_7x7ds1") is not None
    assert library.only("power_lut_template", "passive_POWER_7x1ds1") is not None

    statetable = library.only("cell", "sg13g2_lgcp_1").only("statetable")
    assert statetable.args == ["CLK GATE", "int_GATE"]
    assert len(statetable.value("table").split(",")) == 3


@pytest.mark.parametrize("name, line, phrase", [
    ("open_group.lib",      7, "cell (th22_x1) is not closed"),
    ("extra_brace.lib",    11, "unmatched '}'"),
    ("open_string.lib",     7, "unterminated string"),
    ("open_comment.lib",    7, "unterminated comment"),
    ("unreadable.lib",      8, "cannot read 'area 14.5152;'"),
    ("two_on_a_line.lib",   8, "cannot read"),
    ("no_value.lib",        8, "attribute area has no value"),
    ("empty_argument.lib",  8, "empty argument of index_1"),
    ("two_libraries.lib",   8, "exactly one library group"),
])
def test_garbled_file_stops(name, line, phrase):
    with pytest.raises(LibertyError) as error:
        read(CASES / name)
    assert str(error.value).startswith(f"{CASES / name}:{line}: ")
    assert phrase in str(error.value)


def test_garbled_number_stops():
    template = read(CASES / "garbled_number.lib").only("lu_table_template")
    assert numbers(template, template.find("index_1")[0]) == [[0.1, 0.2]]
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(CASES / 'garbled_number.lib'))}:9: .*'0\.o2'"):
        numbers(template, template.find("index_2")[0])


def test_second_pin_of_a_name_stops():
    cell = read(CASES / "duplicate_pin.lib").only("cell")
    assert len(cell.subgroups("pin", "A")) == 2
    with pytest.raises(LibertyError, match=r"duplicate_pin\.lib:11: second pin \(A\)"):
        cell.only("pin", "A")


def test_missing_file_stops():
    with pytest.raises(LibertyError, match="cannot read Liberty file"):
        read(CASES / "absent.lib")
