# ==============================================================================
# characterise.py                   ngspice characterisation of extracted cells
# ==============================================================================

import argparse
import concurrent.futures
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from cellchar import function, liberty_parser, measure

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = ROOT / "benches" / ".spiceinit"
LIMITS = ROOT / "signoff" / "gates.limits.toml"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
HEADER_KEYS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
               "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
               "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
               "nom_process", "nom_temperature", "nom_voltage")
MODEL_LIBRARY = "cornerMOSlv.lib"
SUPPLY, GROUND = "VDD", "VSS"

# --- stimulus timing ----------------------------------------------------------

SIDE_TIME = 0.1e-9          # side inputs take their values
SIDE_RAMP = 20e-12
EDGE_TIME = 2.0e-9          # the measured edge starts
RUN_LIMIT = 60e-9           # longest transient after the edge
SETTLE_SHARE = 0.01         # output within this share of VDD of its rail
SETTLE_CURRENT = 1e-6       # supply current below this, in A
PASSIVE_SETTLE = 0.3e-9     # extra time after an input edge that moves no output
PASSIVE_CURRENT = 0.1e-6
MIN_STEP = 5e-12
STEP_OHMS = 40              # added step per farad of load, in s/F
HOLD_SHARE = 0.1            # a held output may move this share of VDD
# Points of the kit's 7 by 7 grid kept on each axis (plan sections 5.2 and 9):
# both ends, the middle and one between on each side, chosen by the largest
# interpolation error at the dropped points (Budget, section 6).
KEPT_POINTS = (0, 1, 3, 5, 6)
# Passive states simulated for each pin and edge, spread evenly over the
# enumeration from its first to its last: a six-input gate has up to 26,
# which would take thousands of runs.
PASSIVE_STATES = 4

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|timestep too small|singular matrix", re.IGNORECASE)
LEAKAGE_LINE = re.compile(r"^leakage\s+(\S+)\s+(\S+)\s*$")


class CharacterisationError(RuntimeError):
    pass


# --- corners and grid ---------------------------------------------------------

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Grid:
    slews: list               # ns, 20 to 80 % of the swing
    loads: list               # pF
    input_threshold: float
    output_threshold: float
    slew_lower: float
    slew_upper: float
    header: dict = field(default_factory=dict)
    kept: tuple = None        # indices of the kit's grid kept, or None for all

    def middle(self):
        return len(self.slews) // 2, len(self.loads) // 2


def subset(grid, kept=KEPT_POINTS):
    """The grid at the kit's indices kept, the same on both axes; None keeps every point."""
    if kept is None:
        return grid
    kept = tuple(kept)
    size = min(len(grid.slews), len(grid.loads))
    if len(kept) < 2 or list(kept) != sorted(set(kept)) or kept[0] < 0 or kept[-1] >= size:
        raise CharacterisationError(f"grid points {kept} are not rising indices of a {size}-point axis")
    return Grid([grid.slews[index] for index in kept], [grid.loads[index] for index in kept], grid.input_threshold,
                grid.output_threshold, grid.slew_lower, grid.slew_upper, dict(grid.header), kept)


def corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"no limits file at {path}")
    entries = tomllib.loads(path.read_text()).get("corner", [])
    if not entries:
        raise CharacterisationError(f"{path}: no [[corner]]")
    found = {}
    for entry in entries:
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as missing:
            raise CharacterisationError(f"{path}: a corner has no '{missing.args[0]}'") from None
    return found


def kit_grid(kit, corner_name):
    """Index grid and thresholds of the kit's own Liberty file of the same corner."""
    path = Path(kit) / KIT_LIBERTY.format(corner=corner_name)
    if not path.is_file():
        raise CharacterisationError(f"the kit has no Liberty file {path}")
    try:
        library = liberty_parser.read(path)
        header = {}
        for key in HEADER_KEYS:
            value = library.value(key)
            if value is None:
                raise CharacterisationError(f"{path}: no '{key}'")
            header[key] = float(value)
        template = library.only("lu_table_template", DELAY_TEMPLATE)
        if template is None:
            raise CharacterisationError(f"{path}: no lu_table_template {DELAY_TEMPLATE}")
        variables = (template.value("variable_1"), template.value("variable_2"))
        if variables != ("input_net_transition", "total_output_net_capacitance"):
            raise CharacterisationError(f"{path}: unexpected variables {variables} in {DELAY_TEMPLATE}")
        indices = {}
        for key in ("index_1", "index_2"):
            found = template.find(key)
            if len(found) != 1:
                raise CharacterisationError(f"{path}: {DELAY_TEMPLATE} has no single {key}")
            indices[key] = liberty_parser.numbers(template, found[0])[0]
    except ValueError:
        raise CharacterisationError(f"{path}: a header value is not a number") from None
    except liberty_parser.LibertyError as error:
        raise CharacterisationError(str(error)) from None
    for edge in ("input", "output", "slew_lower", "slew_upper"):
        prefix = edge + "_threshold_pct"
        if header[f"{prefix}_rise"] != header[f"{prefix}_fall"]:
            raise CharacterisationError(f"{path}: {prefix} differs between rise and fall")
    if header["slew_derate_from_library"] != 1.0:
        raise CharacterisationError(f"{path}: slew_derate_from_library is not 1")
    return Grid(indices["index_1"], indices["index_2"], header["input_threshold_pct_rise"] / 100,
                header["output_threshold_pct_rise"] / 100, header["slew_lower_threshold_pct_rise"] / 100,
                header["slew_upper_threshold_pct_rise"] / 100, header)


# --- decks --------------------------------------------------------------------

def subckt_ports(netlist, cell_name):
    path = Path(netlist)
    if not path.is_file():
        raise CharacterisationError(f"no extracted netlist {path}")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell_name:
            return fields[2:]
    raise CharacterisationError(f"{path}: no .subckt {cell_name}")


def ramp_seconds(slew_ns, grid):
    """Full-swing length of a straight ramp whose slew thresholds are slew_ns apart."""
    return slew_ns * 1e-9 / (grid.slew_upper - grid.slew_lower)


def header_lines(title, corner, netlist):
    return [f"* {title}",
            f"* generated by cellchar.characterise at {corner.name}",
            f".lib {MODEL_LIBRARY} mos_{corner.process}",
            f".include {Path(netlist).resolve()}",
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g} ramp=100p load=1f",
            f"VDD vdd 0 {{vdd}}",
            f"VSS vss 0 0"]


def instance_line(cell, ports):
    nodes = []
    for port in ports:
        if port == SUPPLY:
            nodes.append("vdd")
        elif port == GROUND:
            nodes.append("vss")
        else:
            nodes.append(port.lower())
    return f"Xdut {' '.join(nodes)} {cell.name}"


def source_lines(cell, origin, vector, pin):
    """Inputs start at origin, take vector at the side time, and the pin then moves by the ramp."""
    lines = []
    for name in cell.inputs:
        start = origin[name] and "{vdd}" or "0"
        level = vector[name] and "{vdd}" or "0"
        points = [f"0 {start}", f"{SIDE_TIME:g} {start}", f"{SIDE_TIME + SIDE_RAMP:g} {level}"]
        if name == pin:
            final = "0" if vector[name] else "{vdd}"
            points += [f"{EDGE_TIME:g} {level}", f"{{{EDGE_TIME:g}+ramp}} {final}"]
        lines.append(f"V{name.lower()} {name.lower()} 0 pwl({' '.join(points)})")
    return lines


def transient_deck(cell, corner, grid, netlist, ports, origin, vector, pin, output_edge, points, switching):
    """One ngspice deck that runs every grid point of one input edge, one transient each."""
    title = f"{cell.name} {pin} {'rise' if not vector[pin] else 'fall'} from {cell.describe(vector)}"
    lines = header_lines(title, corner, netlist)
    lines += source_lines(cell, origin, vector, pin)
    lines.append(instance_line(cell, ports))
    lines.append(f"CL {cell.output.lower()} 0 {{load}}")
    output = f"v({cell.output.lower()})"
    if switching:
        if output_edge == "rise":
            level = f"({output} > {(1 - SETTLE_SHARE) * corner.vdd:g})"
        else:
            level = f"({output} < {SETTLE_SHARE * corner.vdd:g})"
        lines.append(f"Bdone done 0 V = (time > {EDGE_TIME:g}+ramp) * {level}"
                     f" * (abs(i(VDD)) < {SETTLE_CURRENT:g})")
    else:
        lines.append(f"Bdone done 0 V = (time > {EDGE_TIME + PASSIVE_SETTLE:g}+ramp)"
                     f" * (abs(i(VDD)) < {PASSIVE_CURRENT:g})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for index, (slew, load) in enumerate(points):
        ramp = ramp_seconds(slew, grid)
        lines += [f"alterparam ramp={ramp:.6g}",
                  f"alterparam load={load * 1e-12:.6g}",
                  "reset",
                  "stop when v(done) > 0.5",
                  f"tran {step_seconds(ramp, load):.4g} {EDGE_TIME + RUN_LIMIT:g}",
                  f"wrdata point{index}.txt v({pin.lower()}) {output} i(VDD) i(v{pin.lower()})",
                  "destroy all",
                  "delete all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, corner, netlist, ports, vector, state):
    """One operating point with the held output level chosen by a nodeset."""
    lines = header_lines(f"{cell.name} leakage at {cell.describe(vector)} Y={state}", corner, netlist)
    for name in cell.inputs:
        lines.append(f"V{name.lower()} {name.lower()} 0 {'{vdd}' if vector[name] else '0'}")
    lines.append(instance_line(cell, ports))
    output = cell.output.lower()
    lines.append(f".nodeset v({output})={corner.vdd if state else 0:g}")

    # Static power from every source, the input drivers' gate leakage included.
    terms = ["v(vdd) * i(VDD)"] + [f"v({name.lower()}) * i(v{name.lower()})" for name in cell.inputs]
    lines += [".control", "op", f"let power = -({' + '.join(terms)})", "echo \"leakage power $&power\"",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_seconds(ramp, load_pf):
    """Largest time step, at least MIN_STEP (5 ps).

    The output can switch in a few tens of picoseconds while a slow input
    ramp is still moving, so the step follows the load as well as the ramp.
    """
    return max(MIN_STEP, min(ramp / 40, MIN_STEP + load_pf * 1e-12 * STEP_OHMS))


# --- running ngspice ----------------------------------------------------------

def run_deck(folder, deck_text, deck_name="deck.sp"):
    """Run one deck in its own folder with the project's .spiceinit; any error line fails it."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not SPICEINIT.is_file():
        raise CharacterisationError(f"no {SPICEINIT}")
    init = SPICEINIT.read_text()
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", init, re.MULTILINE):
        raise CharacterisationError(f"{SPICEINIT} does not set num_threads=1")
    (folder / ".spiceinit").write_text(init)
    (folder / deck_name).write_text(deck_text)
    if shutil.which("ngspice") is None:
        raise CharacterisationError("ngspice is not on PATH")
    completed = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    log = completed.stdout + completed.stderr
    (folder / "ngspice.out").write_text(log)
    if completed.returncode != 0:
        raise CharacterisationError(f"ngspice exited with {completed.returncode} in {folder}")
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            raise CharacterisationError(f"ngspice in {folder}: {line.strip()}")
    return log


def parse_leakage(log, folder):
    values = []
    for line in log.splitlines():
        if line.startswith("leakage"):
            match = LEAKAGE_LINE.match(line.strip())
            if not match:
                raise CharacterisationError(f"{folder}: cannot read '{line.strip()}'")
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise CharacterisationError(f"{folder}: cannot read '{line.strip()}'") from None
    if len(values) != 1:
        raise CharacterisationError(f"{folder}: {len(values)} leakage lines, one expected")
    return values[0]


# --- measuring one run --------------------------------------------------------

def measure_point(path, pin, output, vdd, grid, input_edge, output_edge, load_pf, switching):
    waves = measure.read_waveforms(path)
    for column in (f"v({pin.lower()})", f"v({output.lower()})", "i(vdd)", f"i(v{pin.lower()})"):
        if column not in waves:
            raise CharacterisationError(f"{path}: no column {column}")
    times = waves["time"]
    source = waves[f"v({pin.lower()})"]
    target = waves[f"v({output.lower()})"]
    supply = waves["i(vdd)"]
    driver = waves[f"i(v{pin.lower()})"]
    start = EDGE_TIME - 1e-12
    leakage_current = -measure.value_at(times, supply, start)
    end = times[-1]
    result = {"charge": -measure.integral(times, driver, start, end) * (1 if input_edge == "rise" else -1)}
    if switching:
        if not measure.settled(target, vdd, output_edge, SETTLE_SHARE):
            raise CharacterisationError(f"{path}: {output} did not settle at its {output_edge} rail")
        result["delay"] = measure.delay(times, source, target, vdd, input_edge, output_edge, start,
                                        grid.input_threshold)
        result["transition"] = measure.transition(times, target, vdd, output_edge, start,
                                                  grid.slew_lower, grid.slew_upper)
        result["energy"] = measure.internal_energy(times, supply, vdd, start, end, leakage_current,
                                                   load_pf * 1e-12, target)
    else:
        # output_edge names the level that the output must hold here
        level = target[-1]
        expected = vdd if output_edge == "rise" else 0.0
        if abs(level - expected) > HOLD_SHARE * vdd:
            raise CharacterisationError(f"{path}: {output} ends at {level:.3f} V on an edge that must not move it")
        result["energy"] = measure.internal_energy(times, supply, vdd, start, end, leakage_current, 0.0)
    return result


# --- jobs ---------------------------------------------------------------------

@dataclass
class Job:
    key: str
    kind: str                 # "table", "probe", "passive" or "leakage"
    cell: object
    origin: dict
    vector: dict
    pin: str = ""
    input_edge: str = ""
    output_edge: str = ""
    points: list = field(default_factory=list)
    state: int = 0


def run_job(job, corner, netlist, grid, work):
    folder = Path(work) / job.key
    ports = subckt_ports(netlist, job.cell.name)
    if job.kind == "leakage":
        log = run_deck(folder, leakage_deck(job.cell, corner, netlist, ports, job.vector, job.state))
        return {"power": parse_leakage(log, folder)}
    switching = job.kind in ("table", "probe")
    deck = transient_deck(job.cell, corner, grid, netlist, ports, job.origin, job.vector, job.pin, job.output_edge,
                          job.points, switching)
    run_deck(folder, deck)
    results = []
    for index, (slew, load) in enumerate(job.points):
        path = folder / f"point{index}.txt"
        try:
            results.append(measure_point(path, job.pin, job.cell.output, corner.vdd, grid, job.input_edge,
                                         job.output_edge, load, switching))
        except measure.MeasureError as error:
            raise CharacterisationError(f"{path}: {error}") from None
    return {"points": results}


def entry_origin(cell, state, vector):
    """Inputs at the start of a run: NULL or DATA for a threshold gate, with any override pin inactive, since its held
    level depends on how the side state is entered; the side state itself for an ordinary gate, whose output then
    starts settled."""
    return cell.origin(state) if cell.holds else dict(vector)


def passive_states(cell, pin, input_edge):
    """Side states, each with the origin it is entered from, in which the pin edge moves no output."""
    found = []
    before = 0 if input_edge == "rise" else 1
    for start in (0, 1):
        state = cell.next_state(cell.origin(start), start)
        others = [name for name in cell.inputs if name != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            vector = dict(zip(others, values), **{pin: before})
            held = cell.next_state(vector, state)
            if cell.holds and held != state:
                continue
            after = cell.next_state(dict(vector, **{pin: 1 - before}), held)
            if after == held:
                entry = (entry_origin(cell, start, vector), vector, held)
                if all(existing[1] != vector or existing[2] != held for existing in found):
                    found.append(entry)
    return found


def spread(states, count):
    """count of the states, evenly spaced from the first to the last, in their order; all where there are fewer."""
    if count < 1:
        raise CharacterisationError(f"a count of {count} states leaves nothing to simulate")
    if len(states) <= count:
        return list(states)
    if count == 1:
        return [states[0]]
    last = len(states) - 1
    return [states[(index * last + (count - 1) // 2) // (count - 1)] for index in range(count)]


def leakage_states(cell):
    """Every input vector with every output level it can hold there."""
    states = []
    for vector in cell.vectors():
        levels = {cell.next_state(vector, 0), cell.next_state(vector, 1)}
        for level in sorted(levels):
            states.append((vector, level))
    return states


def run_all(jobs, corner, netlist, grid, work, workers):
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job, corner, netlist, grid, work): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            results[job.key] = future.result()
    return results


def capacitance(charges, vdd):
    """Mean pin capacitance in pF of the charges of its edges, with the least and the greatest."""
    if not charges:
        raise CharacterisationError("no charge to take a capacitance from")
    return {"capacitance": sum(charges) / len(charges) / vdd * 1e12,
            "range": [min(charges) / vdd * 1e12, max(charges) / vdd * 1e12]}


def characterise_cell(cell, corner, netlist, grid, work, workers):
    """Every arc, passive edge and leakage state of one cell at one corner."""
    middle_slew, middle_load = grid.middle()
    middle = [(grid.slews[middle_slew], grid.loads[middle_load])]
    full = [(slew, load) for slew in grid.slews for load in grid.loads]

    # side states at the middle point
    arcs = cell.arcs()
    probes = []
    for arc in arcs:
        if len(arc.side_states) > 1:
            for index, side in enumerate(arc.side_states):
                vector = dict(side, **{arc.pin: 0 if arc.input_edge == "rise" else 1})
                probes.append(Job(f"probe_{arc.pin}_{arc.output_edge}_{index}", "probe", cell,
                                  entry_origin(cell, arc.start_state, vector), vector, arc.pin, arc.input_edge,
                                  arc.output_edge, middle))
    probe_results = run_all(probes, corner, netlist, grid, work, workers)
    chosen = {}
    for arc in arcs:
        if len(arc.side_states) == 1:
            chosen[(arc.pin, arc.output_edge)] = (arc.side_states[0], None)
            continue
        measured = []
        for index, side in enumerate(arc.side_states):
            point = probe_results[f"probe_{arc.pin}_{arc.output_edge}_{index}"]["points"][0]
            measured.append((side, point["delay"]))
        chosen[(arc.pin, arc.output_edge)] = measure.slowest(measured)

    # tables, passive edges and leakage
    jobs = []
    for arc in arcs:
        side, _ = chosen[(arc.pin, arc.output_edge)]
        vector = dict(side, **{arc.pin: 0 if arc.input_edge == "rise" else 1})
        origin = entry_origin(cell, arc.start_state, vector)
        jobs.append(Job(f"table_{arc.pin}_{arc.output_edge}", "table", cell, origin, vector, arc.pin,
                        arc.input_edge, arc.output_edge, full))
    slews_only = [(slew, grid.loads[0]) for slew in grid.slews]
    passive = {}
    for pin in cell.inputs:
        for input_edge in ("rise", "fall"):
            states = spread(passive_states(cell, pin, input_edge), PASSIVE_STATES)
            passive[(pin, input_edge)] = len(states)
            for index, (origin, vector, held) in enumerate(states):
                jobs.append(Job(f"passive_{pin}_{input_edge}_{index}", "passive", cell, origin, vector, pin,
                                input_edge, "rise" if held else "fall", slews_only))
    leakages = leakage_states(cell)
    for index, (vector, level) in enumerate(leakages):
        jobs.append(Job(f"leakage_{index}", "leakage", cell, vector, vector, state=level))
    results = run_all(jobs, corner, netlist, grid, work, workers)

    # collect
    record = {"cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "arcs": [], "pins": {}, "leakage": []}
    rows, columns = len(grid.slews), len(grid.loads)
    for arc in arcs:
        side, probe_delay = chosen[(arc.pin, arc.output_edge)]
        points = results[f"table_{arc.pin}_{arc.output_edge}"]["points"]

        def table(name, scale):
            return [[points[row * columns + column][name] * scale for column in range(columns)]
                    for row in range(rows)]

        record["arcs"].append({"pin": arc.pin, "input_edge": arc.input_edge, "output_edge": arc.output_edge,
                               "side_state": side, "side_states_tried": len(arc.side_states),
                               "delay": table("delay", 1e9), "transition": table("transition", 1e9),
                               "energy": table("energy", 1e12)})
    for pin in cell.inputs:
        entry = {}
        for input_edge in ("rise", "fall"):
            count = passive[(pin, input_edge)]
            charges, energies = [], []
            for index in range(count):
                points = results[f"passive_{pin}_{input_edge}_{index}"]["points"]
                charges.append(points[middle_slew]["charge"])
                energies.append([point["energy"] * 1e12 for point in points])
            if not count:
                # No edge of this pin leaves the output alone: take the charge from the arcs.
                for arc in arcs:
                    if arc.pin == pin and arc.input_edge == input_edge:
                        point = results[f"table_{arc.pin}_{arc.output_edge}"]["points"]
                        charges.append(point[middle_slew * columns]["charge"])
            if not charges:
                raise CharacterisationError(f"{cell.name}: no {input_edge} edge of {pin} was simulated")
            found = capacitance(charges, corner.vdd)
            entry[f"{input_edge}_capacitance"] = found["capacitance"]
            entry[f"{input_edge}_capacitance_range"] = found["range"]
            entry[f"{input_edge}_energy"] = ([sum(column) / len(column) for column in zip(*energies)]
                                             if energies else None)
        record["pins"][pin] = entry
    for index, (vector, level) in enumerate(leakages):
        power = results[f"leakage_{index}"]["power"]
        record["leakage"].append({"vector": vector, "state": level, "power": power * 1e12})
    return record


def characterise(cells, corner, netlists, grid, work, workers):
    records = []
    for cell in cells:
        netlist = Path(netlists) / f"{cell.name}.spice"
        if not netlist.is_file():
            raise CharacterisationError(f"no extracted netlist {netlist}; run signoff extract first")
        records.append(characterise_cell(cell, corner, netlist, grid, Path(work) / cell.name, workers))
    return records


# --- command line -------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cellchar.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--full-grid", action="store_true", help="every point of the kit's grid, not the kept ones")
    arguments = parser.parse_args(argv)

    from cellchar import liberty

    started = time.monotonic()
    try:
        known = corners()
        if arguments.corner not in known:
            raise CharacterisationError(f"corner {arguments.corner} is not in {LIMITS}")
        corner = known[arguments.corner]
        grid = subset(kit_grid(arguments.kit, corner.name), None if arguments.full_grid else KEPT_POINTS)
        cells = [function.cell(name) for name in arguments.cells]
        records = characterise(cells, corner, arguments.netlists, grid, Path(arguments.work) / corner.name,
                               max(1, arguments.jobs))
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        library = liberty.write(records, corner, grid, cells, arguments.lef)
        path = out / f"blueprint_gates_{corner.name}.lib"
        path.write_text(library)
        (Path(arguments.work) / f"{corner.name}.json").write_text(json.dumps(records, indent=1))
    except (CharacterisationError, measure.MeasureError, function.FunctionError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {len(records)} cells at {corner.name} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
