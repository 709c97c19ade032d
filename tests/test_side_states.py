# ==============================================================================
# test_side_states.py               chosen side state against a second simulation
# ==============================================================================
#
# Where more than one side state lets an input move the output, the
# characteriser takes the slowest for the table.  Each side state of the arcs
# below is simulated again at the middle grid point by a deck of its own,
# measured with ngspice's .meas, and the chosen one must be the slowest.  The
# closest pair lies 0.5 % apart (th22r_x1 RST from A=1 B=1 and from A=0 B=1,
# 0.4139 against 0.4118 ns in the run that wrote this test), so the test tells
# the order of close figures; every deck is deterministic.

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from cellchar import characterise

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "energy"
EXTRACTED = ROOT / "build" / "extracted"
RECORD    = ROOT / "build" / "char" / "typ_1p20V_25C.json"

VDD       = 1.2
SLEW_NS   = 0.3294          # middle of the kit's grid, 20 to 80 %
LOAD_PF   = 0.0648
EDGE      = 2e-9
SIDE_TIME = 0.1e-9
SIDE_RAMP = 20e-12

# --- arcs checked -------------------------------------------------------------

# cell, pin, input edge, output edge, side inputs and their states
ARCS = (("th23_x1",     "A",   "rise", "rise", ("B", "C"),      ((1, 0), (0, 1))),
        ("th22r_x1",    "RST", "rise", "fall", ("A", "B"),      ((0, 1), (1, 0), (1, 1))),
        ("th22s_x1",    "SET", "rise", "rise", ("A", "B"),      ((0, 0), (0, 1), (1, 0))),
        ("th24comp_x1", "A",   "rise", "rise", ("B", "C", "D"), ((0, 0, 1), (0, 1, 0), (0, 1, 1))),
        ("oai222_x1",   "A1",  "rise", "fall", ("A2", "B1", "B2", "C1", "C2"),
         tuple((0, *b, *c) for b in ((0, 1), (1, 0), (1, 1)) for c in ((0, 1), (1, 0), (1, 1)))),
        ("th22_x2",     "A",   "rise", "rise", ("B",),          ((1,),)))
# pins that force the output, low in both origins
OVERRIDES = {"th22r_x1": "RST", "th22s_x1": "SET"}


# --- second simulation --------------------------------------------------------

def ports(name):
    return characterise.subckt_ports(EXTRACTED / f"{name}.spice", name)


def deck(name, pin, input_edge, output_edge, side):
    start = 1 if output_edge == "fall" else 0
    before = 0 if input_edge == "rise" else 1
    ramp = SLEW_NS * 1e-9 / 0.6
    inputs = [port for port in ports(name) if port not in ("Y", "VDD", "VSS")]
    assert set(side) == set(inputs) - {pin}, f"{name}: side state {side} does not name the inputs other than {pin}"
    lines = [f"second simulation of one {name} side state", ".lib cornerMOSlv.lib mos_tt",
             f".include {EXTRACTED / f'{name}.spice'}", ".temp 25", f"VDD vdd 0 {VDD}"]
    for port in inputs:
        origin = 0 if port == OVERRIDES.get(name) else start
        level = before if port == pin else side[port]
        points = [(0, origin), (SIDE_TIME, origin), (SIDE_TIME + SIDE_RAMP, level)]
        if port == pin:
            points += [(EDGE, before), (EDGE + ramp, 1 - before)]
        corners = " ".join(f"{time:g} {bit * VDD:g}" for time, bit in points)
        lines.append(f"V{port.lower()} {port.lower()} 0 pwl({corners})")
    nodes = {port: port.lower() for port in inputs} | {"Y": "y", "VDD": "vdd", "VSS": "0"}
    lines += [f"Xdut {' '.join(nodes[port] for port in ports(name))} {name}", f"CL y 0 {LOAD_PF}p",
              ".tran 1p 8n",
              f".meas tran tpd trig v({pin.lower()}) val={VDD / 2} td={EDGE:g} {input_edge}=1"
              f" targ v(y) val={VDD / 2} td={EDGE:g} {output_edge}=1",
              ".end", ""]
    return "\n".join(lines)


def delay(folder, text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches" / ".spiceinit", folder / ".spiceinit")
    (folder / "side.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "side.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    for line in done.stdout.splitlines():
        fields = line.replace("=", " = ").split()
        if fields[:2] == ["tpd", "="]:
            return float(fields[2])
    raise AssertionError(f"no tpd in {done.stdout}")


def slowest_taken(chosen, others):
    """Whether the chosen side state's delay is at least every other's."""
    return all(chosen >= other for other in others)


# --- characterisation record --------------------------------------------------

def chosen_side(name, pin, output_edge, names, count, path=RECORD):
    """Side state the characteriser took for that arc, as levels in the order of names."""
    assert Path(path).is_file(), f"no characterisation record {path}: run make first"
    records = [record for record in json.loads(Path(path).read_text()) if record.get("cell") == name]
    assert len(records) == 1, f"{path}: {len(records)} records of {name}, one expected"
    arcs = [arc for arc in records[0]["arcs"] if arc.get("pin") == pin and arc.get("output_edge") == output_edge]
    assert len(arcs) == 1, f"{path}: {len(arcs)} arcs of {name} {pin} to Y {output_edge}, one expected"
    assert arcs[0].get("side_states_tried") == count, \
        f"{path}: {name} {pin}: {arcs[0].get('side_states_tried')} side states tried, {count} expected"
    side = arcs[0].get("side_state")
    assert isinstance(side, dict) and set(side) == set(names) and all(level in (0, 1) for level in side.values()), \
        f"{path}: {name} {pin}: side state {side}"
    return tuple(side[input_name] for input_name in names)


# --- tests --------------------------------------------------------------------

@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    folder = tmp_path_factory.mktemp("side")
    found = {}
    for name, pin, input_edge, output_edge, names, states in ARCS:
        assert (EXTRACTED / f"{name}.spice").is_file(), f"no extracted netlist of {name}: run make first"
        for state in states:
            text = deck(name, pin, input_edge, output_edge, dict(zip(names, state)))
            found[name, pin, state] = delay(folder / f"{name}_{pin}_{''.join(map(str, state))}", text)
    return found


@pytest.mark.parametrize("name, pin, input_edge, output_edge, names, states", ARCS, ids=[arc[0] for arc in ARCS])
def test_characteriser_took_the_slowest_side_state(delays, name, pin, input_edge, output_edge, names, states):
    chosen = chosen_side(name, pin, output_edge, names, len(states))
    assert chosen in states, f"{name} {pin}: chosen side state {chosen} is none of {states}"
    others = [delays[name, pin, state] for state in states if state != chosen]
    assert slowest_taken(delays[name, pin, chosen], others), \
        {state: delays[name, pin, state] for state in states}


def test_faster_side_state_taken_is_caught_in_any_order():
    assert slowest_taken(3.0e-10, [1.0e-10, 2.0e-10]) and slowest_taken(3.0e-10, [2.0e-10, 1.0e-10])
    assert not slowest_taken(2.0e-10, [3.0e-10, 1.0e-10]) and not slowest_taken(2.0e-10, [1.0e-10, 3.0e-10])
    assert not slowest_taken(1.0e-10, [2.0e-10])
    assert slowest_taken(1.0e-10, [1.0e-10])


@pytest.mark.parametrize("case, message", [("record_no_arc.json", "0 arcs of th22r_x1 RST"),
                                           ("record_two_tried.json", "2 side states tried, 3 expected"),
                                           ("record_garbled_side.json", "side state")])
def test_record_without_the_arc_or_with_another_count_or_a_garbled_side_state_fails(case, message):
    with pytest.raises(AssertionError, match=message):
        chosen_side("th22r_x1", "RST", "fall", ("A", "B"), 3, CASES / case)
