# ==============================================================================
# test_cells.py                     every cell netlist against its function
# ==============================================================================
#
# Each netlist of cells/ is simulated at the schematic level, typical corner,
# over every input vector entered from NULL (all inputs low) and from DATA
# (all inputs high), and its output is compared with the function table.

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cellchar import function

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
VDD = 1.2
PHASE_NS = 20


def sequence(cell):
    """(vector, expected output) phases: a start state, then one vector, for every vector from both starts."""
    phases = []
    for start in (0, 1):
        for vector in cell.vectors():
            origin = dict.fromkeys(cell.inputs, start)
            state = cell.next_state(origin, start)
            phases += [(origin, state), (vector, cell.next_state(vector, state))]
    return phases


def deck(cell, phases):
    path = CELLS / f"{cell.name}.spice"
    ports = re.search(r"^\.subckt\s+\S+\s+(.*)$", path.read_text(), re.MULTILINE).group(1).split()
    nodes = {"VDD": "vdd", "VSS": "0"}
    lines = [f"logic of {cell.name}", ".lib cornerMOSlv.lib mos_tt", f".include {path}", f"VDD vdd 0 {VDD}"]
    for pin in cell.inputs:
        points = []
        for index, (vector, _) in enumerate(phases):
            level = VDD if vector[pin] else 0
            points += [f"{index * PHASE_NS}n {level}", f"{(index + 1) * PHASE_NS - 0.1:g}n {level}"]
        lines.append(f"V{pin} {pin.lower()} 0 pwl({' '.join(points)})")
    lines.append(f"X1 {' '.join(nodes.get(port, port.lower()) for port in ports)} {cell.name}")
    lines += [f".tran 0.1n {len(phases) * PHASE_NS}n", ".control", "run"]
    output = cell.output.lower()
    lines += [f"meas tran out{index} find v({output}) at={(index + 1) * PHASE_NS - 1}n" for index in range(len(phases))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("name", sorted(function.load()))
def test_netlist_follows_its_function_from_null_and_from_data(name, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    cell = function.cell(name)
    phases = sequence(cell)
    shutil.copy(ROOT / "benches" / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "logic.sp").write_text(deck(cell, phases))
    run = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    wrong = []
    for index, (vector, expected) in enumerate(phases):
        found = re.search(rf"^out{index}\s*=\s*(\S+)", run.stdout, re.MULTILINE)
        assert found, f"no measurement out{index}"
        level = float(found.group(1))
        got = 1 if level > 0.9 * VDD else 0 if level < 0.1 * VDD else None
        if got != expected:
            wrong.append(f"{cell.describe(vector)} after {'DATA' if index >= len(phases) // 2 else 'NULL'}: "
                         f"{level:.3f} V, expected {expected}")
    assert wrong == []
