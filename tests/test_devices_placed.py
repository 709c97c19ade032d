# ==============================================================================
# test_devices_placed.py            devices the rule table can and cannot place
# ==============================================================================

from pathlib import Path

import pytest

from cellsynth import __main__ as synth
from cellsynth import layout, netlist, rules, template

ROOT = Path(__file__).resolve().parent.parent
TABLE = rules.load_table(ROOT / "tech" / "sg13g2_rules.json")
TEMPLATE = template.load_template(ROOT / "tech" / "row_template.json")


def inverter(nmos_w=0.74, nmos_l=0.13, pmos_w=1.12, pmos_l=0.13, name="inv_t1"):
    return netlist.parse(f".subckt {name} A Y VDD VSS\n"
                         f"XMN1 Y A VSS VSS sg13_lv_nmos w={nmos_w}u l={nmos_l}u\n"
                         f"XMP1 Y A VDD VDD sg13_lv_pmos w={pmos_w}u l={pmos_l}u\n"
                         ".ends\n")


# --- lengths ------------------------------------------------------------------

def test_length_5_nm_under_gat_a_is_refused_with_its_name_and_gat_a_is_placed():
    assert layout.device_problems(inverter(nmos_l=0.13), TABLE, TEMPLATE) == []
    found = layout.device_problems(inverter(nmos_l=0.125), TABLE, TEMPLATE)
    assert found == ["XMN1: length 0.125 um is under Gat.a (0.13 um)"]


def test_length_off_the_5_nm_grid_is_refused():
    found = layout.device_problems(inverter(pmos_l=0.132), TABLE, TEMPLATE)
    assert found == ["XMP1: length 0.132 um is off the 5 nm manufacturing grid"]


# --- widths -------------------------------------------------------------------

def test_width_under_a_straight_contact_is_refused_and_at_it_is_placed():
    assert layout.device_problems(inverter(nmos_w=0.30), TABLE, TEMPLATE) == []
    found = layout.device_problems(inverter(nmos_w=0.295), TABLE, TEMPLATE)
    assert len(found) == 1 and found[0].startswith("XMN1: width 0.295 um is under 0.3 um")


def test_width_over_its_half_of_the_row_is_refused_on_either_side():
    nmos, pmos = layout.widest_devices(TABLE, layout.row_from_template(TEMPLATE))
    assert (nmos, pmos) == (960, 1240)
    assert layout.device_problems(inverter(nmos_w=0.96, pmos_w=1.24), TABLE, TEMPLATE) == []
    found = layout.device_problems(inverter(nmos_w=0.965, pmos_w=1.245), TABLE, TEMPLATE)
    assert [entry.split(":")[0] for entry in found] == ["XMN1", "XMP1"]
    assert "the widest NMOS" in found[0] and "the widest PMOS" in found[1]


def test_cell_with_a_device_it_cannot_place_stops_before_anything_is_drawn(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    text = (ROOT / "tests" / "cases" / "corpus" / "inv_x1.spice").read_text()
    (cells / "inv_x1.spice").write_text(text.replace("l=0.13u", "l=0.125u", 1))
    with pytest.raises(layout.LayoutError, match=r"inv_x1: devices the rule table cannot place: XM\w+: length 0.125"):
        synth.build_cell("inv_x1", TABLE, TEMPLATE, tmp_path / "out", cells)
    assert not (tmp_path / "out" / "devices").exists()
