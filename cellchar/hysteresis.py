# ==============================================================================
# hysteresis.py                     hold-error bench of the threshold gates
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from cellchar import function, liberty, liberty_parser
from cellsynth import netlist

ROOT  = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# times in ps
HOLD   = 1_000_000_000
REST   = 10_000_000
EDGE   = 100
SETTLE = 100_000
STEP   = 1_000_000

NULL, DATA = 0, 1
LEVEL_NAMES = {NULL: "NULL", DATA: "DATA"}

# Disturbance of each held state: ten times the cell's worst state leakage in
# the slow Liberty, rounded up to 0.1 nA (th22_x1: 810.8 pW at 1.08 V, 0.75 nA,
# so 7.6 nA).  A hold network holds the internal node against it by far; the
# reset PMOS off current alone (0.40 nA at the slow corner) cannot.
SLOW_LIBERTY = ROOT / "lib" / "blueprint_gates_slow_1p08V_125C.lib"
DISTURB_TIMES = 10


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class State:
    vector: dict              # input name to 0 or 1
    start:  int               # ps, start of its input edge
    end:    int               # ps, start of the next edge
    holds:  int = None        # output level that must hold, or None for NULL and DATA

    @property
    def window(self):
        """Measured span: from settling after the input edge to the next edge."""
        return self.start + EDGE + SETTLE, self.end


# --- stimulus -----------------------------------------------------------------

def states(cell, data_sets=None, null_sets=None, hold=HOLD, rest=REST):
    """NULL, each partial DATA set and back, DATA, each partial NULL set and back.

    data_sets and null_sets default to the function table's partial sets.
    """
    data_sets = cell.partial_data() if data_sets is None else data_sets
    null_sets = cell.partial_null() if null_sets is None else null_sets
    null, data = cell.origin(NULL), cell.origin(DATA)
    if cell.next_state(null, DATA) != NULL or cell.next_state(data, NULL) != DATA:
        raise BenchError(f"{cell.name}: all inputs low must reset and all inputs high must set, "
                         "with any override pin inactive")
    if not data_sets and not null_sets:
        raise BenchError(f"{cell.name}: no partial input set, so the gate has no state to hold")

    sequence = [(null, rest, None)]
    for vector in data_sets:
        sequence += [(vector, hold, NULL), (null, rest, None)]
    sequence.append((data, rest, None))
    for vector in null_sets:
        sequence += [(vector, hold, DATA), (data, rest, None)]

    timed, time = [], 0
    for vector, duration, holds in sequence:
        timed.append(State(dict(vector), time, time + duration, holds))
        time += duration
    return timed


def microseconds(picoseconds):
    whole, part = divmod(picoseconds, 1_000_000)
    text = f"{whole}.{part:06d}".rstrip("0").rstrip(".")
    return f"{text}u"


def pwl(steps, name):
    """PWL source of one input over (vector, start in ps) steps, each edge EDGE ps long."""
    points = [f"0 {level(steps[0][0][name])}"]
    for (before, _), (after, start) in zip(steps, steps[1:]):
        if before[name] != after[name]:
            points.append(f"{microseconds(start)} {level(before[name])}")
            points.append(f"{microseconds(start + EDGE)} {level(after[name])}")
    return f"pwl({' '.join(points)})"


def driven(cell, cells, steps):
    """The cell's instance and a PWL source on each of its inputs."""
    return [instance(cell, cells)] + [f"V{cell.name}_{name.lower()} {node(cell.name, name)} 0 {pwl(steps, name)}"
                                      for name in cell.inputs]


def level(bit):
    return "{vdd}" if bit else "0"


def describe(vector):
    return " ".join(f"{name}={bit}" for name, bit in vector.items())


# --- cells --------------------------------------------------------------------

def node(cell_name, port):
    return f"{cell_name}_{port.lower()}"


def instance(cell, cells):
    """Instance line in the netlist's own port order."""
    drawn = netlist.read(Path(cells) / f"{cell.name}.spice")
    if drawn.name != cell.name:
        raise BenchError(f"{drawn.path}: holds .subckt {drawn.name}, expected {cell.name}")
    if set(drawn.function_ports) != set(cell.ports):
        raise BenchError(f"{cell.name}: netlist ports {' '.join(drawn.function_ports)} differ from the "
                         f"function table's {' '.join(cell.ports)}")
    nets = {netlist.POWER: "vdd", netlist.GROUND: "0"}
    return f"X{cell.name} {' '.join(nets.get(port) or node(cell.name, port) for port in drawn.ports)} {cell.name}"


def internal_node(cell, cells):
    """The net that drives the gates of the output devices: the node a hold network keeps."""
    drawn = netlist.read(Path(cells) / f"{cell.name}.spice")
    supplies = {netlist.POWER, netlist.GROUND}
    gates = {device.gate for device in drawn.devices
             if cell.output in (device.drain, device.source) and not {device.drain, device.source} <= supplies}
    if len(gates) != 1:
        raise BenchError(f"{cell.name}: the devices on {cell.output} have gates {' '.join(sorted(gates)) or 'none'}, "
                         "not one internal node")
    return gates.pop()


# --- disturbance --------------------------------------------------------------

def worst_leakage_na(library, name):
    """Worst state leakage current of one cell in nA: the largest leakage_power value over nom_voltage."""
    cell = library.only("cell", name)
    if cell is None:
        raise BenchError(f"{library.where}: no cell {name}, so its hold disturbance is unknown")
    unit = library.value("leakage_power_unit")
    if unit != "1pW":
        raise BenchError(f"{library.where}:{library.line}: leakage_power_unit is {unit!r}, not \"1pW\"")
    try:
        voltage = float(library.value("nom_voltage"))
    except (TypeError, ValueError):
        raise BenchError(f"{library.where}:{library.line}: no nom_voltage that is a number") from None
    values = []
    for group in cell.subgroups("leakage_power"):
        try:
            values.append(float(group.value("value")))
        except (TypeError, ValueError):
            raise BenchError(f"{library.where}:{group.line}: leakage_power of {name} has no value that is a "
                             "number") from None
    if not values:
        raise BenchError(f"{library.where}:{cell.line}: cell {name} has no leakage_power state")
    # pW over V is pA
    return max(values) / voltage / 1000


def disturbance_na(worst_na):
    """DISTURB_TIMES the worst leakage, rounded up to 0.1 nA."""
    return math.ceil(round(DISTURB_TIMES * worst_na * 10, 6)) / 10


def disturbances(names, liberty=SLOW_LIBERTY):
    """Disturbance of each cell in nA, read from the slow Liberty."""
    try:
        library = liberty_parser.read(liberty)
    except liberty_parser.LibertyError as error:
        raise BenchError(str(error)) from None
    return {name: disturbance_na(worst_leakage_na(library, name)) for name in names}


def current(nano):
    return f"{nano:g}n"


def disturbance(timed, nano):
    """Current out of the internal node: pulled down while it is held high (NULL), pushed up while held low."""
    points = ["0 0"]
    for state in timed:
        if state.holds is None:
            continue
        value = current(nano) if state.holds == NULL else current(-nano)
        points += [f"{microseconds(state.start + EDGE)} 0", f"{microseconds(state.start + 2 * EDGE)} {value}",
                   f"{microseconds(state.end)} {value}", f"{microseconds(state.end + EDGE)} 0"]
    return f"pwl({' '.join(points)})"


def section(cell, timed, cells, nano):
    rule = f"* --- {cell.name} " + "-" * (73 - len(cell.name))
    inner = internal_node(cell, cells)
    lines = [rule, "", f"* {'held state':<16} {'from (us)':>10} {'to (us)':>11}   must hold   out of {inner}"]
    for state in timed:
        if state.holds is not None:
            start, end = state.window
            pulled = f"{nano:g} nA" if state.holds == NULL else f"{-nano:g} nA"
            lines.append(f"* {describe(state.vector):<16} {microseconds(start)[:-1]:>10} {microseconds(end)[:-1]:>11}"
                         f"   {LEVEL_NAMES[state.holds]:<9}   {pulled}")
    lines.append("")
    lines += driven(cell, cells, [(state.vector, state.start) for state in timed])
    # the source reaches into the instance by its flattened node name
    lines.append(f"I{cell.name}_{inner.lower()} x{cell.name.lower()}.{inner.lower()} 0 {disturbance(timed, nano)}")
    return lines


def spans(timed, holds):
    windows = [state.window for state in timed if state.holds == holds]
    return " or ".join(f"(time ge {microseconds(start)} and time le {microseconds(end)})" for start, end in windows)


def measures(cell, timed):
    """Control lines that leave CELL_hold_error, a fraction of VDD."""
    name = cell.name
    output = node(name, cell.output)
    lines = [f"* {name}"]
    terms = []

    # Samples outside the windows are moved 10 VDD away, so they never set the extreme.
    if any(state.holds == NULL for state in timed):
        lines.append(f"let {name}_null = {spans(timed, NULL)}")
        lines.append(f"let {name}_high = vecmax(v({output}) - (1 - {name}_null) * 10 * supply)")
        terms.append(f"{name}_high / supply")
    if any(state.holds == DATA for state in timed):
        lines.append(f"let {name}_data = {spans(timed, DATA)}")
        lines.append(f"let {name}_low = vecmin(v({output}) + (1 - {name}_data) * 10 * supply)")
        terms.append(f"(supply - {name}_low) / supply")
    lines.append(f"let {name}_hold_error = {terms[0]}")
    for term in terms[1:]:
        lines.append(f"if {term} gt {name}_hold_error")
        lines.append(f"  let {name}_hold_error = {term}")
        lines.append("end")
    lines.append(f'echo "{name}_hold_error = $&{name}_hold_error"')
    return lines


# --- deck ---------------------------------------------------------------------

def deck(schedules, cells=CELLS, liberty=SLOW_LIBERTY, name="hysteresis.sp"):
    """Deck text for a list of (cell, timed states), all in one transient."""
    if not schedules:
        raise BenchError("no threshold gate in the function table")
    # every netlist is read before the Liberty, so a missing netlist is named first
    for cell, _ in schedules:
        internal_node(cell, cells)
    pulls = disturbances([cell.name for cell, _ in schedules], liberty)
    stop = max(timed[-1].end for _, timed in schedules)
    lines = [
        "hysteresis bench of the threshold gates",
        "* " + "=" * 78,
        f"* {name:<32} hold error of every threshold gate",
        "* " + "=" * 78,
        "* Generated by cellchar/hysteresis.py from the cell function table. Edit the",
        "* generator and run it again rather than editing this deck.",
        "*",
        "* Each gate goes from NULL through every partial DATA set and from DATA through",
        "* every partial NULL set, with NULL or DATA again between sets. The figure",
        "* CELL_hold_error is the worst drift of Y from the level it must hold, as a",
        "* fraction of VDD, after the settling time that follows each input edge.",
        "*",
        "* In each held state a current is drawn from the internal node while it is",
        "* held high, and driven into it while it is held low: ten times the cell's",
        "* worst state leakage in the slow Liberty, rounded up to 0.1 nA, so a cell",
        "* whose node is held only by leakage loses its state. Each section gives it.",
        "",
        "* Gear integration is used because the trapezoidal rule rings by about 0.1 mV",
        "* from point to point at the 1 us step, far above the drift being measured.",
        ".option method=gear",
        "",
        "VDD vdd 0 {vdd}",
        "",
    ]
    for cell, timed in schedules:
        lines += section(cell, timed, cells, pulls[cell.name])
        lines.append("")
    lines += [
        "* " + "-" * 78,
        "",
        ".control",
        f"tran {microseconds(STEP)} {microseconds(stop)} 0 {microseconds(STEP)}",
        "let supply = vecmax(v(vdd))",
    ]
    for cell, timed in schedules:
        lines += measures(cell, timed)
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def threshold_gates(table=function.TABLE, names=None):
    """Threshold gates of the table, or of the named cells; a name the table lacks stops the bench."""
    table_cells = function.load(table)
    if names:
        unknown = [name for name in names if name not in table_cells]
        if unknown:
            raise BenchError(f"{table}: no cell {', '.join(unknown)} in the function table")
        table_cells = {name: table_cells[name] for name in names}
    gates = [cell for cell in table_cells.values() if cell.holds]
    if not gates:
        raise BenchError(f"{table}: no threshold gate in the function table")
    return gates


def bench(table=function.TABLE, cells=CELLS, liberty=SLOW_LIBERTY, names=None, name="hysteresis.sp"):
    return deck([(cell, states(cell)) for cell in threshold_gates(table, names)], cells, liberty, name)


# --- command line -------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="cellchar.hysteresis")
    parser.add_argument("--out", required=True, help="deck to write")
    parser.add_argument("--table", default=str(function.TABLE), help="cell function table")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the cell netlists")
    parser.add_argument("--liberty", default=str(SLOW_LIBERTY), help="slow Liberty that gives each cell's leakage")
    parser.add_argument("--stage", help="the threshold gates of this stage's sign-off list")
    parser.add_argument("names", nargs="*", help="cells whose threshold gates the bench holds (default: every one)")
    arguments = parser.parse_args(argv)
    try:
        names = arguments.names + (liberty.stage_cells(arguments.stage) if arguments.stage else [])
        text = bench(Path(arguments.table), Path(arguments.cells), Path(arguments.liberty), names,
                     Path(arguments.out).name)
    except (function.FunctionError, netlist.NetlistError, liberty_parser.LibertyError, liberty.LibertyError,
            BenchError) as error:
        print(f"cellchar.hysteresis: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
