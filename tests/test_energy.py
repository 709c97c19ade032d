# ==============================================================================
# test_energy.py                    Liberty energies against a second simulation
# ==============================================================================
#
# Every figure is taken at the middle grid point of the typical corner, on the
# netlists that signoff extracts, and simulated again by a deck of its own
# that measures with ngspice's .meas, not with the characteriser's code.  Each
# deck enters the side state that the characterisation record gives for its
# arc.  The load is charged through a 0 V source whose current is integrated,
# where the characteriser takes C times the output's rise.

import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from cellchar import characterise, liberty_parser

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "energy"
LIBERTY   = ROOT / "lib" / "blueprint_gates_typ_1p20V_25C.lib"
RECORD    = ROOT / "build" / "char" / "typ_1p20V_25C.json"
EXTRACTED = ROOT / "build" / "extracted"

VDD          = 1.2
MIDDLE_SLEW  = 0.3294       # ns, 20 to 80 %
MIDDLE_LOAD  = 0.0648       # pF
PASSIVE_LOAD = 0.001        # pF, the least of the grid, as the characteriser runs it
EDGE         = 10e-9        # after the side state, so every node has settled before leakage is taken
SIDE_TIME    = 0.1e-9
SIDE_RAMP    = 20e-12
RUN          = 12e-9

# The edge comes 10 ns after the side state is set.  At 2 ns the floating PMOS
# nodes of oai222_x1 were still charging during the leakage window, and the
# 12 ns run multiplied that current into -31 fJ for its A1 fall.
#
# The arc tolerance must lie between two figures of th22r_x1 RST.  Its two
# Liberty energies are only 4.3 % apart (13.954 and 14.580 fJ), so a swap
# changes its figure by 8.5 % against the second simulation.  Its fall_power
# already lies 4.4 % under the second simulation, because the characteriser
# stops the run once the supply current falls below 1 uA and leaves out a slow
# tail that the 12 ns window takes in.  A reversed sign moves any figure by
# twice its value.
ARC_TOLERANCE     = 0.06
PASSIVE_TOLERANCE = 0.25

# --- arcs checked -------------------------------------------------------------

# cell, related pin and Liberty table of the output's internal power
ARCS = (("th22_x1",     "A",   "rise_power"),
        ("th22_x1",     "A",   "fall_power"),
        ("th22r_x1",    "RST", "fall_power"),
        ("th22s_x1",    "SET", "rise_power"),
        ("th24comp_x1", "A",   "rise_power"),
        ("oai222_x1",   "A1",  "rise_power"),
        ("oai222_x1",   "A1",  "fall_power"),
        ("th22_x2",     "A",   "rise_power"))
PASSIVE = (("th22_x1", "A", "rise_power"),
           ("th22_x1", "A", "fall_power"))
# pins that force the output, low in both origins
OVERRIDES = {"th22r_x1": "RST", "th22s_x1": "SET"}


# --- Liberty ------------------------------------------------------------------

def position(axis, value):
    """Index of value on a Liberty axis; a missing or repeated value is an error."""
    found = [index for index, point in enumerate(axis) if math.isclose(point, value, rel_tol=1e-6)]
    assert len(found) == 1, f"{value} is on the axis {axis} {len(found)} times, once expected"
    return found[0]


def table(group, kind):
    entry = group.only(kind)
    assert entry is not None, f"no {kind} in {group}"
    index_2 = entry.find("index_2")
    return (liberty_parser.numbers(entry, entry.find("index_1")[0])[0],
            liberty_parser.numbers(entry, index_2[0])[0] if index_2 else None,
            liberty_parser.numbers(entry, entry.find("values")[0]))


def liberty_energies(path=LIBERTY, arcs=ARCS, passive=PASSIVE):
    """Output internal energies and input passive energies at the middle point, in J."""
    library = liberty_parser.read(path)
    found = {}
    for name, pin, kind in arcs:
        cell = library.only("cell", name)
        assert cell is not None, f"no cell {name} in {path}"
        power = [group for group in cell.only("pin", "Y").subgroups("internal_power")
                 if group.value("related_pin") == pin]
        assert len(power) == 1, f"{name}: {len(power)} internal_power groups of Y on {pin}, one expected"
        slews, loads, values = table(power[0], kind)
        row, column = position(slews, MIDDLE_SLEW), position(loads, MIDDLE_LOAD)
        found[("arc", name, pin, kind)] = (slews[row], loads[column], values[row][column] * 1e-12)
    for name, pin, kind in passive:
        group = library.only("cell", name).only("pin", pin).only("internal_power")
        slews, _, values = table(group, kind)
        column = position(slews, MIDDLE_SLEW)
        found[("passive", name, pin, kind)] = (slews[column], None, values[0][column] * 1e-12)
    return found


# --- characterisation record --------------------------------------------------

def recorded_arc(name, pin, output_edge, path=RECORD):
    """The record's arc of that pin and output edge: input edge and the side state it was run in."""
    assert Path(path).is_file(), f"no characterisation record {path}: run make first"
    records = [record for record in json.loads(Path(path).read_text()) if record.get("cell") == name]
    assert len(records) == 1, f"{path}: {len(records)} records of {name}, one expected"
    arcs = [arc for arc in records[0]["arcs"] if arc.get("pin") == pin and arc.get("output_edge") == output_edge]
    assert len(arcs) == 1, f"{path}: {len(arcs)} arcs of {name} {pin} to Y {output_edge}, one expected"
    arc = arcs[0]
    assert arc.get("input_edge") in ("rise", "fall"), f"{path}: {name} {pin}: input edge {arc.get('input_edge')}"
    side = arc.get("side_state")
    assert isinstance(side, dict) and all(level in (0, 1) for level in side.values()), \
        f"{path}: {name} {pin}: side state {side}"
    return arc["input_edge"], side


# --- second simulation --------------------------------------------------------

def ports(name):
    return characterise.subckt_ports(EXTRACTED / f"{name}.spice", name)


def stimulus(name, pin, input_edge, output_edge, side):
    """Corners of every input: the origin, the side state at SIDE_TIME, and the pin's own edge at EDGE.

    A rising output starts from NULL and a falling one from DATA, with the
    override pin low in both, as the characteriser enters a held state.
    """
    inputs = [port for port in ports(name) if port not in ("Y", "VDD", "VSS")]
    assert set(side) == set(inputs) - {pin}, f"{name}: side state {side} does not name the inputs other than {pin}"
    start = 1 if output_edge == "fall" else 0
    before = 0 if input_edge == "rise" else 1
    up = ramp(MIDDLE_SLEW)
    waves = {}
    for port in inputs:
        origin = 0 if port == OVERRIDES.get(name) else start
        level = before if port == pin else side[port]
        points = [(0, origin), (SIDE_TIME, origin), (SIDE_TIME + SIDE_RAMP, level)]
        if port == pin:
            points += [(EDGE, before), (EDGE + up, 1 - before)]
        waves[port] = [(time, bit * VDD) for time, bit in points]
    return waves


def deck(name, waves, load_pf, end):
    nodes = {port: port.lower() for port in waves} | {"Y": "y", "VDD": "vdd", "VSS": "0"}
    sources = [f"V{port.lower()} {port.lower()} 0 pwl({' '.join(f'{time:g} {level:g}' for time, level in points)})"
               for port, points in waves.items()]
    return "\n".join([
        f"second simulation of one {name} edge",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {EXTRACTED / f'{name}.spice'}",
        ".temp 25",
        f"VDD vdd 0 {VDD}",
        *sources,
        f"Xdut {' '.join(nodes[port] for port in ports(name))} {name}",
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


def edge_energy(folder, name, waves, load_pf):
    end = EDGE + RUN
    return internal_energy(run(folder, deck(name, waves, load_pf, end)), end)


def measured(folder):
    """The figures of liberty_energies, from the second simulation."""
    found = {}
    for name, pin, kind in ARCS:
        output_edge = kind.removesuffix("_power")
        input_edge, side = recorded_arc(name, pin, output_edge)
        waves = stimulus(name, pin, input_edge, output_edge, side)
        found[("arc", name, pin, kind)] = edge_energy(folder / f"{name}_{pin}_{kind}", name, waves, MIDDLE_LOAD)

    # th22_x1 A alone, in the two held states where its edge moves no output; the Liberty gives their mean
    up = ramp(MIDDLE_SLEW)
    states = {"rise_power": ([(0, 0), (EDGE, 0), (EDGE + up, VDD)], [(0, 0)],
                             [(0, VDD), (SIDE_TIME, VDD), (SIDE_TIME + SIDE_RAMP, 0), (EDGE, 0), (EDGE + up, VDD)],
                             [(0, VDD)]),
              "fall_power": ([(0, 0), (SIDE_TIME, 0), (SIDE_TIME + SIDE_RAMP, VDD), (EDGE, VDD), (EDGE + up, 0)],
                             [(0, 0)],
                             [(0, VDD), (EDGE, VDD), (EDGE + up, 0)], [(0, VDD)])}
    for kind, (a_null, b_null, a_data, b_data) in states.items():
        from_null = edge_energy(folder / f"passive_{kind}_null", "th22_x1", {"A": a_null, "B": b_null},
                                PASSIVE_LOAD)
        from_data = edge_energy(folder / f"passive_{kind}_data", "th22_x1", {"A": a_data, "B": b_data},
                                PASSIVE_LOAD)
        found[("passive", "th22_x1", "A", kind)] = (from_null + from_data) / 2
    return found


def disagreements(liberty, simulated):
    """Figures whose Liberty value has another sign than the second simulation's, or lies outside its tolerance."""
    found = []
    for key, (_, _, value) in sorted(liberty.items()):
        other = simulated[key]
        tolerance = ARC_TOLERANCE if key[0] == "arc" else PASSIVE_TOLERANCE
        if value * other <= 0 or abs(value - other) > tolerance * abs(other):
            found.append(f"{' '.join(key)}: Liberty {value * 1e15:.3f} fJ, second simulation {other * 1e15:.3f} fJ")
    return found


# --- tests --------------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    for name in {name for name, _, _ in ARCS}:
        assert (EXTRACTED / f"{name}.spice").is_file(), f"no extracted netlist of {name}: run make first"
    return measured(tmp_path_factory.mktemp("energy"))


def test_liberty_energies_agree_with_a_second_simulation_edge_by_edge(simulated):
    assert disagreements(liberty_energies(), simulated) == []


@pytest.mark.parametrize("name, pin", sorted({(name, pin) for name, pin, _ in ARCS}))
def test_rise_and_fall_energy_swapped_in_the_liberty_is_caught(simulated, name, pin):
    kinds = [kind for other, other_pin, kind in ARCS if (other, other_pin) == (name, pin)]
    both = liberty_energies(arcs=[(name, pin, "rise_power"), (name, pin, "fall_power")], passive=())
    liberty = {}
    for kind in kinds:
        swapped = "fall_power" if kind == "rise_power" else "rise_power"
        liberty[("arc", name, pin, kind)] = both[("arc", name, pin, swapped)]
    found = disagreements(liberty, simulated)
    for kind in kinds:
        assert any(line.startswith(f"arc {name} {pin} {kind}") for line in found), found


@pytest.mark.parametrize("key", [("arc", *arc) for arc in ARCS] + [("passive", *edge) for edge in PASSIVE],
                         ids=" ".join)
def test_energy_with_its_sign_reversed_is_caught(simulated, key):
    liberty = liberty_energies()
    slew, load, value = liberty[key]
    liberty[key] = (slew, load, -value)
    assert [line for line in disagreements(liberty, simulated) if line.startswith(" ".join(key))]


def test_figure_just_outside_its_tolerance_is_a_disagreement():
    key = ("arc", "th22_x1", "A", "rise_power")
    simulated = {key: 10e-15}
    for sign in (1, -1):
        inside = {key: (MIDDLE_SLEW, MIDDLE_LOAD, 10e-15 * (1 + sign * ARC_TOLERANCE * 0.99))}
        outside = {key: (MIDDLE_SLEW, MIDDLE_LOAD, 10e-15 * (1 + sign * ARC_TOLERANCE * 1.01))}
        assert disagreements(inside, simulated) == []
        assert disagreements(outside, simulated) != []


def test_middle_point_is_found_by_value_on_either_grid():
    assert position([0.0186, 0.0966, 0.3294, 1.263, 2.5074], MIDDLE_SLEW) == 2
    assert position([0.0186, 0.0966, 0.1710, 0.3294, 0.6222, 1.263, 2.5074], MIDDLE_SLEW) == 3
    assert position([0.001, 0.0234, 0.0648, 0.18, 0.3], MIDDLE_LOAD) == 2


def test_axis_without_the_middle_point_fails():
    with pytest.raises(AssertionError, match="0 times"):
        position([0.0186, 0.0966, 0.171, 1.263, 2.5074], MIDDLE_SLEW)
    with pytest.raises(AssertionError, match="2 times"):
        position([0.0186, 0.3294, 0.3294, 1.263, 2.5074], MIDDLE_SLEW)
    with pytest.raises(AssertionError, match="0 times"):
        liberty_energies(CASES / "middle_missing.lib", arcs=[("th22_x1", "A", "rise_power")], passive=())


@pytest.mark.parametrize("case, message", [("record_no_arc.json", "0 arcs of th22r_x1 RST"),
                                           ("record_garbled_side.json", "side state")])
def test_record_without_the_arc_or_with_a_garbled_side_state_fails(case, message):
    with pytest.raises(AssertionError, match=message):
        recorded_arc("th22r_x1", "RST", "fall", CASES / case)


def test_override_arcs_start_from_their_origin_with_the_override_low():
    reset = stimulus("th22r_x1", "RST", "rise", "fall", {"A": 0, "B": 1})
    assert [reset[port][0][1] for port in ("A", "B", "RST")] == [VDD, VDD, 0]
    assert [reset[port][2][1] for port in ("A", "B", "RST")] == [0, VDD, 0]
    assert reset["RST"][-1] == (EDGE + ramp(MIDDLE_SLEW), VDD)
    preset = stimulus("th22s_x1", "SET", "rise", "rise", {"A": 1, "B": 0})
    assert [preset[port][0][1] for port in ("A", "B", "SET")] == [0, 0, 0]
    assert [preset[port][2][1] for port in ("A", "B", "SET")] == [VDD, 0, 0]


def test_side_state_naming_other_pins_fails():
    with pytest.raises(AssertionError, match="does not name the inputs"):
        stimulus("th22r_x1", "RST", "rise", "fall", {"A": 1, "C": 1})
