# ==============================================================================
# test_ring.py                      register ring, its testbench and runner
# ==============================================================================

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from cellchar import circuits, function

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "ring"
BENCH   = ROOT / "circuits" / "register_ring_tb.v"
RING    = ROOT / "circuits" / "register_ring.v"
GENERIC = ROOT / "circuits" / "ncl_generic.v"
COUNT   = 24     # the bench's HANDSHAKES: one DATA wavefront at r2 for each request of r0


def patched(tmp_path, case):
    """A copy of the ring with one test case's patch applied."""
    folder = tmp_path / "copy"
    (folder / "circuits").mkdir(parents=True)
    shutil.copy(RING, folder / "circuits")
    subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / f"{case}.patch")], cwd=folder, check=True)
    return folder / "circuits" / "register_ring.v"


def run(tmp_path, ring=RING, **options):
    return circuits.simulate(BENCH, options.pop("dut", "register_ring"), [ring, GENERIC, *options.pop("extra", [])],
                             tmp_path / "work", **options)


# --- the generic ring ---------------------------------------------------------

def test_generic_ring_passes_one_wavefront_for_each_handshake(tmp_path):
    count, output = run(tmp_path)
    assert count == COUNT
    assert "ring: reset state D0 N N N at 20.000 ns" in output
    assert f"({COUNT // 2} DATA 0, {COUNT // 2} DATA 1)" in output


def test_ring_of_null_registers_fails_with_the_zero_count(tmp_path):
    with pytest.raises(circuits.CircuitError, match=r"0 DATA wavefronts passed r2 by 1020\.000 ns"):
        run(tmp_path, patched(tmp_path, "ring_all_null"))


def test_ring_reset_d_n_d_n_fails_with_a_stall(tmp_path):
    with pytest.raises(circuits.CircuitError,
                       match=r"stall: no register changed from 20\.000 to 1020\.000 ns, the ring holds D0 N D0 N"):
        run(tmp_path, patched(tmp_path, "ring_dndn"))


def test_ring_inverted_twice_fails_on_the_value_at_register_2(tmp_path):
    with pytest.raises(circuits.CircuitError, match=r"r2 carries D1 at \d+\.\d+ ns where D0 is due, its wavefront 0"):
        run(tmp_path, patched(tmp_path, "ring_inversion_twice"))


def test_ring_without_its_inversion_fails_on_the_value_at_register_0(tmp_path):
    with pytest.raises(circuits.CircuitError, match=r"r0 carries D0 at \d+\.\d+ ns where D1 is due, its wavefront 1"):
        run(tmp_path, patched(tmp_path, "ring_inversion_left_out"))


def test_ring_whose_completion_reads_one_rail_fails_naming_the_register_and_time(tmp_path):
    with pytest.raises(circuits.CircuitError, match=r"r0 has held D1 since 26\.000 ns although r1 holds D1, so the "
                                                   r"request of r1 does not ask for NULL"):
        run(tmp_path, patched(tmp_path, "ring_completion_false_rail"))


# --- bench limits just past each way ------------------------------------------

@pytest.mark.parametrize("delay, passes", [(999, True), (1001, False)])
def test_gate_delay_just_inside_and_past_the_stall_limit(tmp_path, delay, passes):
    options = dict(dut="slow_ring", extra=[CASES / "slow_ring.v"], defines={"GATE_DELAY": delay},
                   parameters={"RESET": 2000})
    if passes:
        assert run(tmp_path, **options)[0] == COUNT
    else:
        with pytest.raises(circuits.CircuitError, match=r"stall: no register changed from 2000\.000 to 3000\.000 ns"):
            run(tmp_path, **options)


@pytest.mark.parametrize("changes, passes", [(189, True), (188, False)])
def test_change_limit_just_inside_and_past(tmp_path, changes, passes):
    if passes:
        assert run(tmp_path, parameters={"CHANGES": changes})[0] == COUNT
    else:
        with pytest.raises(circuits.CircuitError, match="188 register changes by .* only 23 of 24 handshakes"):
            run(tmp_path, parameters={"CHANGES": changes})


def test_reset_shorter_than_a_gate_leaves_rails_unknown(tmp_path):
    with pytest.raises(circuits.CircuitError, match="a rail of r0 is unknown at the end of reset"):
        run(tmp_path, dut="slow_ring", extra=[CASES / "slow_ring.v"], defines={"GATE_DELAY": 30})


# --- bench output -------------------------------------------------------------

def test_result_takes_the_count_of_one_pass_line():
    assert circuits.result("ring: reset state D0 N N N\nring: PASS: 24 DATA wavefronts\n", "ring") == 24


@pytest.mark.parametrize("output, message", [
    ("", "no PASS or FAIL line"),
    ("ring: reset state D0 N N N\n", "no PASS or FAIL line"),
    ("ring: PASS: 24 x\nring: FAIL: r1 took D0\n", "r1 took D0"),
    ("ring: PASS: 24 x\nring: PASS: 24 x\n", "expected one PASS line with a count, found 2"),
    ("ring: PASS: twenty four\n", "expected one PASS line with a count"),
])
def test_missing_failing_or_garbled_output_fails(output, message):
    with pytest.raises(circuits.CircuitError, match=message):
        circuits.result(output, "ring")


# --- counts of the generic, mapped and routed runs ----------------------------

def test_mapped_and_routed_counts_must_equal_the_generic_count(tmp_path):
    path = tmp_path / "counts.json"
    circuits.record(path, "ring", "generic", 24)
    circuits.record(path, "ring", "mapped", 24)
    circuits.record(path, "ring", "routed", 24)
    assert json.loads(path.read_text()) == {"ring": {"generic": 24, "mapped": 24, "routed": 24}}


@pytest.mark.parametrize("generic_count, mapped", [(24, 23), (23, 24)])
def test_unequal_counts_fail_in_both_orders(tmp_path, generic_count, mapped):
    path = tmp_path / "counts.json"
    circuits.record(path, "ring", "generic", generic_count)
    with pytest.raises(circuits.CircuitError, match=f"counts {mapped}, the generic circuit {generic_count}"):
        circuits.record(path, "ring", "mapped", mapped)


def test_mapped_count_with_no_generic_run_or_garbled_counts_fails(tmp_path):
    path = tmp_path / "counts.json"
    with pytest.raises(circuits.CircuitError, match="no generic run recorded"):
        circuits.record(path, "ring", "mapped", 24)
    path.write_text("{ring")
    with pytest.raises(circuits.CircuitError, match="not JSON"):
        circuits.record(path, "ring", "mapped", 24)


def test_a_new_generic_run_clears_the_old_counts(tmp_path):
    path = tmp_path / "counts.json"
    circuits.record(path, "ring", "generic", 24)
    circuits.record(path, "ring", "mapped", 24)
    circuits.record(path, "ring", "generic", 24)
    assert json.loads(path.read_text()) == {"ring": {"generic": 24}}


# --- mapping ------------------------------------------------------------------

def stand_in_liberty(path):
    """Liberty with each library cell's pins, as much as Yosys reads with read_liberty -lib."""
    lines = ["library (stand_in) {"]
    for name, cell in function.load().items():
        lines.append(f"  cell ({name}) {{")
        lines += [f"    pin ({pin}) {{ direction : input; }}" for pin in cell.inputs]
        lines += [f"    pin ({cell.output}) {{ direction : output; }}", "  }"]
    path.write_text("\n".join(lines + ["}", ""]))
    return path


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapped")
    out = folder / "register_ring_mapped.v"
    found = circuits.map_circuit(RING, "register_ring", stand_in_liberty(folder / "cells.lib"), out, folder / "work")
    return out, found


def test_mapped_ring_holds_no_generic_gate(mapped):
    _, found = mapped
    cells = [cell for cell, _, _ in found]
    assert cells.count("th22s_x1") == 1 and cells.count("th22r_x1") == 7
    assert not {"th22s", "th22r"} & set(cells)
    assert all(cell in function.load() or cell.startswith("sg13g2_") for cell in cells)


def test_mapped_ring_counts_the_generic_count_with_the_cell_models(mapped, tmp_path):
    out, _ = mapped
    count, output = circuits.simulate(BENCH, "register_ring", [out], tmp_path / "work", ROOT / "verilog")
    assert count == COUNT
    # the kit's NOR is read from the kit's own Verilog
    assert "module sg13g2_nor2_1 (Y, A, B);" in (tmp_path / "work" / "kit_cells.v").read_text()


def test_netlist_left_with_a_generic_gate_fails(tmp_path):
    netlist = tmp_path / "left.v"
    netlist.write_text("module register_ring (a, y);\n  input a;\n  output y;\n"
                       "  th22r u_r1_f (.A(a), .B(a), .RST(a), .Y(y));\nendmodule\n")
    with pytest.raises(circuits.CircuitError, match="generic gate th22r is not mapped"):
        circuits.check_mapped(netlist, "register_ring")


def test_missing_liberty_fails_before_yosys_runs(tmp_path):
    with pytest.raises(circuits.CircuitError, match="missing library Liberty"):
        circuits.map_circuit(RING, "register_ring", tmp_path / "none.lib", tmp_path / "out.v", tmp_path / "work")


# --- cell models --------------------------------------------------------------

def test_cell_that_is_neither_library_nor_kit_fails(tmp_path):
    netlist = tmp_path / "n.v"
    netlist.write_text("module m (a, y);\n  input a;\n  output y;\n  nokit_inv_1 u (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(circuits.CircuitError, match="no model of cell nokit_inv_1"):
        circuits.models([netlist], ROOT / "verilog", tmp_path)


def test_missing_model_and_missing_kit_module_fail(tmp_path):
    netlist = tmp_path / "n.v"
    netlist.write_text("module m (a, y);\n  input a;\n  output y;\n  th22_x1 u (.A(a), .B(a), .Y(y));\nendmodule\n")
    with pytest.raises(circuits.CircuitError, match="no Verilog model of th22_x1"):
        circuits.models([netlist], tmp_path / "none", tmp_path)
    with pytest.raises(circuits.CircuitError, match="the kit's Verilog has no module sg13g2_nokit_1"):
        circuits.kit_module("module sg13g2_inv_1 (Y, A);\nendmodule\n", "sg13g2_nokit_1")


def test_relative_work_folder_runs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    count, _ = circuits.simulate(BENCH, "register_ring", [RING, GENERIC], Path("relative") / "work")
    assert count == COUNT and (tmp_path / "relative" / "work" / "output.txt").is_file()
