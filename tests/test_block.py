# ==============================================================================
# test_block.py                     routed-block generator of a stage
# ==============================================================================

import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "block"))

import generate  # noqa: E402
import kept  # noqa: E402

from cellchar import circuits  # noqa: E402

CORPUS = ROOT / "tests" / "cases" / "corpus"


def stage(tmp_path, cells, extra=(), library=()):
    """A stage file, a cells folder and views folder with a LEF, GDS and Liberty stand-in for each cell."""
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(ROOT / "cells" / "th22_x1.spice", folder)
    for name in extra:
        shutil.copy(CORPUS / f"{name}.spice", folder)
    for name in library:
        shutil.copy(ROOT / "cells" / f"{name}.spice", folder)
    extra = [*extra, *library]
    views = tmp_path / "views"
    for kind in ("lef", "gds", "lib"):
        (views / kind).mkdir(parents=True)
    for name in ["th22_x1", *extra]:
        (views / "lef" / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 3.84 BY 3.78 ;\nEND {name}\n")
        (views / "gds" / f"{name}.gds").write_text("stand-in")
    for corner in generate.CORNERS.values():
        (views / "lib" / f"{generate.LIBRARY}_{corner}.lib").write_text("library (x) {\n  cell (th22_x1) {\n  }\n}\n")
    listed = ", ".join(f'"{name}"' for name in cells)
    path = tmp_path / "stage.toml"
    path.write_text(f"[library]\ncells = [{listed}]\n")
    return path, folder, views


def test_every_listed_cell_is_used_at_least_twice(tmp_path):
    path, folder, views = stage(tmp_path, ["th22_x1", "aoi21_x1"], extra=["aoi21_x1"])
    config, block = generate.generate("central", path, folder, views, tmp_path / "out")
    used = [cell for cell, _, _ in block.instances]
    assert used.count("th22_x1") >= 2 and used.count("aoi21_x1") == 2
    for kit in generate.KIT_CELLS.values():
        assert kit in used
    verilog = (tmp_path / "out" / "block_central.v").read_text()
    # every output of a hung cell reaches a port through a buffer
    assert "output aoi21_x1_0_Y_q;" in verilog and "output aoi21_x1_1_Y_q;" in verilog


SEQUENTIAL = ["th22r_x1", "th22s_x1", "th33_x1", "th24comp_x1"]


def test_stage_2_cells_are_each_used_twice_with_rst_and_set_on_ports(tmp_path):
    path, folder, views = stage(tmp_path, ["th22_x1", *SEQUENTIAL], library=SEQUENTIAL)
    _, block = generate.generate("sequential", path, folder, views, tmp_path / "out")
    used = [cell for cell, _, _ in block.instances]
    for name in SEQUENTIAL:
        assert used.count(name) >= 2, name
    assert {"rst", "set"} <= set(block.inputs)
    pins = {(cell, name): pins for cell, name, pins in block.instances}
    for cell, pin, port in (("th22r_x1", "RST", "rst"), ("th22s_x1", "SET", "set")):
        driven = [pins[cell, name][pin] for used_cell, name in pins if used_cell == cell]
        assert driven == [port, port]
    verilog = (tmp_path / "out" / "block_sequential.v").read_text()
    assert "input rst;" in verilog and "input set;" in verilog
    assert ".RST(rst)" in verilog and ".SET(set)" in verilog


def test_data_pins_never_take_an_override_port(tmp_path):
    path, folder, views = stage(tmp_path, ["th22_x1", "th22r_x1"], library=["th22r_x1"])
    _, block = generate.generate("sequential", path, folder, views, tmp_path / "out")
    for cell, _, pins in block.instances:
        if cell == "th22r_x1":
            assert pins["A"] != "rst" and pins["B"] != "rst"


def test_pipeline_loops_are_broken_at_each_stage(tmp_path):
    path, folder, views = stage(tmp_path, ["th22_x1"])
    generate.generate("central", path, folder, views, tmp_path / "out")
    sdc = (tmp_path / "out" / "constraint.sdc").read_text()
    broken = re.findall(r"set_disable_timing -from B -to Y \[get_cells (u_c\d+)\]", sdc)
    assert broken == [f"u_c{index}" for index in range(generate.STAGES)]


def test_unknown_cell_and_empty_list_fail(tmp_path):
    path, folder, views = stage(tmp_path, ["th22_x1", "nokit_th99_x1"])
    with pytest.raises(generate.BlockError, match="unknown cell nokit_th99_x1"):
        generate.generate("central", path, folder, views, tmp_path / "out")
    path.write_text("[library]\ncells = []\n")
    with pytest.raises(generate.BlockError, match="lists no cell"):
        generate.generate("central", path, folder, views, tmp_path / "out")


def test_configuration_names_only_files_that_exist(tmp_path):
    path, folder, views = stage(tmp_path, ["th22_x1"])
    config, _ = generate.generate("central", path, folder, views, tmp_path / "out")
    text = config.read_text()
    named = re.findall(r"(/\S+\.(?:v|sdc|lef|gds|lib))\b", text)
    assert len(named) == 6
    assert all(Path(name).is_file() for name in named)


def test_missing_lef_stops_the_generator_with_its_name(tmp_path):
    path, folder, views = stage(tmp_path, ["th22_x1"])
    (views / "lef" / "th22_x1.lef").unlink()
    with pytest.raises(generate.BlockError, match=r"missing LEF of th22_x1: .*th22_x1\.lef"):
        generate.generate("central", path, folder, views, tmp_path / "out")


def test_core_side_is_never_under_its_least_and_grows_with_area():
    assert generate.core_side(1.0) == pytest.approx(16 * generate.ROW_HEIGHT)
    large = generate.LEAST_CORE_SIDE ** 2 * generate.UTILISATION * 4
    assert generate.core_side(large) >= 2 * generate.LEAST_CORE_SIDE


def test_cell_without_a_model_gets_a_stub_with_its_area_and_pins_only(tmp_path):
    path, folder, views = stage(tmp_path, ["th22_x1", "aoi21_x1"], extra=["aoi21_x1"])
    config, _ = generate.generate("central", path, folder, views, tmp_path / "out")
    stubs = (tmp_path / "out" / "stubs.lib").read_text()
    assert "cell (aoi21_x1)" in stubs and "cell (th22_x1)" not in stubs
    assert "area : 14.5152;" in stubs and "pin (Y)" in stubs and "direction : output;" in stubs
    assert "timing" not in stubs and "function" not in stubs
    assert str(tmp_path / "out" / "stubs.lib") in config.read_text()


# --- register ring block ------------------------------------------------------

LIBRARY = ["th22_x1", "th23_x1", "th34w2_x1", "aoi222_x1", *SEQUENTIAL, "oai222_x1", "nand5_x1", "nor5_x1", "th22_x2"]


@pytest.fixture(scope="module")
def mapped_ring(tmp_path_factory):
    """The register ring mapped by Yosys against a stand-in Liberty of the library's pins."""
    from test_ring import RING, stand_in_liberty
    folder = tmp_path_factory.mktemp("ring")
    out = folder / "register_ring_mapped.v"
    circuits.map_circuit(RING, "register_ring", stand_in_liberty(folder / "cells.lib"), out, folder / "work")
    return out


def ring_block(tmp_path, mapped_ring, ring=None):
    tmp_path.mkdir(parents=True, exist_ok=True)
    path, folder, views = stage(tmp_path, LIBRARY, library=LIBRARY[1:])
    return generate.generate("library", path, folder, views, tmp_path / "out", ring or mapped_ring)


def test_ring_block_holds_every_library_cell_and_the_ring_as_mapped(tmp_path, mapped_ring):
    _, block = ring_block(tmp_path, mapped_ring)
    assert block.name == "ring_library"
    verilog = (tmp_path / "out" / "ring_library.v").read_text()
    used = {cell for cell, _, _ in circuits.instances(verilog)}
    assert len(LIBRARY) == 12 and set(LIBRARY) <= used
    # the ring's gates keep their names and cells, and no generic gate is left
    ring = {name: cell for cell, name, _ in circuits.instances(mapped_ring.read_text())}
    instances = {name: cell for cell, name, _ in block.instances}
    assert all(instances[name] == cell for name, cell in ring.items())
    assert not used & {"th22", "th22r", "th22s", "th23", "th33", "th34w2", "th24comp", "aoi222"}
    # the ring's ports are the block's, for the ring testbench
    assert block.inputs[0] == "rst"
    assert block.outputs[:8] == [f"r{index}_{rail}" for index in range(4) for rail in "ft"]


def test_cells_the_ring_uses_are_not_hung_and_the_others_twice(tmp_path, mapped_ring):
    _, block = ring_block(tmp_path, mapped_ring)
    hung = [cell for cell, name, _ in block.instances if name.startswith("u_") and name.endswith(("_0", "_1"))]
    for name in LIBRARY:
        assert hung.count(name) == (0 if name in ("th22r_x1", "th22s_x1") else 2), name


def test_ring_loops_are_broken_at_every_request_and_at_register_0(tmp_path, mapped_ring):
    ring_block(tmp_path, mapped_ring)
    sdc = (tmp_path / "out" / "constraint.sdc").read_text()
    requests = re.findall(r"set_disable_timing -from B -to Y \[get_cells (u_r\d_[ft])\]", sdc)
    assert sorted(requests) == sorted(f"u_r{index}_{rail}" for index in range(4) for rail in "ft")
    data = re.findall(r"set_disable_timing -from A -to Y \[get_cells (\S+)\]", sdc)
    assert data == ["u_r0_f", "u_r0_t"]


def test_ring_without_a_register_0_or_with_a_loop_left_fails(tmp_path, mapped_ring):
    renamed = tmp_path / "renamed.v"
    renamed.write_text(mapped_ring.read_text().replace("u_r0_", "u_rz_"))
    with pytest.raises(generate.BlockError, match=r"no register gate named u_r0_\*"):
        ring_block(tmp_path / "a", mapped_ring, renamed)
    looped = tmp_path / "looped.v"
    text = mapped_ring.read_text().replace("endmodule", "  wire l0;\n  wire l1;\n"
                                           "  sg13g2_inv_1 u_l0 (.A(l1), .Y(l0));\n"
                                           "  sg13g2_inv_1 u_l1 (.A(l0), .Y(l1));\nendmodule")
    looped.write_text(text)
    with pytest.raises(generate.BlockError, match="a loop is left unbroken in ring_library: l0 -> l1 -> l0"):
        ring_block(tmp_path / "b", mapped_ring, looped)


def test_ring_netlist_with_other_statements_fails(tmp_path, mapped_ring):
    assigned = tmp_path / "assigned.v"
    assigned.write_text(mapped_ring.read_text().replace("endmodule", "  assign r0_f = rst;\nendmodule"))
    with pytest.raises(generate.BlockError, match="cannot read 'assign r0_f = rst'"):
        generate.read_ring(assigned)
    with pytest.raises(generate.BlockError, match="missing mapped ring"):
        generate.read_ring(tmp_path / "none.v")


# --- instances kept by the flow -----------------------------------------------

KEPT = ROOT / "tests" / "cases" / "block"


def test_final_netlist_that_keeps_every_instance_passes():
    findings, wanted, routed = kept.compare(KEPT / "generated.v", KEPT / "final_kept.v")
    assert findings == [] and wanted == 3 and routed == 5


def test_removed_or_swapped_instance_fails_with_its_name():
    findings, _, _ = kept.compare(KEPT / "generated.v", KEPT / "final_missing.v")
    assert findings == [f"u_back0 (sg13g2_inv_1) is not in {KEPT / 'final_missing.v'}"]
    findings, _, _ = kept.compare(KEPT / "generated.v", KEPT / "final_swapped.v")
    assert findings == [f"u_back0 is sg13g2_inv_2 in {KEPT / 'final_swapped.v'}, not sg13g2_inv_1"]
    assert kept.main([str(KEPT / "generated.v"), str(KEPT / "final_missing.v")]) == 1


def test_missing_or_garbled_final_netlist_fails(tmp_path):
    with pytest.raises(kept.KeptError, match="no such netlist"):
        kept.compare(KEPT / "generated.v", tmp_path / "6_final.v")
    with pytest.raises(kept.KeptError, match="no cell instance"):
        kept.compare(KEPT / "generated.v", KEPT / "final_garbled.v")
    assert kept.main([str(KEPT / "generated.v"), str(KEPT / "final_garbled.v")]) == 1
