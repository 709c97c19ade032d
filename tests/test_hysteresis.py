# ==============================================================================
# test_hysteresis.py                tests of the hysteresis bench generator
# ==============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cellchar import function, hysteresis, liberty, liberty_parser

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "hysteresis"
STAGES = ("central", "sequential")

VDD = 1.2

HEADER = f"""\
test run of the hysteresis bench
.lib cornerMOSlv.lib mos_tt
.include {ROOT / "cells" / "th22_x1.spice"}
.param vdd={VDD}
.temp 25
"""


# --- deck reading -------------------------------------------------------------

def picoseconds(text):
    assert text.endswith("u"), text
    return round(float(text[:-1]) * 1_000_000)


def read_deck(text):
    """Input levels by node, as (time, bit) corners, and measured windows by (cell, side)."""
    sources, windows = {}, {}
    for line in text.splitlines():
        source = re.fullmatch(r"V\S+ (\S+) 0 (pwl\(.*\))", line)
        if source:
            sources[source.group(1)] = corners(source.group(2))
        mask = re.fullmatch(r"let (\w+)_(null|data) = (.*)", line)
        if mask:
            spans = re.findall(r"\(time ge (\S+) and time le (\S+)\)", mask.group(3))
            windows[mask.group(1), mask.group(2)] = [(picoseconds(start), picoseconds(end)) for start, end in spans]
    return sources, windows


def corners(text):
    values = re.fullmatch(r"pwl\((.*)\)", text).group(1).split()
    return [(0 if time == "0" else picoseconds(time), {"0": 0, "{vdd}": 1}[level])
            for time, level in zip(values[::2], values[1::2])]


def level_at(points, time):
    return [bit for corner, bit in points if corner <= time][-1]


def vector_at(sources, cell, time):
    return {name: level_at(sources[hysteresis.node(cell.name, name)], time) for name in cell.inputs}


# --- ngspice ------------------------------------------------------------------

def ngspice(folder, text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(ROOT / "benches" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert not re.search(r"^\s*error", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE), run.stdout
    return run.stdout


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return float(found[0])


# --- generated deck -----------------------------------------------------------

def stage_cells(stage):
    """Cells that the stage's sign-off run simulates."""
    return liberty.stage_cells(stage)


def deck(stage):
    return ROOT / "benches" / f"hysteresis_{stage}.sp"


@pytest.mark.parametrize("stage", STAGES)
def test_committed_deck_is_current(stage):
    assert deck(stage).read_text() == hysteresis.bench(names=stage_cells(stage), name=deck(stage).name)


@pytest.mark.parametrize("stage", STAGES)
def test_deck_holds_every_partial_set_of_each_gate_of_its_stage(stage):
    sources, windows = read_deck(deck(stage).read_text())
    gates = [cell for name, cell in function.load().items() if cell.holds and name in stage_cells(stage)]
    assert gates and {cell for cell, _ in windows} == {cell.name for cell in gates}

    for cell in gates:
        null, data = cell.origin(0), cell.origin(1)
        for side, expected, origin in (("null", cell.partial_data(), null), ("data", cell.partial_null(), data)):
            spans = windows[cell.name, side]
            assert [vector_at(sources, cell, (start + end) // 2) for start, end in spans] == expected
            for start, end in spans:
                edge = start - hysteresis.SETTLE - hysteresis.EDGE
                assert end - edge == 1_000_000_000
                assert vector_at(sources, cell, edge - 1) == origin
                assert vector_at(sources, cell, end + hysteresis.EDGE + 1) == origin


def test_transient_steps_at_most_one_microsecond():
    steps = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", deck("sequential").read_text(), re.MULTILINE)
    assert len(steps) == 1
    assert steps[0][2] == "1u"


def test_three_input_gate_visits_each_partial_set():
    cell = function.load(CASES / "th23.toml")["th23_x1"]
    timed = hysteresis.states(cell)
    held = [(state.vector, state.holds) for state in timed if state.holds is not None]
    assert held == [(vector, hysteresis.NULL) for vector in cell.partial_data()] + \
                   [(vector, hysteresis.DATA) for vector in cell.partial_null()]
    assert len(held) == 6
    steps = [(state.vector, state.start) for state in timed]
    waves = {name: corners(hysteresis.pwl(steps, name)) for name in cell.inputs}
    for state in timed:
        middle = (state.start + state.end) // 2
        assert {name: level_at(waves[name], middle) for name in cell.inputs} == state.vector


# --- bad function tables ------------------------------------------------------

@pytest.mark.parametrize("table, phrase", [
    (CASES / "absent.toml",        "no function table"),
    (CASES / "garbled.toml",       "garbled.toml"),
    (CASES / "no_threshold.toml",  "no threshold gate"),
    (CASES / "port_mismatch.toml", "differ from the function table"),
    (CASES / "no_netlist.toml",    "cannot read netlist"),
    (CASES / "odd_data.toml",      "all inputs high must set"),
])
def test_bad_table_stops_the_generator(tmp_path, table, phrase):
    out = tmp_path / "hysteresis.sp"
    run = subprocess.run([sys.executable, "-m", "cellchar.hysteresis", "--table", str(table), "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert phrase in run.stderr
    assert not out.exists()


# --- measurement --------------------------------------------------------------

HOLD = 20_000_000
REST = 10_000_000


def synthetic_run(folder, bumps):
    """Figure of th22_x1 when Y follows its held level but for bumps of (start ps, end ps, volts)."""
    cell = function.cell("th22_x1")
    timed = hysteresis.states(cell, hold=HOLD, rest=REST)
    points = []
    for state in timed:
        base = VDD if state.holds == hysteresis.DATA or state.vector == dict.fromkeys(cell.inputs, 1) else 0
        points.append((state.start + hysteresis.EDGE, base))
        points.append((state.end, base))
        for start, end, height in bumps:
            if state.start <= start < state.end:
                sign = -1 if base else 1
                points += [(start, base), (start + 1000, base + sign * height),
                           (end - 1000, base + sign * height), (end, base)]
    points.sort()
    wave = " ".join(f"{time}p {value}" for time, value in points)
    lines = ["synthetic hold error", f"VDD vdd 0 {VDD}", f"VY th22_x1_y 0 pwl(0 0 {wave})", ".control",
             f"tran 10n {timed[-1].end}p 0 10n", "let supply = vecmax(v(vdd))"]
    lines += hysteresis.measures(cell, timed) + [".endc", ".end"]
    return figure(ngspice(folder, "\n".join(lines) + "\n"), "th22_x1_hold_error")


def window(timed, index):
    return [state.window for state in timed if state.holds is not None][index]


def test_worst_side_wins_null_high(tmp_path):
    timed = hysteresis.states(function.cell("th22_x1"), hold=HOLD, rest=REST)
    (null_start, _), (data_start, _) = window(timed, 1), window(timed, 2)
    value = synthetic_run(tmp_path, [(null_start + 2_000_000, null_start + 3_000_000, 0.06),
                                     (data_start + 2_000_000, data_start + 3_000_000, 0.03)])
    assert value == pytest.approx(0.05, rel=1e-6)


def test_worst_side_wins_data_low(tmp_path):
    timed = hysteresis.states(function.cell("th22_x1"), hold=HOLD, rest=REST)
    (null_start, _), (data_start, _) = window(timed, 1), window(timed, 3)
    value = synthetic_run(tmp_path, [(null_start + 2_000_000, null_start + 3_000_000, 0.03),
                                     (data_start + 2_000_000, data_start + 3_000_000, 0.06)])
    assert value == pytest.approx(0.05, rel=1e-6)


def test_bump_just_inside_the_window_counts(tmp_path):
    timed = hysteresis.states(function.cell("th22_x1"), hold=HOLD, rest=REST)
    start, _ = window(timed, 0)
    value = synthetic_run(tmp_path, [(start + 1000, start + 500_000, 0.6)])
    assert value == pytest.approx(0.5, rel=1e-6)


def test_bump_before_settling_is_ignored(tmp_path):
    timed = hysteresis.states(function.cell("th22_x1"), hold=HOLD, rest=REST)
    start, _ = window(timed, 0)
    value = synthetic_run(tmp_path, [(start - 60_000, start - 1000, 0.6),
                                     (start + 2_000_000, start + 3_000_000, 0.012)])
    assert value == pytest.approx(0.01, rel=1e-6)


def test_bump_after_the_window_is_ignored(tmp_path):
    timed = hysteresis.states(function.cell("th22_x1"), hold=HOLD, rest=REST)
    start, end = window(timed, 2)
    value = synthetic_run(tmp_path, [(end + 1000, end + 2_000_000, 0.6),
                                     (start + 2_000_000, start + 3_000_000, 0.012)])
    assert value == pytest.approx(0.01, rel=1e-6)


# --- figure against an operating point ----------------------------------------

@pytest.mark.parametrize("vector, held", [({"A": 1, "B": 0}, hysteresis.NULL),
                                          ({"A": 0, "B": 1}, hysteresis.DATA)])
def test_held_state_matches_operating_point(tmp_path, vector, held):
    cell = function.cell("th22_x1")
    data_sets, null_sets = ([vector], []) if held == hysteresis.NULL else ([], [vector])
    timed = hysteresis.states(cell, data_sets=data_sets, null_sets=null_sets)
    bench = hysteresis.deck([(cell, timed)])
    (tmp_path / "bench").mkdir()
    value = figure(ngspice(tmp_path / "bench", HEADER + bench.split("\n", 1)[1]), "th22_x1_hold_error")

    # nodeset picks the held state
    z = VDD if held == hysteresis.NULL else 0
    inputs = "\n".join(f"V{name} {name.lower()} 0 {VDD if bit else 0}" for name, bit in vector.items())
    error = "v(y)" if held == hysteresis.NULL else "v(vdd) - v(y)"
    point = f"""{HEADER}VDD vdd 0 {VDD}
{inputs}
X1 a b y vdd 0 th22_x1
.nodeset v(x1.z)={z} v(y)={VDD - z}
.control
op
let drift = ({error}) / {VDD}
echo "drift = $&drift"
.endc
.end
"""
    (tmp_path / "point").mkdir()
    expected = figure(ngspice(tmp_path / "point", point), "drift")
    assert 0 < expected < 1e-3
    assert value == pytest.approx(expected, rel=0.01)


# --- states and disturbance ---------------------------------------------------

def test_gate_without_a_partial_input_set_fails():
    cell = function.cell("th22_x1")
    with pytest.raises(hysteresis.BenchError, match="no partial input set"):
        hysteresis.states(cell, data_sets=[], null_sets=[])


def test_internal_node_is_the_gate_net_of_the_output_devices(tmp_path):
    cell = function.cell("th22_x1")
    assert hysteresis.internal_node(cell, ROOT / "cells") == "z"
    text = (ROOT / "cells" / "th22_x1.spice").read_text()
    (tmp_path / "th22_x1.spice").write_text(text.replace("XMP6 Y z VDD", "XMP6 Y hp VDD"))
    with pytest.raises(hysteresis.BenchError, match="not one internal node"):
        hysteresis.internal_node(cell, tmp_path)


def pwl_value(text, time_ps):
    """Value of a pwl(...) current at a time, from its corner points."""
    values = re.fullmatch(r"pwl\((.*)\)", text).group(1).split()
    points = [(0 if time == "0" else picoseconds(time), value) for time, value in zip(values[::2], values[1::2])]
    return [value for corner, value in points if corner <= time_ps][-1]


def test_disturbance_pulls_a_high_node_down_and_pushes_a_low_node_up():
    cell = function.cell("th22_x1")
    timed = hysteresis.states(cell, hold=HOLD, rest=REST)
    text = hysteresis.disturbance(timed, 7.6)
    held = [state for state in timed if state.holds is not None]
    assert {state.holds for state in held} == {hysteresis.NULL, hysteresis.DATA}
    for state in held:
        middle = (state.window[0] + state.window[1]) // 2
        expected = "7.6n" if state.holds == hysteresis.NULL else "-7.6n"
        assert pwl_value(text, middle) == expected
    for state in timed:
        if state.holds is None:
            assert pwl_value(text, (state.start + 2 * hysteresis.EDGE + state.end) // 2) == "0"


def test_deck_reaches_the_internal_node_of_its_instance():
    text = deck("sequential").read_text()
    assert re.search(r"^Ith22_x1_z xth22_x1\.z 0 pwl\(", text, re.MULTILINE)
    assert re.search(r"^Ith22r_x1_z xth22r_x1\.z 0 pwl\(", text, re.MULTILINE)


# --- disturbance from the slow Liberty ----------------------------------------

def leakage_library(values, unit='"1pW"', voltage="1.08", name="th22_x1"):
    states = "".join(f"    leakage_power () {{ value : {value}; when : \"S{index}\"; }}\n"
                     for index, value in enumerate(values))
    return liberty_parser.parse(f"library (probe) {{\n  leakage_power_unit : {unit};\n  nom_voltage : {voltage};\n"
                                f"  cell ({name}) {{\n{states}  }}\n}}\n", "probe.lib")


def test_th22_disturbance_hand_value():
    # 810.772 pW / 1.08 V = 750.7 pA; ten times is 7.507 nA, rounded up to 7.6 nA
    worst = hysteresis.worst_leakage_na(leakage_library([524.126, 810.772, 429.256]), "th22_x1")
    assert worst == pytest.approx(0.7507, abs=1e-4)
    assert hysteresis.disturbance_na(worst) == 7.6
    assert hysteresis.disturbances(["th22_x1"])["th22_x1"] == 7.6


def test_disturbance_rounds_up_only_past_a_tenth():
    assert hysteresis.disturbance_na(0.75) == 7.5
    assert hysteresis.disturbance_na(0.7501) == 7.6


@pytest.mark.parametrize("values", [[100.0, 540.0], [540.0, 100.0]])
def test_worst_state_is_taken_in_either_order(values):
    assert hysteresis.worst_leakage_na(leakage_library(values), "th22_x1") == pytest.approx(0.5)


def test_every_threshold_gate_gets_its_own_disturbance_in_the_deck():
    text = deck("sequential").read_text()
    pulls = hysteresis.disturbances(["th22_x1", "th23_x1", "th34w2_x1", "th22r_x1", "th22s_x1", "th33_x1"])
    assert len(set(pulls.values())) == 6
    for name, nano in pulls.items():
        line = re.search(rf"^I{name}_\S+ x{name}\.\S+ 0 pwl\((.*)\)$", text, re.MULTILINE).group(1)
        assert {value for value in line.split()[1::2] if value != "0"} == {f"{nano:g}n", f"{-nano:g}n"}


@pytest.mark.parametrize("library, message", [
    (lambda: leakage_library([500.0], name="th23_x1"), "no cell th22_x1"),
    (lambda: leakage_library([500.0], unit='"1nW"'), "leakage_power_unit is '1nW'"),
    (lambda: leakage_library([500.0], voltage="high"), "no nom_voltage that is a number"),
    (lambda: leakage_library(["5x0"]), "probe.lib:5: leakage_power of th22_x1 has no value"),
    (lambda: leakage_library([]), "cell th22_x1 has no leakage_power state"),
])
def test_missing_or_garbled_leakage_stops_the_bench(library, message):
    with pytest.raises(hysteresis.BenchError, match=message):
        hysteresis.worst_leakage_na(library(), "th22_x1")


def test_missing_liberty_stops_the_generator(tmp_path):
    run = subprocess.run([sys.executable, "-m", "cellchar.hysteresis", "--liberty", str(tmp_path / "none.lib"),
                          "--out", str(tmp_path / "hysteresis.sp")], cwd=ROOT, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode != 0 and "cannot read Liberty file" in run.stderr
    assert not (tmp_path / "hysteresis.sp").exists()


def test_stage_option_writes_that_stage_deck_or_stops(tmp_path):
    out = tmp_path / "hysteresis_central.sp"
    assert hysteresis.main(["--stage", "central", "--out", str(out)]) == 0
    assert out.read_text() == deck("central").read_text()
    assert hysteresis.main(["--stage", "nostage", "--out", str(tmp_path / "none.sp")]) == 1
    assert not (tmp_path / "none.sp").exists()
