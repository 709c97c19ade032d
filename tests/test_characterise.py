# ==============================================================================
# test_characterise.py              characteriser runs, failures and cross-checks
# ==============================================================================

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from cellchar import characterise, function, measure

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "th22_x1.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


@pytest.fixture(scope="module")
def setting():
    corner = characterise.corners()["typ_1p20V_25C"]
    grid = characterise.kit_grid(KIT, corner.name)
    return corner, grid, function.cell("th22_x1")


def middle_point(grid):
    row, column = grid.middle()
    return [(grid.slews[row], grid.loads[column])]


def require_ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


# --- corners and grid -------------------------------------------------------------

def test_corners_come_from_the_limits_file():
    found = characterise.corners()
    assert found["slow_1p08V_125C"].process == "ss"
    assert found["slow_1p08V_125C"].vdd == pytest.approx(1.08)
    assert found["typ_1p20V_25C"].temp == pytest.approx(25)


def test_limits_file_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(characterise.CharacterisationError):
        characterise.corners(path)


def test_corner_without_a_process_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(characterise.CharacterisationError, match="process"):
        characterise.corners(path)


def test_kit_grid_is_seven_by_seven(setting):
    _, grid, _ = setting
    assert len(grid.slews) == 7 and len(grid.loads) == 7
    assert grid.slews[0] == pytest.approx(0.0186) and grid.loads[-1] == pytest.approx(0.3)
    assert (grid.input_threshold, grid.slew_lower, grid.slew_upper) == (0.5, 0.2, 0.8)
    assert grid.middle() == (3, 3)


def test_kept_grid_keeps_the_ends_and_the_middle(setting):
    _, grid, _ = setting
    kept = characterise.subset(grid)
    assert kept.slews == pytest.approx([0.0186, 0.0966, 0.3294, 1.263, 2.5074])
    assert kept.loads == pytest.approx([0.001, 0.0234, 0.0648, 0.18, 0.3])
    row, column = kept.middle()
    assert (kept.slews[row], kept.loads[column]) == (grid.slews[3], grid.loads[3])
    assert characterise.subset(grid, None) is grid


@pytest.mark.parametrize("kept", [(0, 1, 3, 5, 7), (1, 0, 3), (0, 3, 3, 6), (0,)])
def test_kept_points_off_the_axis_or_out_of_order_fail(setting, kept):
    _, grid, _ = setting
    with pytest.raises(characterise.CharacterisationError, match="not rising indices"):
        characterise.subset(grid, kept)


def test_grid_of_a_missing_kit_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="no Liberty"):
        characterise.kit_grid(tmp_path / "nokit", "typ_1p20V_25C")


def test_ramp_length_follows_the_slew_thresholds(setting):
    _, grid, _ = setting
    assert characterise.ramp_seconds(0.3, grid) == pytest.approx(0.5e-9)


# --- ngspice set-up -------------------------------------------------------------

def test_every_spiceinit_and_the_signoff_runs_use_one_thread():
    inits = [path for path in ROOT.rglob(".spiceinit") if "build" not in path.parts]
    assert inits
    for path in inits:
        assert re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", path.read_text(), re.MULTILINE), path
    configuration = tomllib.loads((ROOT / "signoff" / "gates.toml").read_text())
    assert "set num_threads=1" in configuration["spice"]["init"]


def test_deck_without_one_thread_is_refused(tmp_path, monkeypatch):
    init = tmp_path / ".spiceinit"
    init.write_text("* two threads by default\n")
    monkeypatch.setattr(characterise, "SPICEINIT", init)
    with pytest.raises(characterise.CharacterisationError, match="num_threads"):
        characterise.run_deck(tmp_path / "run", "* empty\n.end\n")


def test_ngspice_error_fails_the_run(tmp_path):
    require_ngspice()
    deck = "* unknown subcircuit\nX1 a b nokit_cell\nV1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(characterise.CharacterisationError):
        characterise.run_deck(tmp_path / "run", deck)


@pytest.mark.parametrize("log", ["", "leakage power 1e-10\nleakage power 2e-10\n", "leakage power abc\n",
                                 "leakage power\n"])
def test_unparsed_leakage_output_fails(log):
    with pytest.raises(characterise.CharacterisationError):
        characterise.parse_leakage(log, "run")


def test_missing_extracted_netlist_fails(setting, tmp_path):
    corner, grid, cell = setting
    with pytest.raises(characterise.CharacterisationError, match="extracted netlist"):
        characterise.characterise([cell], corner, tmp_path, grid, tmp_path / "work", 1)


def test_waveform_without_its_columns_fails(setting, tmp_path):
    corner, grid, _ = setting
    path = tmp_path / "point0.txt"
    path.write_text(" time v(a) v(y)\n 0 0 0\n 1e-9 1.2 1.2\n")
    with pytest.raises(characterise.CharacterisationError, match="no column"):
        characterise.measure_point(path, "A", "Y", corner.vdd, grid, "rise", "rise", 0.001, True)


# --- states -----------------------------------------------------------------------

def test_passive_edges_of_th22(setting):
    _, _, cell = setting
    rising = characterise.passive_states(cell, "A", "rise")
    assert [(vector, held) for _, vector, held in rising] == [({"B": 0, "A": 0}, 0), ({"B": 1, "A": 0}, 1)]


def test_leakage_states_of_th22(setting):
    _, _, cell = setting
    states = characterise.leakage_states(cell)
    assert len(states) == 6
    assert ({"A": 1, "B": 0}, 0) in states and ({"A": 1, "B": 0}, 1) in states


# --- second simulations -----------------------------------------------------------

def cycle_deck(corner, load):
    """NULL, B up, A up (Y rises), B down, A down (Y falls), each edge 50 ps and 5 ns apart."""
    vdd = corner.vdd
    return f"""* th22_x1 full cycle energy
.lib cornerMOSlv.lib mos_{corner.process}
.include {SCHEMATIC}
.temp {corner.temp:g}
VDD vdd 0 {vdd}
VB b 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0)
VA a 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
X1 a b y vdd 0 th22_x1
CL y 0 {load:g}
.control
tran 1p 25n
meas tran charge integ i(VDD) from=2n to=25n
let energy = -{vdd} * charge
echo "cycle $&energy"
quit
.endc
.end
"""


def test_energy_of_a_cycle_against_the_characterised_events(setting, tmp_path):
    """The supply energy of a settled cycle, less the load's C V squared, equals the four events summed."""
    require_ngspice()
    corner, grid, cell = setting
    load = 0.0648
    points = [(0.03, load)]     # the cycle's 50 ps edges, in 20 to 80 % slew
    events = [("A", "rise", "rise", {"A": 0, "B": 1}, 0, True),
              ("A", "fall", "fall", {"A": 1, "B": 0}, 1, True),
              ("B", "rise", "fall", {"A": 0, "B": 0}, 0, False),
              ("B", "fall", "rise", {"A": 1, "B": 1}, 1, False)]
    total = 0.0
    for pin, input_edge, output_edge, vector, start, switching in events:
        job = characterise.Job(f"{pin}_{input_edge}", "table" if switching else "passive", cell,
                               dict.fromkeys(cell.inputs, start), vector, pin, input_edge, output_edge, points)
        total += characterise.run_job(job, corner, SCHEMATIC, grid, tmp_path)["points"][0]["energy"]
    log = characterise.run_deck(tmp_path / "cycle", cycle_deck(corner, load * 1e-12))
    cycle = float(re.search(r"^cycle\s+(\S+)", log, re.MULTILINE).group(1))
    internal = cycle - load * 1e-12 * corner.vdd ** 2
    assert internal > 0
    print(f"events {total:.4e} J, cycle {internal:.4e} J")
    assert total == pytest.approx(internal, rel=0.1)


def test_leakage_against_a_settled_transient(setting, tmp_path):
    """The held DATA state A=1 B=0 by .op with a nodeset, and at the end of a transient that reaches it."""
    require_ngspice()
    corner, grid, cell = setting
    job = characterise.Job("leakage", "leakage", cell, {"A": 1, "B": 0}, {"A": 1, "B": 0}, state=1)
    operating = characterise.run_job(job, corner, SCHEMATIC, grid, tmp_path)["power"]
    vdd = corner.vdd
    deck = f"""* th22_x1 held DATA by transient
.lib cornerMOSlv.lib mos_{corner.process}
.include {SCHEMATIC}
.temp {corner.temp:g}
VDD vdd 0 {vdd}
VA a 0 pwl(0 0 1n 0 1.05n {vdd})
VB b 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
X1 a b y vdd 0 th22_x1
.control
tran 10p 200n
let power = -(v(vdd) * i(VDD) + v(a) * i(VA) + v(b) * i(VB))
meas tran settled find power at=199n
meas tran level find v(y) at=199n
echo "held $&settled $&level"
quit
.endc
.end
"""
    log = characterise.run_deck(tmp_path / "transient", deck)
    settled, level = (float(value) for value in re.search(r"^held\s+(\S+)\s+(\S+)", log, re.MULTILINE).groups())
    assert level > 0.9 * vdd
    print(f"operating point {operating:.4e} W, transient {settled:.4e} W")
    assert operating == pytest.approx(settled, rel=0.05)


def test_garbled_kit_liberty_fails_with_its_line(tmp_path):
    folder = tmp_path / Path(characterise.KIT_LIBERTY).parent
    folder.mkdir(parents=True)
    path = tmp_path / characterise.KIT_LIBERTY.format(corner="typ_1p20V_25C")
    path.write_text('library (nokit) {\n  time_unit : "1ns";\n  lu_table_template (TIMING_DELAY_7x7ds1) {\n')
    with pytest.raises(characterise.CharacterisationError, match=r":3:"):
        characterise.kit_grid(tmp_path, "typ_1p20V_25C")


def test_kit_liberty_without_the_delay_template_fails(tmp_path):
    source = (KIT / characterise.KIT_LIBERTY.format(corner="typ_1p20V_25C")).read_text()
    path = tmp_path / characterise.KIT_LIBERTY.format(corner="typ_1p20V_25C")
    path.parent.mkdir(parents=True)
    path.write_text(source.replace("TIMING_DELAY_7x7ds1", "TIMING_DELAY_other"))
    with pytest.raises(characterise.CharacterisationError, match="no lu_table_template"):
        characterise.kit_grid(tmp_path, "typ_1p20V_25C")


# --- one measured point -----------------------------------------------------------

def waveform(tmp_path, pin_edge, output_final, driver_pulse, output_edge="rise"):
    """A wrdata file: the pin ramps at 2 ns, the output follows to output_final, the driver carries a pulse."""
    vdd = 1.2
    rows = []
    for index in range(401):
        time = index * 0.025e-9
        share = min(max((time - characterise.EDGE_TIME) / 0.2e-9, 0.0), 1.0)
        pin = vdd * share if pin_edge == "rise" else vdd * (1 - share)
        late = min(max((time - characterise.EDGE_TIME - 0.1e-9) / 0.2e-9, 0.0), 1.0)
        start = 0.0 if output_edge == "rise" else vdd
        output = start + (output_final - start) * late
        driver = driver_pulse if characterise.EDGE_TIME <= time < characterise.EDGE_TIME + 0.2e-9 else 0.0
        rows.append(f" {time:.6e} {pin:.6e} {output:.6e} -1.000000e-09 {driver:.6e}")
    path = tmp_path / "point0.txt"
    path.write_text(" time v(a) v(y) i(vdd) i(va)\n" + "\n".join(rows) + "\n")
    return path


def test_edge_that_does_not_settle_at_its_rail_fails(setting, tmp_path):
    corner, grid, _ = setting
    path = waveform(tmp_path, "rise", 0.98 * corner.vdd, -1e-5)
    with pytest.raises(characterise.CharacterisationError, match="did not settle"):
        characterise.measure_point(path, "A", "Y", corner.vdd, grid, "rise", "rise", 0.001, True)
    path = waveform(tmp_path, "rise", 0.995 * corner.vdd, -1e-5)
    assert characterise.measure_point(path, "A", "Y", corner.vdd, grid, "rise", "rise", 0.001, True)["delay"] > 0


def test_held_output_just_past_a_tenth_of_vdd_fails_and_just_inside_passes(setting, tmp_path):
    corner, grid, _ = setting
    share = characterise.HOLD_SHARE
    held = waveform(tmp_path, "rise", corner.vdd * (1 - share * 1.01), -1e-5)
    with pytest.raises(characterise.CharacterisationError, match="must not move it"):
        characterise.measure_point(held, "A", "Y", corner.vdd, grid, "rise", "rise", 0.001, False)
    held = waveform(tmp_path, "rise", corner.vdd * (1 - share * 0.99), -1e-5)
    characterise.measure_point(held, "A", "Y", corner.vdd, grid, "rise", "rise", 0.001, False)


def test_input_charge_is_positive_on_both_edges_and_a_reversed_driver_shows(setting, tmp_path):
    corner, grid, _ = setting
    # a rising input draws current from its source (negative in ngspice), a falling one returns it
    rising = waveform(tmp_path, "rise", corner.vdd, -1e-5)
    rise = characterise.measure_point(rising, "A", "Y", corner.vdd, grid, "rise", "rise", 0.001, False)["charge"]
    falling = waveform(tmp_path, "fall", corner.vdd, 1e-5)
    fall = characterise.measure_point(falling, "A", "Y", corner.vdd, grid, "fall", "rise", 0.001, False)["charge"]
    assert rise == pytest.approx(2e-15, rel=0.05) and fall == pytest.approx(2e-15, rel=0.05)
    reversed_driver = waveform(tmp_path, "fall", corner.vdd, -1e-5)
    assert characterise.measure_point(reversed_driver, "A", "Y", corner.vdd, grid, "fall", "rise", 0.001,
                                      False)["charge"] < 0


# --- capacitance of a pin ---------------------------------------------------------

def test_capacitance_range_takes_least_and_greatest_in_both_orders():
    low, high = 1.0e-15, 3.0e-15
    for charges in ([low, high], [high, low]):
        entry = characterise.capacitance(charges, 1.0)
        assert entry["capacitance"] == pytest.approx(2e-3)
        assert entry["range"] == pytest.approx([1e-3, 3e-3])


# --- kit grid ---------------------------------------------------------------------

def kit_copy(tmp_path, old, new):
    source = (KIT / characterise.KIT_LIBERTY.format(corner="typ_1p20V_25C")).read_text()
    assert old in source
    path = tmp_path / characterise.KIT_LIBERTY.format(corner="typ_1p20V_25C")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(source.replace(old, new, 1))
    return tmp_path


@pytest.mark.parametrize("old, new, phrase", [
    ("input_threshold_pct_fall : 50", "input_threshold_pct_fall : 40", "differs between rise and fall"),
    ("slew_derate_from_library : 1", "slew_derate_from_library : 0.5", "slew_derate_from_library is not 1"),
    ("TIMING_DELAY_7x7ds1) {\n    variable_1 : input_net_transition;",
     "TIMING_DELAY_7x7ds1) {\n    variable_1 : related_pin_transition;", "unexpected variables"),
    ("nom_voltage : 1.2", "nom_voltage : high", "not a number"),
])
def test_kit_grid_refuses_a_liberty_it_cannot_follow(tmp_path, old, new, phrase):
    kit = kit_copy(tmp_path, old, new)
    with pytest.raises(characterise.CharacterisationError, match=phrase):
        characterise.kit_grid(kit, "typ_1p20V_25C")


def test_extracted_netlist_without_its_subckt_line_fails(tmp_path):
    path = tmp_path / "th22_x1.spice"
    path.write_text("* no subcircuit here\nX0 a b c d sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(characterise.CharacterisationError, match="no .subckt th22_x1"):
        characterise.subckt_ports(path, "th22_x1")


# --- time step --------------------------------------------------------------------

def test_step_is_never_under_its_least_and_follows_the_ramp_and_the_load():
    assert characterise.step_seconds(1e-12, 0.001) == characterise.MIN_STEP
    assert characterise.step_seconds(4e-9, 0.0) == characterise.MIN_STEP
    # a slow ramp and a light load: the load term wins
    assert characterise.step_seconds(4e-9, 0.1) == pytest.approx(characterise.MIN_STEP + 0.1e-12 * characterise.STEP_OHMS)
    # a heavy load and a quick ramp: the ramp term wins
    assert characterise.step_seconds(1e-9, 10.0) == pytest.approx(1e-9 / 40)


# --- where a run starts -----------------------------------------------------------

def test_ordinary_gate_starts_settled_in_its_side_state_and_a_threshold_gate_from_null_or_data():
    aoi = function.cell("aoi222_x1")
    vector = {"A1": 0, "A2": 1, "B1": 0, "B2": 0, "C1": 0, "C2": 0}
    assert characterise.entry_origin(aoi, 1, vector) == vector
    th22 = function.cell("th22_x1")
    assert characterise.entry_origin(th22, 1, {"A": 1, "B": 0}) == {"A": 1, "B": 1}
    assert characterise.entry_origin(th22, 0, {"A": 1, "B": 0}) == {"A": 0, "B": 0}
    # every passive state of an ordinary gate starts in its own vector
    for origin, side, _ in characterise.passive_states(aoi, "A1", "rise"):
        assert origin == side


# --- passive states taken ---------------------------------------------------------

def test_passive_states_are_spread_from_the_first_to_the_last():
    assert characterise.spread(list(range(23)), 4) == [0, 7, 15, 22]
    assert characterise.spread(list(range(5)), 4) == [0, 1, 3, 4]
    # at the count and under it every state is taken, in order
    assert characterise.spread(list(range(4)), 4) == [0, 1, 2, 3]
    assert characterise.spread(["b", "a"], 4) == ["b", "a"]
    assert characterise.spread(list(range(6)), 1) == [0]


def test_aoi222_passive_states_reach_past_the_first_four():
    states = characterise.passive_states(function.cell("aoi222_x1"), "A1", "rise")
    taken = characterise.spread(states, characterise.PASSIVE_STATES)
    assert len(states) > characterise.PASSIVE_STATES and taken[-1] == states[-1] and taken[0] == states[0]


@pytest.mark.parametrize("count", [0, -1])
def test_count_of_no_state_fails(count):
    with pytest.raises(characterise.CharacterisationError, match="leaves nothing"):
        characterise.spread([1, 2], count)
