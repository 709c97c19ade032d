# ==============================================================================
# test_study.py                     NCL circuits, kit networks and the study
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from cellchar import circuits, function, study
from cellchar.liberty_parser import numbers, read

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "study"
GENERIC = ROOT / "circuits" / "ncl_generic.v"
ADDER   = ROOT / "circuits" / "full_adder.v"
BENCH   = ROOT / "circuits" / "full_adder_tb.v"
TYPICAL = ROOT / "lib" / "blueprint_gates_typ_1p20V_25C.lib"
KIT_LIB = circuits.kit_liberty()
ADDS    = 48     # the full adder bench: eight values in six orders


def run_adder(tmp_path, netlists, **options):
    return circuits.simulate(BENCH, options.pop("dut", "full_adder"), netlists, tmp_path / "work", **options)


# --- generic circuits and their benches -----------------------------------------

def test_generic_full_adder_gives_every_value_in_every_order(tmp_path):
    count, output = run_adder(tmp_path, [ADDER, GENERIC])
    assert count == ADDS and "every value in all six input orders" in output


def test_generic_mac_slice_gives_every_value_in_both_orders(tmp_path):
    count, _ = circuits.simulate(ROOT / "circuits" / "sigma_delta_mac_tb.v", "sigma_delta_mac",
                                 [ROOT / "circuits" / "sigma_delta_mac.v", ADDER, GENERIC], tmp_path / "work")
    assert count == 32


@pytest.mark.parametrize("delay, passes", [(49, True), (51, False)])
def test_gate_delay_just_inside_and_past_the_stall_limit(tmp_path, delay, passes):
    options = dict(dut="slow_full_adder", defines={"GATE_DELAY": delay}, parameters={"GAP": 200})
    netlists = [CASES / "slow_full_adder.v", ADDER, GENERIC]
    if passes:
        assert run_adder(tmp_path, netlists, **options)[0] == ADDS
    else:
        with pytest.raises(circuits.CircuitError,
                           match=r"stall: the outputs are not complete 100 ns after the last input, "
                                 r"a=1 b=0 ci=0 in the order a b ci"):
            run_adder(tmp_path, netlists, **options)


def test_adder_with_a_gate_that_holds_nothing_fails(tmp_path):
    adder = tmp_path / "full_adder.v"
    adder.write_text(ADDER.read_text().replace(
        "th23 u_co_t (.A(a_t), .B(b_t), .C(ci_t), .Y(co_t));",
        "assign #1 co_t = a_t & b_t | a_t & ci_t | b_t & ci_t;"))
    with pytest.raises(circuits.CircuitError, match="both outputs are NULL before ci is, a=1 b=0 ci=1"):
        run_adder(tmp_path, [adder, GENERIC])


def test_adder_with_swapped_sum_rails_fails_on_the_wrong_rail(tmp_path):
    adder = tmp_path / "full_adder.v"
    adder.write_text(ADDER.read_text().replace(".Y(s_f));", ".Y(s_x));").replace(".Y(s_t));", ".Y(s_f));")
                     .replace(".Y(s_x));", ".Y(s_t));"))
    with pytest.raises(circuits.CircuitError, match="an output rail takes the wrong DATA.*a=0 b=0 ci=0"):
        run_adder(tmp_path, [adder, GENERIC])


# --- kit networks ------------------------------------------------------------------

def network_bench(name, cell):
    """Bench of one kit network: from each held level, every input vector, against the function table."""
    ports = ", ".join(f".{pin}({pin.lower()})" for pin in cell.inputs) + f", .{cell.output}(y)"
    lines = ["`timescale 1ns/1ps", "module network_tb;",
             f"    reg {', '.join(pin.lower() for pin in cell.inputs)};", "    wire y;",
             f"    {name} dut ({ports});", "    integer checks = 0, failures = 0;",
             "    task apply(input [31:0] vector);", "        begin"]
    lines += [f"            {pin.lower()} = vector[{index}];" for index, pin in enumerate(cell.inputs)]
    lines += ["            #5;", "        end", "    endtask", "    initial begin"]
    for state in (0, 1):
        start = cell.origin(state)
        for vector in cell.vectors():
            want = cell.next_state(vector, state)
            bits = sum(start[pin] << index for index, pin in enumerate(cell.inputs))
            given = sum(vector[pin] << index for index, pin in enumerate(cell.inputs))
            lines += [f"        apply({bits}); apply({given}); checks = checks + 1;",
                      f"        if (y !== 1'b{want}) begin failures = failures + 1; "
                      f"$display(\"network: FAIL: {name} from {state} at {cell.describe(vector)} gives %b\", y); end"]
    lines += ["        if (failures == 0) $display(\"network: PASS: %0d checks\", checks);", "        $finish;",
              "    end", "endmodule", ""]
    return "\n".join(lines)


THRESHOLD = {name: cell for name, cell in function.load().items() if cell.holds}


@pytest.mark.parametrize("cell_name", sorted(THRESHOLD))
def test_kit_network_sets_resets_and_holds_as_its_gate(tmp_path, cell_name):
    cell = THRESHOLD[cell_name]
    name = cell_name.rsplit("_x", 1)[0]
    bench = tmp_path / "network_tb.v"
    bench.write_text(network_bench(name, cell))
    network = tmp_path / "network.v"
    text = circuits.KIT_MAP.read_text()
    start = text.index(f"module {name} ")
    network.write_text(text[start:text.index("endmodule", start) + len("endmodule")] + "\n")
    count, _ = circuits.simulate(bench, name, [network], tmp_path / "work", ROOT / "verilog", kit_liberty=KIT_LIB)
    assert count == 2 * 2 ** len(cell.inputs)


def test_network_with_its_feedback_wire_removed_fails_the_adder_bench(tmp_path):
    folder = tmp_path / "copy"
    (folder / "studies").mkdir(parents=True)
    shutil.copy(circuits.KIT_MAP, folder / "studies")
    subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / "th23_feedback_removed.patch")], cwd=folder, check=True)
    netlist = tmp_path / "full_adder_kit.v"
    circuits.map_circuit(ADDER, "full_adder", TYPICAL, netlist, tmp_path / "map", mapping="kit",
                         techmap=folder / "studies" / "techmap_kit.v")
    with pytest.raises(circuits.CircuitError, match="both outputs are NULL before"):
        run_adder(tmp_path, [netlist], cell_models=ROOT / "verilog", kit_liberty=KIT_LIB)


def test_kit_mapping_holds_no_library_cell(tmp_path):
    netlist = tmp_path / "m.v"
    netlist.write_text("module full_adder (a, y);\n  input a;\n  output y;\n"
                       "  th23_x1 u (.A(a), .B(a), .C(a), .Y(y));\nendmodule\n")
    with pytest.raises(circuits.CircuitError, match="without the library holds library cell th23_x1"):
        circuits.check_mapped(netlist, "full_adder", mapping="kit")


def test_kit_model_takes_the_worst_middle_delay_of_its_arc(tmp_path):
    arcs = circuits.kit_arcs(KIT_LIB, ["sg13g2_a21oi_1"])
    pin = read(KIT_LIB).only("cell", "sg13g2_a21oi_1").only("pin", "Y")
    rises = [numbers(table, table.find("values")[-1])[3][3]
             for timing in pin.subgroups("timing") if timing.value("related_pin") == "B1"
             for table in [timing.only("cell_rise")]]
    assert len(rises) > 1 and arcs[("sg13g2_a21oi_1", "B1", "Y")][0] == pytest.approx(max(rises))
    assert arcs[("sg13g2_a21oi_1", "B1", "Y")][0] != pytest.approx(min(rises))


def test_kit_path_without_an_arc_or_left_at_zero_fails():
    module = "module sg13g2_x_1 (Y, A);\nspecify\n  (A => Y) = (0.0,0.0);\nendspecify\nendmodule"
    with pytest.raises(circuits.CircuitError, match="no arc from A to Y"):
        circuits.timed(module, "sg13g2_x_1", {})
    odd = module.replace("(A => Y) = (0.0,0.0);", "(A *> Y) = (0.0,0.0);")
    with pytest.raises(circuits.CircuitError, match="left at 0 delay"):
        circuits.timed(odd, "sg13g2_x_1", {("sg13g2_x_1", "A", "Y"): (0.1, 0.1)})


# --- area --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def adder_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("adder")
    netlist = folder / "full_adder_library.v"
    found = circuits.map_circuit(ADDER, "full_adder", TYPICAL, netlist, folder / "map")
    return netlist, found


def test_full_adder_area_is_the_hand_sum_of_its_cells(adder_library, tmp_path):
    netlist, found = adder_library
    areas = {}
    for path in (TYPICAL, KIT_LIB):
        for group in read(path).subgroups("cell"):
            areas[group.name] = float(group.value("area"))
    hand = sum(areas[cell] for cell, _, _ in found)
    assert [cell for cell, _, _ in found].count("th23_x1") == 2
    assert study.area(netlist, "full_adder", [TYPICAL, KIT_LIB], tmp_path) == pytest.approx(hand, abs=1e-3)


def test_cell_in_neither_liberty_stops_the_study_with_its_name(tmp_path):
    netlist = tmp_path / "m.v"
    netlist.write_text("module full_adder (a, y);\n  input a;\n  output y;\n"
                       "  nokit_nand2_1 u (.A(a), .B(a), .Y(y));\nendmodule\n")
    with pytest.raises(study.StudyError, match="cell nokit_nand2_1 is in neither Liberty file"):
        study.area(netlist, "full_adder", [TYPICAL, KIT_LIB], tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "found 0"),
    ("   Chip area for module '\\full_adder': 1.0\n   Chip area for module '\\full_adder': 2.0\n", "found 2"),
    ("   Chip area for module '\\other': 1.0\n", "found 0"),
])
def test_missing_or_doubled_area_line_fails(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.stat_area(text, "full_adder")


@pytest.mark.parametrize("body, message", [
    ("  cell (x) {\n    pin (A) { direction : input; }\n  }\n", "cell x has no area"),
    ("  cell (x) {\n    area : wide;\n  }\n", "cell x has a garbled area 'wide'"),
    ("", "no cell"),
])
def test_liberty_cell_without_or_with_a_garbled_area_fails(tmp_path, body, message):
    path = tmp_path / "a.lib"
    path.write_text("library (a) {\n" + body + "}\n")
    with pytest.raises(study.StudyError, match=message):
        study.liberty_cells(path)
    with pytest.raises(study.StudyError, match="cannot read the Liberty file"):
        study.liberty_cells(tmp_path / "none.lib")


# --- comparison --------------------------------------------------------------------

def rows(library, kit):
    return {"c": {"library": {"area": library}, "kit": {"area": kit}}}


@pytest.mark.parametrize("library, kit, missed", [(10.0, 12.0, []), (12.0, 10.0, ["c"]), (10.0, 10.0, ["c"])])
def test_a_larger_library_mapping_is_a_miss_in_either_order(library, kit, missed):
    assert study.misses(rows(library, kit)) == missed


def test_ratio_is_library_over_kit():
    assert study.ratio(10.0, 12.0, "c") == pytest.approx(10 / 12)
    assert study.ratio(12.0, 10.0, "c") == pytest.approx(1.2)
    with pytest.raises(study.StudyError, match="cannot be compared"):
        study.ratio(0.0, 10.0, "c")


def test_pending_rows_follow_the_misses(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# list\nblueprint:study:area:c   not smaller\n")
    study.check_pending(pending, ["c"])
    with pytest.raises(study.StudyError, match="names a circuit that has less area"):
        study.check_pending(pending, [])
    pending.write_text("# list\n")
    with pytest.raises(study.StudyError, match="c has no less area with the library and no"):
        study.check_pending(pending, ["c"])
    with pytest.raises(study.StudyError, match="cannot read the pending list"):
        study.check_pending(tmp_path / "none", [])


# --- worst arc ---------------------------------------------------------------------

def test_worst_arc_of_one_gate_is_its_liberty_table_entry(tmp_path):
    slew, load = 0.0966, 0.0234
    netlist = tmp_path / "one.v"
    netlist.write_text("module one (a, b, y);\n  input a, b;\n  output y;\n"
                       "  th22_x1 u (.A(a), .B(b), .Y(y));\nendmodule\n")
    library = read(TYPICAL)
    template = library.only("lu_table_template", "TIMING_DELAY_5x5")
    assert numbers(template, template.find("index_1")[-1])[0][1] == slew
    assert numbers(template, template.find("index_2")[-1])[0][1] == load
    entries = {}
    for timing in library.only("cell", "th22_x1").only("pin", "Y").subgroups("timing"):
        for kind, edge in (("cell_rise", "^"), ("cell_fall", "v")):
            table = timing.only(kind)
            entries[(timing.value("related_pin"), edge)] = numbers(table, table.find("values")[-1])[1][1]
    worst = study.worst_arc(netlist, "one", [TYPICAL, KIT_LIB], [], tmp_path, slew, load)
    (pin, edge), value = max(entries.items(), key=lambda item: item[1])
    assert worst.delay == pytest.approx(value, abs=1e-4)
    assert worst.start == pin.lower() and worst.steps[-1][2] == edge


REPORT = """Startpoint: a (input port)
Endpoint: y (output port)
Path Group: unconstrained
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000 ^ input external delay
   0.0000    0.0000 ^ a (in)
   0.1500    0.1500 ^ u/Y (th22_x1)
   0.0000    0.1500 ^ y (out)
             0.1500   data arrival time
"""


def test_worst_report_is_read():
    worst = study.read_worst(REPORT)
    assert (worst.delay, worst.start, worst.end) == (0.15, "a", "y")
    assert worst.steps == [("u/Y", "th22_x1", "^", 0.15)]


@pytest.mark.parametrize("text, message", [
    ("", "found 0, 0 and 0"),
    (REPORT.replace("             0.1500   data arrival time\n", ""), "found 1, 1 and 0"),
    (REPORT + REPORT, "found 2, 2 and 2"),
    ("Warning: there is a combinational loop\n" + REPORT, "combinational loop"),
    (REPORT.replace("   0.1500    0.1500 ^ u/Y (th22_x1)\n", ""), "passes no cell"),
])
def test_missing_garbled_or_warned_report_fails(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_worst(text)


# --- loops -------------------------------------------------------------------------

def test_ring_left_uncut_is_refused(tmp_path):
    netlist = tmp_path / "ring.v"
    found = circuits.map_circuit(ROOT / "circuits" / "register_ring.v", "register_ring", TYPICAL, netlist,
                                 tmp_path / "map")
    gates = {name: (cell, pins) for cell, name, pins in found}
    ring = study.CIRCUITS["register_ring"]
    arcs = study.cut_arcs(found, gates, ring, function.load())
    assert ("u_r0_f", "A", "Y") in arcs and ("u_r2_t", "B", "Y") in arcs
    with pytest.raises(study.StudyError, match="a loop is left after the cuts"):
        study.cut_arcs(found, gates, study.Circuit("register_ring", [], "", ["request"]), function.load())
    with pytest.raises(study.StudyError, match="a cut names no gate"):
        study.cut_arcs(found, gates, study.Circuit("register_ring", [], "", ["request", ("u_q_", "A")]),
                       function.load())
