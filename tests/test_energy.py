# ==============================================================================
# test_energy.py                    Liberty energies against a second simulation
# ==============================================================================
#
# One grid point of th22_x1 at the typical corner, on the netlist that signoff
# extracts: the internal energy of Y rising and of Y falling on an A edge, and
# the passive energy of A on both edges, each from a deck of its own that
# measures with ngspice's .meas, not with the characteriser's code.  The load
# is charged through a 0 V source whose current is integrated, where the
# characteriser takes C times the output's rise.

import shutil
import subprocess
from pathlib import Path

import pytest

from cellchar import characterise, liberty_parser

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "blueprint_gates_typ_1p20V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted" / "th22_x1.spice"
VDD = 1.2
SLEW = 3              # index of 0.3294 ns, the middle of the kit's grid
LOAD = 3              # index of 0.0648 pF
EDGE = 2e-9
RUN = 12e-9
# a swap of rise and fall differs by about half, a reversed sign by twice the value
ARC_TOLERANCE = 0.10
PASSIVE_TOLERANCE = 0.25


# --- Liberty ------------------------------------------------------------------

def table(group, kind):
    entry = group.only(kind)
    return (liberty_parser.numbers(entry, entry.find("index_1")[0])[0],
            liberty_parser.numbers(entry, entry.find("index_2")[0])[0] if entry.find("index_2") else None,
            liberty_parser.numbers(entry, entry.find("values")[0]))


def liberty_energies(path=LIBERTY):
    """Y's internal energy on A edges at the middle point, and A's passive energy at the middle slew, in J."""
    cell = liberty_parser.read(path).only("cell", "th22_x1")
    found = {}
    power = [group for group in cell.only("pin", "Y").subgroups("internal_power") if group.value("related_pin") == "A"]
    assert len(power) == 1
    for kind in ("rise_power", "fall_power"):
        slews, loads, values = table(power[0], kind)
        found[("arc", kind)] = (slews[SLEW], loads[LOAD], values[SLEW][LOAD] * 1e-12)
    passive = cell.only("pin", "A").only("internal_power")
    for kind in ("rise_power", "fall_power"):
        slews, _, values = table(passive, kind)
        found[("passive", kind)] = (slews[SLEW], None, values[0][SLEW] * 1e-12)
    return found


# --- second simulation --------------------------------------------------------

def ports():
    return characterise.subckt_ports(EXTRACTED, "th22_x1")


def deck(a_points, b_points, load_pf, end):
    nodes = {"A": "a", "B": "b", "Y": "y", "VDD": "vdd", "VSS": "0"}
    return "\n".join([
        "second simulation of one th22_x1 edge",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {EXTRACTED}",
        ".temp 25",
        f"VDD vdd 0 {VDD}",
        f"Va a 0 pwl({' '.join(f'{time:g} {level:g}' for time, level in a_points)})",
        f"Vb b 0 pwl({' '.join(f'{time:g} {level:g}' for time, level in b_points)})",
        f"Xdut {' '.join(nodes[port] for port in ports())} th22_x1",
        "Vload y yl 0",
        f"CL yl 0 {load_pf}p",
        f".tran 1p {end:g}",
        f".meas tran ileak avg i(VDD) from={EDGE - 0.4e-9:g} to={EDGE - 0.05e-9:g}",
        f".meas tran qsupply integ i(VDD) from={EDGE:g} to={end:g}",
        f".meas tran qload integ i(Vload) from={EDGE:g} to={end:g}",
        ".end", ""])


def run(folder, text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches" / ".spiceinit", folder / ".spiceinit")
    (folder / "edge.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "edge.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for line in done.stdout.splitlines():
        fields = line.replace("=", " = ").split()
        if len(fields) >= 3 and fields[0] in ("ileak", "qsupply", "qload") and fields[1] == "=":
            values[fields[0]] = float(fields[2])
    assert set(values) == {"ileak", "qsupply", "qload"}, done.stdout
    return values


def internal_energy(values, end):
    """Supply energy over the edge, less leakage and less the energy that charged the load."""
    supply = -VDD * values["qsupply"]
    leakage = -VDD * values["ileak"] * (end - EDGE)
    return supply - leakage - VDD * max(values["qload"], 0.0)


def ramp(slew_ns):
    """Full swing of a straight ramp whose 20 to 80 % slew is slew_ns."""
    return slew_ns * 1e-9 / 0.6


def edge_energy(folder, slew_ns, load_pf, a_points, b_points):
    end = EDGE + RUN
    return internal_energy(run(folder, deck(a_points, b_points, load_pf, end)), end)


def measured(tmp_path):
    """The same four figures as liberty_energies, from the second simulation."""
    liberty = liberty_energies()
    found = {}
    slew, load, _ = liberty[("arc", "rise_power")]
    up = ramp(slew)
    # Y rises: from NULL, B goes high first, then A rises
    found[("arc", "rise_power")] = edge_energy(tmp_path / "rise", slew, load, [(0, 0), (EDGE, 0), (EDGE + up, VDD)],
                                               [(0, 0), (0.1e-9, 0), (0.12e-9, VDD)])
    # Y falls: from DATA, B goes low first, then A falls
    found[("arc", "fall_power")] = edge_energy(tmp_path / "fall", slew, load,
                                               [(0, VDD), (EDGE, VDD), (EDGE + up, 0)],
                                               [(0, VDD), (0.1e-9, VDD), (0.12e-9, 0)])
    # A alone, in the two held states where its edge moves no output; the Liberty gives their mean
    slew, _, _ = liberty[("passive", "rise_power")]
    up = ramp(slew)
    light = 0.001
    from_null = edge_energy(tmp_path / "passive_rise_null", slew, light, [(0, 0), (EDGE, 0), (EDGE + up, VDD)],
                            [(0, 0)])
    from_data = edge_energy(tmp_path / "passive_rise_data", slew, light,
                            [(0, VDD), (0.1e-9, VDD), (0.12e-9, 0), (EDGE, 0), (EDGE + up, VDD)], [(0, VDD)])
    found[("passive", "rise_power")] = (from_null + from_data) / 2
    from_null = edge_energy(tmp_path / "passive_fall_null", slew, light,
                            [(0, 0), (0.1e-9, 0), (0.12e-9, VDD), (EDGE, VDD), (EDGE + up, 0)], [(0, 0)])
    from_data = edge_energy(tmp_path / "passive_fall_data", slew, light, [(0, VDD), (EDGE, VDD), (EDGE + up, 0)],
                            [(0, VDD)])
    found[("passive", "fall_power")] = (from_null + from_data) / 2
    return found


def disagreements(liberty, simulated):
    """Figures whose Liberty value has another sign than the second simulation's, or lies outside its tolerance."""
    found = []
    for key, (_, _, value) in sorted(liberty.items()):
        other = simulated[key]
        tolerance = ARC_TOLERANCE if key[0] == "arc" else PASSIVE_TOLERANCE
        if value * other <= 0 or abs(value - other) > tolerance * abs(other):
            found.append(f"{key[0]} {key[1]}: Liberty {value * 1e15:.3f} fJ, second simulation {other * 1e15:.3f} fJ")
    return found


# --- tests --------------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    assert EXTRACTED.is_file(), f"no extracted netlist {EXTRACTED}: run make first"
    return measured(tmp_path_factory.mktemp("energy"))


def test_liberty_energies_agree_with_a_second_simulation_edge_by_edge(simulated):
    assert disagreements(liberty_energies(), simulated) == []


def test_rise_and_fall_energy_swapped_in_the_liberty_is_caught(simulated):
    liberty = liberty_energies()
    rise, fall = liberty[("arc", "rise_power")], liberty[("arc", "fall_power")]
    liberty[("arc", "rise_power")], liberty[("arc", "fall_power")] = fall, rise
    found = disagreements(liberty, simulated)
    assert any(line.startswith("arc rise_power") for line in found)
    assert any(line.startswith("arc fall_power") for line in found)


def test_passive_energy_with_its_sign_reversed_is_caught_on_either_edge(simulated):
    for kind in ("rise_power", "fall_power"):
        liberty = liberty_energies()
        slew, load, value = liberty[("passive", kind)]
        liberty[("passive", kind)] = (slew, load, -value)
        assert [line for line in disagreements(liberty, simulated) if line.startswith(f"passive {kind}")]


def test_figure_just_outside_its_tolerance_is_a_disagreement():
    simulated = {("arc", "rise_power"): 10e-15}
    inside = {("arc", "rise_power"): (0.3294, 0.0648, 10e-15 * (1 + ARC_TOLERANCE * 0.99))}
    outside = {("arc", "rise_power"): (0.3294, 0.0648, 10e-15 * (1 + ARC_TOLERANCE * 1.01))}
    assert disagreements(inside, simulated) == []
    assert disagreements(outside, simulated) != []
