# ==============================================================================
# test_netlist.py                 tests of the cell netlist reader
# ==============================================================================

from pathlib import Path

import pytest

from cellsynth.netlist import NetlistError, read

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlist"


def test_th22_reads():
    cell = read(ROOT / "cells" / "th22_x1.spice")
    assert cell.name == "th22_x1"
    assert cell.ports == ["A", "B", "Y", "VDD", "VSS"]
    assert len(cell.devices) == 12
    first = cell.devices[0]
    assert (first.name, first.kind, first.drain, first.gate, first.source, first.bulk) == \
        ("XMN1", "nmos", "z", "A", "sn", "VSS")
    assert (first.w, first.l, first.line) == (0.52, 0.13, 7)
    assert cell.function_ports == ["A", "B", "Y"]
    assert cell.inputs == ["A", "B"]
    assert cell.outputs == ["Y"]


def test_continuation_and_units():
    cell = read(CASES / "continued.spice")
    assert [(device.name, device.w, device.l, device.line) for device in cell.devices] == \
        [("XMN1", 0.74, 0.13, 5), ("XMP1", 1.12, 0.13, 7)]


@pytest.mark.parametrize("name, line, phrase", [
    ("unknown_model.spice",  6, "not a kit MOS"),
    ("not_mos.spice",        7, "instance of 'inv_x1'"),
    ("bare_mos.spice",       5, "unknown device"),
    ("multiplier.spice",     7, "m=2"),
    ("unused_port.spice",    5, "missing port B"),
    ("missing_vss.spice",    4, "missing port VSS"),
    ("missing_subckt.spice", 4, "missing .subckt"),
    ("missing_ends.spice",   6, "missing .ends"),
    ("garbled_number.spice", 6, "garbled number"),
    ("nmos_bulk.spice",      5, "must be VSS"),
    ("pmos_bulk.spice",      6, "must be VDD"),
    ("duplicate_name.spice", 7, "duplicate device name"),
])
def test_malformed_netlist_stops(name, line, phrase):
    with pytest.raises(NetlistError) as error:
        read(CASES / name)
    message = str(error.value)
    assert message.startswith(f"{CASES / name}:{line}: ")
    assert phrase in message


def test_missing_file_stops():
    with pytest.raises(NetlistError, match="cannot read netlist"):
        read(CASES / "absent.spice")
