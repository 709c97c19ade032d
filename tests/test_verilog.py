# ==============================================================================
# test_verilog.py                   tests of the Verilog model writer
# ==============================================================================

import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cellchar import function, verilog
from cellchar.liberty_parser import LibertyError

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "verilog"
GARBLED   = ROOT / "tests" / "cases" / "liberty" / "open_group.lib"
GENERATOR = CASES / "make_cases.py"
TH22      = {"A": (0.124, 0.324), "B": (0.524, 0.724)}


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog_cases")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], check=True, timeout=60)
    return folder


@pytest.fixture(scope="session")
def models(cases, tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog_models")
    verilog.write(cases / "distinct.lib", folder, ["th22_x1"])
    verilog.write(cases / "distinct.lib", folder, ["aoi222_x1"], CASES / "functions.toml", CASES)
    return folder


# --- reading the models back ----------------------------------------------------

def specify(text):
    found = re.findall(r"^\s*\((\w+)\s*=>\s*Y\)\s*=\s*\(([^,]+),([^)]+)\);", text, re.M)
    return {pin: (float(rise), float(fall)) for pin, rise, fall in found}


def udp_next_state(text, inputs, state):
    """Next state of the model's UDP table, from the first row that matches."""
    body = re.search(r"^\s*table\s*$(.*?)^\s*endtable", text, re.M | re.S).group(1)
    for row in re.sub(r"//[^\n]*", "", body).split(";"):
        if not row.strip():
            continue
        levels, present, following = (part.split() for part in row.split(":"))
        symbols = levels + present
        if all(symbol in ("?", str(value)) or (symbol == "b" and value in (0, 1))
               for symbol, value in zip(symbols, list(inputs) + [state])):
            return state if following == ["-"] else int(following[0])
    return None


def mismatches(text, cell):
    return [(tuple(vector.values()), state)
            for vector in cell.vectors() for state in (0, 1)
            if udp_next_state(text, vector.values(), state) != cell.next_state(vector, state)]


def simulate(folder, model, bench):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on the PATH, so the model cannot be simulated"
    (folder / "bench.v").write_text(bench)
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(folder / "bench.vvp"),
                               str(folder / "bench.v"), str(model)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout.splitlines()


# --- delays and ports -----------------------------------------------------------

def test_specify_takes_the_middle_entry(models):
    assert specify((models / "th22_x1.v").read_text()) == TH22
    expected = {pin: ((4 * index + 1) / 10 + 0.024, (4 * index + 3) / 10 + 0.024)
                for index, pin in enumerate(["A1", "A2", "B1", "B2", "C1", "C2"])}
    assert specify((models / "aoi222_x1.v").read_text()) == pytest.approx(expected, abs=1e-12)


def test_ports_follow_the_subckt_line(models):
    assert "module th22_x1 (A, B, Y);" in (models / "th22_x1.v").read_text()
    assert "module aoi222_x1 (A1, A2, B1, B2, C1, C2, Y);" in (models / "aoi222_x1.v").read_text()


def test_header_names_the_liberty_file(models):
    head = (models / "th22_x1.v").read_text().splitlines()[:5]
    assert "th22_x1.v" in head[1]
    assert "cellchar.verilog" in head[3] and "library distinct in distinct.lib" in head[3]


# --- state table --------------------------------------------------------------

def test_udp_follows_the_function_table(models):
    assert mismatches((models / "th22_x1.v").read_text(), function.cell("th22_x1")) == []


def test_wrong_function_row_is_caught(cases, tmp_path):
    table = tmp_path / "functions.toml"
    table.write_text(function.TABLE.read_text().replace('set    = "A & B"', 'set    = "A | B"'))
    verilog.write(cases / "distinct.lib", tmp_path, ["th22_x1"], table)
    wrong = (tmp_path / "th22_x1.v").read_text()
    assert mismatches(wrong, function.cell("th22_x1")) == [((0, 1), 0), ((1, 0), 0)]


# --- failures -----------------------------------------------------------------

@pytest.mark.parametrize("case, phrase", [
    ("absent",         "no Liberty file"),
    ("missing_arc",    "no timing arc from B to Y"),
    ("missing_table",  "arc from A to Y has no cell_fall table"),
    ("wrong_shape",    "cell_rise holds 6 rows of 7 values, its index is 7x7"),
    ("duplicate_arc",  "second timing group from B to Y"),
    ("negative_delay", "cell_fall gives a delay of -0.1 ns"),
    ("ps_unit",        "time_unit is '1ps'"),
])
def test_bad_liberty_stops(cases, tmp_path, case, phrase):
    with pytest.raises((verilog.VerilogError, LibertyError)) as error:
        verilog.write(cases / f"{case}.lib", tmp_path)
    assert phrase in str(error.value)
    assert f"{case}.lib" in str(error.value)
    assert not list(tmp_path.glob("*.v"))


def test_garbled_liberty_stops(tmp_path):
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(GARBLED))}:7: "):
        verilog.write(GARBLED, tmp_path)


@pytest.mark.parametrize("names, table, phrase", [
    (["nocell_x1"], function.TABLE,            "nocell_x1: not in the function table"),
    (["aoi222_x1"], CASES / "th22_only.toml",  "aoi222_x1: not in the function table"),
    (["th22_x1"],   CASES / "functions.toml",  "th22_x1: not in the function table"),
])
def test_named_cell_outside_the_table_stops(cases, tmp_path, names, table, phrase):
    with pytest.raises(verilog.VerilogError, match=phrase):
        verilog.write(cases / "distinct.lib", tmp_path, names, table, CASES)


def test_cell_outside_the_liberty_stops(cases, tmp_path):
    with pytest.raises(verilog.VerilogError, match="th22_x1: not in the Liberty file .*short.lib"):
        verilog.write(ROOT / "tests" / "cases" / "liberty" / "short.lib", tmp_path, ["th22_x1"])
    with pytest.raises(verilog.VerilogError, match="no cell of the function table"):
        verilog.write(ROOT / "tests" / "cases" / "liberty" / "short.lib", tmp_path)


def test_netlist_ports_must_match(cases, tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "aoi222_x1.spice").write_text((CASES / "aoi222_x1.spice").read_text().replace("C2", "D2"))
    with pytest.raises(verilog.VerilogError, match="netlist ports A1 A2 B1 B2 C1 D2 Y differ"):
        verilog.write(cases / "distinct.lib", tmp_path, None, CASES / "functions.toml", cells)
    (cells / "aoi222_x1.spice").unlink()
    with pytest.raises(verilog.VerilogError, match="aoi222_x1: no netlist"):
        verilog.write(cases / "distinct.lib", tmp_path, None, CASES / "functions.toml", cells)


def test_command_line(cases, tmp_path):
    command = [sys.executable, "-m", "cellchar.verilog", "--lib", str(cases / "distinct.lib"), "--out", str(tmp_path)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    # every cell of the function table that the Liberty file holds: aoi222_x1 and th22_x1
    assert sorted(path.name for path in tmp_path.glob("*.v")) == ["aoi222_x1.v", "th22_x1.v"]
    run = subprocess.run(command + ["nocell_x1"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "nocell_x1" in run.stderr


# --- simulation ---------------------------------------------------------------

TH22_BENCH = """\
`timescale 1ns/1ps
module bench;
    reg A, B;
    wire Y;
    realtime start;

    th22_x1 dut (.A(A), .B(B), .Y(Y));

    initial begin
        $timeformat(-12, 0, "", 0);
        A = 0; B = 0; #5 $display("NULL %b", Y);
        A = 1;        #5 $display("PARTIAL %b", Y);
        B = 1; start = $realtime;
        @(Y) $display("RISE %0t", $realtime - start);
                      #5 $display("DATA %b", Y);
        A = 0;        #5 $display("PARTIAL %b", Y);
        B = 0; start = $realtime;
        @(Y) $display("FALL %0t", $realtime - start);
                      #5 $display("NULL %b", Y);
        $finish(0);
    end
endmodule
"""


def test_th22_holds_in_icarus(models, tmp_path):
    lines = simulate(tmp_path, models / "th22_x1.v", TH22_BENCH)
    rise, fall = (round(delay * 1000) for delay in TH22["B"])
    assert lines == ["NULL 0", "PARTIAL 0", f"RISE {rise}", "DATA 1",
                     "PARTIAL 1", f"FALL {fall}", "NULL 0"]


def test_aoi222_primitives_in_icarus(models, tmp_path):
    cell = function.cell("aoi222_x1", CASES / "functions.toml")
    ports = ", ".join(f".{name}(in[{len(cell.inputs) - 1 - index}])" for index, name in enumerate(cell.inputs))
    bench = f"""\
`timescale 1ns/1ps
module bench;
    reg [{len(cell.inputs) - 1}:0] in;
    wire Y;
    integer vector;

    aoi222_x1 dut ({ports}, .Y(Y));

    initial begin
        for (vector = 0; vector < {2 ** len(cell.inputs)}; vector = vector + 1) begin
            in = vector;
            #5 $display("%b %b", in, Y);
        end
        $finish(0);
    end
endmodule
"""
    lines = simulate(tmp_path, models / "aoi222_x1.v", bench)
    expected = [f"{''.join(map(str, values))} {int(cell.function.value(dict(zip(cell.inputs, values))))}"
                for values in itertools.product((0, 1), repeat=len(cell.inputs))]
    assert lines == expected


# --- override pins ------------------------------------------------------------

@pytest.fixture(scope="session")
def override_models(cases, tmp_path_factory):
    folder = tmp_path_factory.mktemp("override_models")
    verilog.write(cases / "override.lib", folder, ["th22r_x1", "th22s_x1"])
    return folder


@pytest.mark.parametrize("name, row", [("th22r_x1", "? ? 1 : ? : 0;"), ("th22s_x1", "? ? 1 : ? : 1;")])
def test_override_pin_is_one_row_with_the_other_inputs_at_any(override_models, name, row):
    text = (override_models / f"{name}.v").read_text()
    rows = [" ".join(line.split()) for line in text.splitlines()]
    assert rows.count(row) == 1
    # the four vectors with the override active are that one row
    assert len([line for line in rows if re.fullmatch(r"([01?] ){3}: \? : [01-];", line)]) == 5
    assert mismatches(text, function.cell(name)) == []


OVERRIDE_BENCH = """\
`timescale 1ns/1ps
module bench;
    reg A, B, F;
    wire Y;

    {name} dut (.A(A), .B(B), .{pin}(Y_PIN), .Y(Y));

    initial begin
        A = 1'bx; B = 1'bx; F = 1;
        #5 $display("X %b", Y);
        A = 1; B = 1'bx;
        #5 $display("HALF %b", Y);
        $finish(0);
    end
endmodule
"""


@pytest.mark.parametrize("name, pin, forced", [("th22r_x1", "RST", "0"), ("th22s_x1", "SET", "1")])
def test_override_forces_y_while_the_data_inputs_are_x_in_icarus(override_models, tmp_path, name, pin, forced):
    """R4-2: every register's state at time zero under reset."""
    bench = OVERRIDE_BENCH.format(name=name, pin=pin).replace("Y_PIN", "F")
    lines = simulate(tmp_path, override_models / f"{name}.v", bench)
    assert lines == [f"X {forced}", f"HALF {forced}"]


def test_released_override_with_x_data_leaves_y_unknown_in_icarus(override_models, tmp_path):
    """Without the override no row decides Y from X data, so X stays: the model claims nothing it does not know."""
    bench = OVERRIDE_BENCH.format(name="th22r_x1", pin="RST").replace("Y_PIN", "F").replace("F = 1;", "F = 0;")
    assert simulate(tmp_path, override_models / "th22r_x1.v", bench) == ["X x", "HALF x"]
