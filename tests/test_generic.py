# ==============================================================================
# test_generic.py                   generic NCL gates and their techmap
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

from cellchar import function, generic

ROOT = Path(__file__).resolve().parent.parent


def written(tmp_path, names=()):
    out, techmap = tmp_path / "generic.v", tmp_path / "techmap.v"
    status = generic.main(["--out", str(out), "--techmap", str(techmap), *names])
    return status, out, techmap


# --- committed files ----------------------------------------------------------

def test_committed_files_are_the_generators_output(tmp_path):
    status, out, techmap = written(tmp_path)
    assert status == 0
    assert out.read_text() == (ROOT / "circuits" / "ncl_generic.v").read_text()
    assert techmap.read_text() == (ROOT / "studies" / "techmap_cells.v").read_text()


def test_every_gate_of_the_table_has_a_module_and_a_map_to_its_first_drive(tmp_path):
    _, out, techmap = written(tmp_path)
    modules, maps = out.read_text(), techmap.read_text()
    for name in function.load():
        assert f"module {generic.generic_name(name)} #(parameter DELAY = 1) (" in modules
    for gate, cell in generic.gates(function.load()).items():
        assert f"    {cell.name} _TECHMAP_REPLACE_ (" in maps
    # th22_x2 is a second drive of th22, which maps to th22_x1
    assert "th22_x2" not in maps and "    th22_x1 _TECHMAP_REPLACE_ (" in maps


# --- names --------------------------------------------------------------------

def test_name_missing_from_the_table_stops_the_generator_with_its_name(tmp_path, capsys):
    status, out, _ = written(tmp_path, ["th22", "nokit_th99"])
    assert status == 1 and not out.exists()
    assert "no gate of the function table is named nokit_th99" in capsys.readouterr().err


def test_cell_name_without_a_drive_fails():
    with pytest.raises(generic.GenericError, match="th22: a library cell name ends in its drive"):
        generic.generic_name("th22")


def test_named_gates_only_are_written(tmp_path):
    _, out, _ = written(tmp_path, ["th22r"])
    text = out.read_text()
    assert "module th22r " in text and "module th22 " not in text


# --- behaviour against the function table -------------------------------------

SETTLE = 5   # ns, past the generic DELAY of 1 ns


def vector_bench(cells):
    """A bench that drives each gate from NULL and from DATA into every input vector and prints Y."""
    lines = ["`timescale 1ns/1ps", "module generic_tb;"]
    for name, cell in cells.items():
        lines.append(f"    reg [{len(cell.inputs) - 1}:0] in_{name};")
        lines.append(f"    wire y_{name};")
        pins = ", ".join(f".{pin}(in_{name}[{index}])" for index, pin in enumerate(cell.inputs))
        lines.append(f"    {name} u_{name} ({pins}, .{cell.output}(y_{name}));")
    lines.append("    initial begin")
    for name, cell in cells.items():
        for level in (0, 1):
            start = cell.origin(level)
            for vector in cell.vectors():
                bits = lambda values: "".join(str(values[pin]) for pin in reversed(cell.inputs))  # noqa: E731
                lines.append(f"        in_{name} = {len(cell.inputs)}'b{bits(start)}; #{SETTLE};")
                lines.append(f"        in_{name} = {len(cell.inputs)}'b{bits(vector)}; #{SETTLE};")
                lines.append(f'        $display("{name} {level} {bits(vector)} %b", y_{name});')
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def test_every_generic_gate_follows_the_table_from_null_and_from_data(tmp_path):
    cells = generic.gates(function.load())
    bench = tmp_path / "generic_tb.v"
    bench.write_text(vector_bench(cells))
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(ROOT / "circuits" / "ncl_generic.v")],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    seen = {}
    for line in output.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] in cells:
            seen[parts[0], int(parts[1]), parts[2]] = parts[3]
    checked = 0
    for name, cell in cells.items():
        for level in (0, 1):
            start = cell.next_state(cell.origin(level), level)
            for vector in cell.vectors():
                bits = "".join(str(vector[pin]) for pin in reversed(cell.inputs))
                expected = str(cell.next_state(vector, start))
                assert seen.get((name, level, bits)) == expected, (name, level, cell.describe(vector))
                checked += 1
    assert checked == sum(2 ** (len(cell.inputs) + 1) for cell in cells.values())
