# ==============================================================================
# test_override.py                  tests of the override bench
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cellchar import function, override

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "override"
DECK  = ROOT / "benches" / "override.sp"
SPEC  = ROOT / "signoff" / "cells-sequential.toml"
NAMES = ["th22r_x1", "th22s_x1"]

VDD = 1.2

HEADER = f"""\
test run of the override bench
.lib cornerMOSlv.lib mos_tt
.include {ROOT / "cells" / "th22r_x1.spice"}
.include {ROOT / "cells" / "th22s_x1.spice"}
.param vdd={VDD}
.temp 25
"""

# pin, forced level; every input state of A B with the levels Y can hold there
GATES = {"th22r_x1": ("RST", 0), "th22s_x1": ("SET", 1)}
HELD  = [({"A": 0, "B": 0}, "NULL"), ({"A": 0, "B": 1}, "NULL"), ({"A": 0, "B": 1}, "DATA"),
         ({"A": 1, "B": 0}, "NULL"), ({"A": 1, "B": 0}, "DATA"), ({"A": 1, "B": 1}, "DATA")]
LEVELS = {"NULL": 0, "DATA": 1}

# a case whose held level is not the forced one
MOVING = {"th22r_x1": 4, "th22s_x1": 3}


def row_max(name):
    rows = [row for row in tomllib.loads(SPEC.read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1
    return rows[0]["max"]


# --- command line -------------------------------------------------------------

def measure_command(folder, *names, python=sys.executable):
    return subprocess.run([python, "-m", "cellchar.override", "measure", "--dir", str(folder), *names],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


# --- synthetic traces ---------------------------------------------------------

def entering(picoseconds):
    """Y straight from its held level to the forced one, inside 10 % of VDD picoseconds after the crossing."""
    return [(picoseconds / 0.9, 0.0)]


def residual(fraction):
    """Y at the forced level but for fraction of VDD, 100 ps after the crossing."""
    return [(100, fraction)]


def interpolate(points, time):
    for (start, before), (end, after) in zip(points, points[1:]):
        if start <= time <= end:
            return before if end == start else before + (time - start) / (end - start) * (after - before)
    return points[-1][1] if time > points[-1][0] else points[0][1]


def write_trace(folder, name, shapes=None, skipped=(), vdd=VDD, lost=()):
    """Trace of one cell in the deck's timing; shapes gives Y after the crossing of chosen cases.

    A shape is a list of (ps after the crossing, distance from the forced level as a fraction of VDD,
    on the side of the held level); Y holds its level up to the crossing. Cases without a shape
    settle 200 ps after the crossing, the override pin of a skipped case stays inactive, and Y of a
    lost case sits at the other level from its held one before the crossing.
    """
    pin, forced = GATES[name]
    shapes = shapes or {}
    pin_points, output_points = [(0, 0.0)], []
    for index, (_, held) in enumerate(HELD):
        start, asserted, released = index * 8_000_000, index * 8_000_000 + 4_000_000, index * 8_000_000 + 6_000_000
        away = 0.0 if LEVELS[held] == forced else 1.0
        shape = shapes.get(index, [(200, 0.0)] if away else [])
        crossing = asserted + 50
        before = 1.0 - away if index in lost else away
        output_points += [(start + 100, before), (crossing, before)]
        output_points += [(crossing + time, distance) for time, distance in shape]
        output_points.append((start + 8_000_000, shape[-1][1] if shape else away))
        if index not in skipped:
            pin_points += [(asserted, 0.0), (asserted + 100, 1.0), (released, 1.0), (released + 100, 0.0)]
    pin_points.append((48_000_000, 0.0))
    times = sorted({time for time, _ in pin_points + output_points} | {0})
    sign = -1 if forced else 1
    lines = [f" time v({name}_{pin.lower()}) v({name}_y) v(vdd)"]
    for time in times:
        output = (forced + sign * interpolate(output_points, time)) * vdd
        lines.append(f" {time * 1e-12:.15e} {interpolate(pin_points, time) * vdd:.15e} {output:.15e} {vdd:.15e}")
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / f"override_{name}.txt").write_text("\n".join(lines) + "\n")


# --- band at the stated time --------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_band_entered_just_after_the_stated_time_misses_the_row(tmp_path, name):
    write_trace(tmp_path, name, {MOVING[name]: entering(1001)})
    run = measure_command(tmp_path, name)
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    # 1 ns of a 1.001 ns ramp to the band edge leaves 1 - 0.9 / 1.001 of VDD
    assert found[f"{name}_override_error"] == pytest.approx(1 - 0.9 / 1.001, rel=1e-5)
    assert found[f"{name}_override_error"] > row_max(f"{name}_override")
    assert found[f"{name}_override_ns"] == pytest.approx(1.001, rel=1e-6)


@pytest.mark.parametrize("name", NAMES)
def test_band_entered_just_before_the_stated_time_meets_the_row(tmp_path, name):
    write_trace(tmp_path, name, {MOVING[name]: entering(999)})
    run = measure_command(tmp_path, name)
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found[f"{name}_override_error"] == pytest.approx(1 - 0.9 / 0.999, rel=1e-5)
    assert found[f"{name}_override_error"] < row_max(f"{name}_override")
    assert found[f"{name}_override_ns"] == pytest.approx(0.999, rel=1e-6)


def test_measure_runs_on_the_plain_python(tmp_path):
    python = shutil.which("python3")
    assert python, "python3 is not on PATH"
    write_trace(tmp_path, "th22r_x1", {MOVING["th22r_x1"]: entering(999)})
    run = measure_command(tmp_path, "th22r_x1", python=python)
    assert run.returncode == 0, run.stderr
    assert "th22r_x1_override_error" in figures(run.stdout)


# --- worst over the input states ----------------------------------------------

@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_worst_error_over_the_input_states(tmp_path, name, first, second):
    # case 2 holds A=0 B=1 at DATA, case 3 holds A=1 B=0 at NULL
    write_trace(tmp_path, name, {2: residual(first), 3: residual(second)})
    found = figures(measure_command(tmp_path, name).stdout)
    assert found[f"{name}_override_error"] == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("first, second", [(500, 800), (800, 500)])
def test_worst_settling_over_the_input_states(tmp_path, first, second):
    write_trace(tmp_path, "th22r_x1", {2: entering(first), 5: entering(second)})
    found = figures(measure_command(tmp_path, "th22r_x1").stdout)
    assert found["th22r_x1_override_ns"] == pytest.approx(0.8, rel=1e-6)


def test_settling_counts_from_the_last_entry_into_the_band(tmp_path):
    # in the band at 300 ps, out again from 400 to 600 ps, back in at 700 ps
    bounce = [(300, 0.1), (350, 0.05), (400, 0.1), (500, 0.2), (600, 0.1), (700, 0.0)]
    write_trace(tmp_path, "th22r_x1", {2: bounce})
    found = figures(measure_command(tmp_path, "th22r_x1").stdout)
    assert found["th22r_x1_override_ns"] == pytest.approx(0.6, rel=1e-6)


def test_band_not_reached_before_release_is_said_plainly(tmp_path):
    stuck = [(500, 0.5)]
    write_trace(tmp_path, "th22s_x1", {1: stuck, 3: stuck})
    run = measure_command(tmp_path, "th22s_x1")
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert "th22s_x1_override_ns" not in found
    assert found["th22s_x1_override_error"] == pytest.approx(0.5, rel=1e-6)
    assert re.search(r"^th22s_x1: .* in 2 of 6 cases$", run.stdout, re.MULTILINE), run.stdout


# --- missing and garbled traces -----------------------------------------------

@pytest.mark.parametrize("folder, phrase", [
    (CASES / "no_override_column", "no column v(th22r_x1_rst)"),
    (CASES / "garbled",            "override_th22r_x1.txt:3: cannot read"),
    (CASES / "short_row",          "override_th22r_x1.txt:3: 3 values for 4 columns"),
    (CASES / "absent",             "cannot read trace"),
])
def test_bad_trace_fails_naming_the_cell(folder, phrase):
    run = measure_command(folder, "th22r_x1")
    assert run.returncode != 0
    assert "th22r_x1" in run.stderr and phrase in run.stderr
    assert "th22r_x1_override_error" not in run.stdout


def test_one_bad_trace_fails_the_run_but_the_other_cell_is_printed(tmp_path):
    write_trace(tmp_path, "th22s_x1")
    run = measure_command(tmp_path, "th22r_x1", "th22s_x1")
    assert run.returncode != 0
    assert "th22r_x1: cannot read trace" in run.stderr
    assert set(figures(run.stdout)) == {"th22s_x1_override_error", "th22s_x1_override_ns"}


@pytest.mark.parametrize("skipped, count", [({5}, 5), ({0, 3}, 4)])
def test_wrong_number_of_override_edges_fails(tmp_path, skipped, count):
    write_trace(tmp_path, "th22r_x1", skipped=skipped)
    run = measure_command(tmp_path, "th22r_x1")
    assert run.returncode != 0
    assert f"th22r_x1: {count} RST edges" in run.stderr and "gives 6 cases" in run.stderr


def test_cell_missing_from_the_table_fails(tmp_path):
    write_trace(tmp_path, "th22r_x1")
    run = measure_command(tmp_path, "nocell")
    assert run.returncode != 0
    assert "nocell: not in the function table" in run.stderr


def test_trace_of_a_cell_without_an_override_pin_fails(tmp_path):
    write_trace(tmp_path, "th22r_x1")
    shutil.copy(tmp_path / "override_th22r_x1.txt", tmp_path / "override_th22_x1.txt")
    run = measure_command(tmp_path, "th22_x1")
    assert run.returncode != 0
    assert "th22_x1: no override pin" in run.stderr


def test_measure_without_a_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, "-m", "cellchar.override", "measure", "th22r_x1"], cwd=ROOT,
                         capture_output=True, text=True, timeout=60, env=environment)
    assert run.returncode != 0 and "no run folder" in run.stderr


def test_run_folder_comes_from_signoff_dir(tmp_path):
    write_trace(tmp_path, "th22r_x1")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "cellchar.override", "measure", "th22r_x1"], cwd=ROOT,
                         capture_output=True, text=True, timeout=60, env=environment)
    assert run.returncode == 0, run.stderr
    assert "th22r_x1_override_error" in figures(run.stdout)


# --- generated deck -----------------------------------------------------------

def microseconds(text):
    assert text.endswith("u"), text
    return round(float(text[:-1]) * 1_000_000)


def sources(text):
    """Input corners by node, as (ps, bit)."""
    found = {}
    for node, wave in re.findall(r"^V\S+ (\S+) 0 pwl\((.*)\)$", text, re.MULTILINE):
        values = wave.split()
        found[node] = [(0 if time == "0" else microseconds(time), {"0": 0, "{vdd}": 1}[level])
                       for time, level in zip(values[::2], values[1::2])]
    return found


def bit_at(corners, time):
    return [bit for corner, bit in corners if corner <= time][-1]


def case_rows(text, name):
    section = re.search(rf"^\* --- {name} -+$(.*?)(?=^\* ---)", text, re.MULTILINE | re.DOTALL).group(1)
    return [(dict((pair.split("=")[0], int(pair.split("=")[1])) for pair in vector.split()), held,
             microseconds(asserted + "u"), microseconds(released + "u"))
            for vector, held, asserted, released in
            re.findall(r"^\* \d+\s+(\S+=\d(?: \S+=\d)*)\s+(NULL|DATA)\s+(\S+)\s+(\S+)$", section, re.MULTILINE)]


def test_committed_deck_is_current():
    assert DECK.read_text() == override.bench(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_deck_holds_six_cases_of_each_cell(name):
    text = DECK.read_text()
    pin, _ = GATES[name]
    rows = case_rows(text, name)
    assert [(vector, held) for vector, held, _, _ in rows] == [(dict(vector, **{pin: 0}), held)
                                                               for vector, held in HELD]
    waves = sources(text)
    nodes = {port: f"{name}_{port.lower()}" for port in ("A", "B", pin)}
    for index, (vector, held, asserted, released) in enumerate(rows):
        assert (asserted, released) == (index * 8_000_000 + 4_000_000, index * 8_000_000 + 6_000_000)
        levels = {port: bit_at(waves[node], time) for port, node in nodes.items()
                  for time in [asserted - 3_000_000]}
        assert levels == {"A": LEVELS[held], "B": LEVELS[held], pin: 0}
        for time, active in ((asserted - 1_000_000, 0), (asserted + 1_000_000, 1), (released + 1_000_000, 0)):
            assert {port: bit_at(waves[node], time) for port, node in nodes.items()} == dict(vector, **{pin: active})
    for wave in (waves[node] for node in nodes.values()):
        for (start, before), (end, after) in zip(wave, wave[1:]):
            if before != after:
                assert end - start == 100
    assert re.search(rf"^C\S+ {name}_y 0 20f$", text, re.MULTILINE)
    assert re.search(rf"^wrdata override_{name}\.txt v\({name}_{pin.lower()}\) v\({name}_y\) v\(vdd\)$",
                     text, re.MULTILINE)


def test_deck_is_fed_from_the_vdd_parameter():
    text = DECK.read_text()
    assert re.search(r"^VDD vdd 0 \{vdd\}$", text, re.MULTILINE)
    assert text.splitlines()[0] == "override bench of the reset and set gates"


@pytest.mark.parametrize("names, phrase", [
    (["th22_x1"],             "th22_x1: no override pin"),
    (["th22r_x1", "th22_x1"], "th22_x1: no override pin"),
    (["nocell"],              "no cell nocell"),
])
def test_generator_stops_on_a_cell_without_an_override_pin(tmp_path, names, phrase):
    out = tmp_path / "override.sp"
    run = subprocess.run([sys.executable, "-m", "cellchar.override", "deck", "--out", str(out), *names],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert phrase in run.stderr
    assert not out.exists()


def test_origin_that_does_not_give_the_held_level_stops_the_generator(tmp_path):
    out = tmp_path / "override.sp"
    run = subprocess.run([sys.executable, "-m", "cellchar.override", "deck", "--table", str(CASES / "odd_origin.toml"),
                          "--out", str(out), "odd_x1"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "odd_x1: all inputs at 1 with RST inactive does not give Y DATA" in run.stderr
    assert not out.exists()


# --- figure against ngspice's own measure -------------------------------------

def test_figures_match_ngspice_measures_at_the_stated_time(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = DECK.read_text()
    measures, expected = [], {}
    for name, (_, forced) in GATES.items():
        for index, (_, _, asserted, _) in enumerate(case_rows(text, name)):
            # 50 ps to the middle of the 100 ps edge, then 1 ns
            at = (asserted + 1050) * 1e-12
            distance = f"v({name}_y)" if forced == 0 else f"par('v(vdd)-v({name}_y)')"
            measures.append(f".meas tran {name}_case{index} find {distance} at={at:.12g}")
            expected[name, index] = f"{name}_case{index}"
    body = text.split("\n", 1)[1].replace(".control", "\n".join(measures) + "\n.control", 1)
    shutil.copy(ROOT / "benches" / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "run.sp").write_text(HEADER + body)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    measured = {label: float(value) for label, value in
                re.findall(r"^(th22\w_x1_case\d)\s+=\s+(\S+)", run.stdout, re.MULTILINE)}
    assert len(measured) == 12, run.stdout

    printed = figures(measure_command(tmp_path, *NAMES).stdout)
    for name in NAMES:
        cases = override.figures(function.cell(name), tmp_path / f"override_{name}.txt").errors
        spice = [abs(measured[expected[name, index]]) / VDD for index in range(6)]
        assert cases == pytest.approx(spice, rel=1e-3, abs=1e-7)
        assert printed[f"{name}_override_error"] == pytest.approx(max(spice), rel=1e-3)
        # Y has left its held level here, so a swapped edge or a doubled figure stands out
        assert spice[MOVING[name]] > 1e-6


@pytest.mark.parametrize("name", NAMES)
def test_case_whose_y_lost_its_held_level_before_the_edge_stops(tmp_path, name):
    write_trace(tmp_path, name, lost=(MOVING[name],))
    run = measure_command(tmp_path, name)
    assert run.returncode == 1
    assert f"{name}: Y is at" in run.stderr and f"edge {MOVING[name] + 1}" in run.stderr
