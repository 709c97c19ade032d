# ==============================================================================
# budget.py                         characterisation time against its budget
# ==============================================================================

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from cellchar import function, liberty_parser

# Arcs of stages 1 to 3, each at both corners, as the plan's budget counts them
# for its 15-minute characterisation line.  The function table holds only the
# cells drawn so far, so the figure is the plan's and is not derived here.
PLAN_ARCS = 86
BUDGET_SECONDS = 15 * 60
BEGIN = "<!-- make bench: characterisation -->"
END = "<!-- end of make bench -->"
BLOCK_BEGIN = "<!-- make bench: routed block -->"
BLOCK_END = "<!-- end of make bench: routed block -->"
GRID_BEGIN = "<!-- make bench: characterisation grid -->"
GRID_END = "<!-- end of make bench: characterisation grid -->"
# plan's budget lines in minutes, and how many routed blocks stages 1 to 3 run
CI_MINUTES = 60
BLOCK_MINUTES = 8
BLOCKS = 3
OTHER_LINES = {"install and unit tests": 3, "synthesise and extract every cell": 3, "synthesis survey": 5,
               "characterise every cell at two corners": 15, "studies": 3,
               "three sign-off runs with faults": 20, "raised-spacing run": 2}

# grid comparison
GRID_CELL = "th22r_x1"
AGREEMENT = 0.002           # ns; a smaller difference counts as agreement
TABLES = {"rise": {"delay": "cell_rise", "transition": "rise_transition", "energy": "rise_power"},
          "fall": {"delay": "cell_fall", "transition": "fall_transition", "energy": "fall_power"}}


class BudgetError(RuntimeError):
    pass


# --- time ---------------------------------------------------------------------

def projection(seconds, arcs, library_arcs=PLAN_ARCS):
    """Seconds for the library's arcs at the measured time per arc, both corners included."""
    if arcs <= 0:
        raise BudgetError("no arc was measured")
    if seconds <= 0:
        raise BudgetError(f"a measured time of {seconds} s is not a time")
    return seconds / arcs * library_arcs


def verdict(projected, budget=BUDGET_SECONDS):
    return "within" if projected <= budget else "over"


def grid_words(slews, loads):
    return (f"{len(slews)} by {len(loads)} grid (slews {', '.join(f'{value:g}' for value in slews)} ns, "
            f"loads {', '.join(f'{value:g}' for value in loads)} pF)")


def section(rows, arcs, projected, command, commit, cores, grid):
    lines = [BEGIN,
             f"The characterisation of the cells below was timed by `{command}` on {cores} cores, at commit "
             f"{commit}, on {datetime.date.today().isoformat()}, on the {grid_words(*grid)} that the characteriser "
             "writes by default. The times are given in the following table.",
             "",
             "| corner | cells | arcs | wall time (s) |",
             "|---|---|---|---|"]
    for corner, cells, count, seconds in rows:
        lines.append(f"| {corner} | {', '.join(cells)} | {count} | {seconds:.1f} |")
    total = sum(row[3] for row in rows)
    state = verdict(projected)
    lines += ["",
              f"At {total / arcs:.2f} s an arc over both corners, the plan's {PLAN_ARCS} arcs of stages 1 to 3 project "
              f"to {projected / 60:.1f} min, {state} the 15-minute line. The projection scales the measured cells "
              "by their arc count alone, so cells with more side states or partial input sets than these may "
              "take longer an arc.",
              END]
    if state == "over":
        lines.insert(-1, "")
        lines.insert(-1, "The projection is over its line, and signoff/pending carries the row "
                         "blueprint:budget:characterisation.")
    return "\n".join(lines)


def block_projection(seconds):
    """Minutes of the three blocks at the measured time, and the CI total with every other line at its budget."""
    if seconds <= 0:
        raise BudgetError(f"a measured time of {seconds} s is not a time")
    blocks = BLOCKS * seconds / 60
    return blocks, blocks + sum(OTHER_LINES.values())


def block_section(seconds, command, commit, cores, stage="central stage"):
    blocks, total = block_projection(seconds)
    lines = [BLOCK_BEGIN,
             f"The routed block of the {stage} was timed by `{command}` on {cores} cores, at commit {commit}, "
             f"on {datetime.date.today().isoformat()}: {seconds:.0f} s from the generator to the copied final "
             "database and GDS.",
             "",
             f"Three blocks at that time take {blocks:.1f} min, {verdict(blocks * 60, BLOCK_MINUTES * 60)} the "
             f"{BLOCK_MINUTES}-minute line. With every other line of the plan's budget at its full value "
             f"({sum(OTHER_LINES.values())} min), CI for stages 1 to 3 projects to {total:.1f} min, "
             f"{verdict(total, CI_MINUTES)} the {CI_MINUTES}-minute limit. The later blocks hold more cells than "
             "this one, so they may take longer.",
             BLOCK_END]
    return "\n".join(lines)


def replace_section(text, new, begin=BEGIN, end=END):
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.DOTALL)
    if len(pattern.findall(text)) != 1:
        raise BudgetError(f"the budget document must hold exactly one section from {begin}")
    return pattern.sub(lambda _: new, text)


# --- Liberty tables -----------------------------------------------------------

@dataclass
class Table:
    slews:  list
    loads:  list
    values: list          # rows by slew, columns by load


@dataclass
class Miss:
    error:        float   # relative, 0 where the difference is under AGREEMENT
    arc:          tuple   # (pin, output edge)
    table:        str
    slew:         float
    load:         float
    simulated:    float
    interpolated: float


def read_library(path):
    try:
        return liberty_parser.read(path)
    except liberty_parser.LibertyError as error:
        raise BudgetError(str(error)) from None


def axes(group, where):
    """index_1, index_2 and, if the group has them, the values of a Liberty table or template."""
    found = {}
    for key in ("index_1", "index_2", "values"):
        attributes = [attribute for attribute in group.find(key) if attribute.complex]
        if len(attributes) > 1 or (key != "values" and not attributes):
            raise BudgetError(f"{where}: {group} has {len(attributes)} {key}, one expected")
        if attributes:
            try:
                found[key] = liberty_parser.numbers(group, attributes[0])
            except liberty_parser.LibertyError as error:
                raise BudgetError(str(error)) from None
    slews, loads = found["index_1"], found["index_2"]
    if len(slews) != 1 or len(loads) != 1 or len(slews[0]) < 2 or len(loads[0]) < 2:
        raise BudgetError(f"{where}: {group} has no two-point axes")
    return slews[0], loads[0], found.get("values")


def library_grid(library):
    """Slews and loads of the library's one delay template."""
    templates = [group for group in library.subgroups("lu_table_template")
                 if group.name.startswith("TIMING_DELAY_")]
    if len(templates) != 1:
        raise BudgetError(f"{library.where}: {len(templates)} delay templates, one expected")
    slews, loads, _ = axes(templates[0], library.where)
    return slews, loads


def read_table(group, kind, where):
    try:
        found = group.only(kind)
    except liberty_parser.LibertyError as error:
        raise BudgetError(str(error)) from None
    if found is None:
        raise BudgetError(f"{where}: no {kind} table")
    slews, loads, values = axes(found, f"{where} {kind}")
    if values is None or len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise BudgetError(f"{where}: {kind} is not {len(slews)} by {len(loads)}")
    return Table(slews, loads, values)


def arc_tables(library, cell_name, arcs):
    """Delay, transition and energy tables of each (pin, output edge) arc of the cell."""
    where = f"{library.where}: {cell_name}"
    if library.value("time_unit") != "1ns":
        raise BudgetError(f"{library.where}: time unit {library.value('time_unit')}, not 1ns")
    try:
        cell = library.only("cell", cell_name)
    except liberty_parser.LibertyError as error:
        raise BudgetError(str(error)) from None
    if cell is None:
        raise BudgetError(f"{library.where}: no cell {cell_name}")
    outputs = [pin for pin in cell.subgroups("pin") if pin.value("direction") == "output"]
    if len(outputs) != 1:
        raise BudgetError(f"{where} has {len(outputs)} output pins, one expected")
    output = outputs[0]

    groups = {}
    for kind in ("timing", "internal_power"):
        for group in output.subgroups(kind):
            key = (kind, group.value("related_pin"))
            if key in groups:
                raise BudgetError(f"{where}: a second {kind} group of pin {key[1]}")
            groups[key] = group

    found = {}
    for pin, edge in arcs:
        found[(pin, edge)] = {}
        for quantity, kind in TABLES[edge].items():
            group = groups.get(("internal_power" if quantity == "energy" else "timing", pin))
            if group is None:
                raise BudgetError(f"{where}: no {kind} table from pin {pin}")
            found[(pin, edge)][quantity] = read_table(group, kind, f"{where} {pin} to {output.name}")
    return found


# --- grid comparison ----------------------------------------------------------

def position(axis, value, what):
    found = [index for index, point in enumerate(axis) if math.isclose(point, value, rel_tol=1e-6)]
    if len(found) != 1:
        raise BudgetError(f"{what}: {value:g} is not a point of the axis {', '.join(f'{x:g}' for x in axis)}")
    return found[0]


def on_axis(axis, value):
    return any(math.isclose(point, value, rel_tol=1e-6) for point in axis)


def value_at(table, slew, load, what):
    return table.values[position(table.slews, slew, what)][position(table.loads, load, what)]


def bracket(axis, value):
    """Lower index of the axis interval that holds value, and the fraction across it; the end intervals extend
    past the axis as OpenSTA's do."""
    index = 0
    while index < len(axis) - 2 and value >= axis[index + 1]:
        index += 1
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def interpolate(table, slew, load):
    """The table at a slew and load, linear in each index."""
    row, across = bracket(table.slews, slew)
    column, down = bracket(table.loads, load)
    values = table.values
    return ((1 - across) * (1 - down) * values[row][column] + across * (1 - down) * values[row + 1][column]
            + across * down * values[row + 1][column + 1] + (1 - across) * down * values[row][column + 1])


def relative_error(simulated, interpolated, floor=AGREEMENT):
    difference = abs(interpolated - simulated)
    if difference < floor:
        return 0.0
    if simulated == 0:
        raise BudgetError(f"a simulated value of 0 against {interpolated:g}")
    return difference / abs(simulated)


def middle_point(slews, loads):
    return slews[len(slews) // 2], loads[len(loads) // 2]


def middle_figures(full, kept, slew, load):
    """{arc: {quantity: (whole grid, kept grid)}} at one point of both grids."""
    found = {}
    for arc in sorted(full):
        if arc not in kept:
            raise BudgetError(f"arc {arc[0]} {arc[1]} is missing from the kept grid's tables")
        found[arc] = {quantity: (value_at(full[arc][quantity], slew, load, f"{arc[0]} {arc[1]} {quantity}, whole"),
                                 value_at(kept[arc][quantity], slew, load, f"{arc[0]} {arc[1]} {quantity}, kept"))
                      for quantity in ("delay", "transition", "energy")}
    return found


def interpolation_misses(full, kept, quantities=("delay", "transition")):
    """Every whole-grid point that the kept grid drops, in each delay and transition table, against the kept
    table interpolated there."""
    found = []
    for arc in sorted(full):
        if arc not in kept:
            raise BudgetError(f"arc {arc[0]} {arc[1]} is missing from the kept grid's tables")
        for quantity in quantities:
            whole, part = full[arc][quantity], kept[arc][quantity]
            what = f"{arc[0]} {arc[1]} {TABLES[arc[1]][quantity]}, kept grid against the whole"
            for slew in part.slews:
                position(whole.slews, slew, what)
            for load in part.loads:
                position(whole.loads, load, what)
            for row, slew in enumerate(whole.slews):
                for column, load in enumerate(whole.loads):
                    if on_axis(part.slews, slew) and on_axis(part.loads, load):
                        continue
                    simulated = whole.values[row][column]
                    interpolated = interpolate(part, slew, load)
                    found.append(Miss(relative_error(simulated, interpolated), arc, TABLES[arc[1]][quantity],
                                      slew, load, simulated, interpolated))
    if not found:
        raise BudgetError("the kept grid drops no point of the whole grid")
    return found


def worst(misses):
    """The miss of the largest error, the first of equals."""
    if not misses:
        raise BudgetError("no interpolated point to judge")
    return max(misses, key=lambda miss: miss.error)


def choice(full_projected):
    """The plan takes the kept subset once the whole grid projects over its line."""
    return "kept" if verdict(full_projected) == "over" else "whole"


# --- grid section -------------------------------------------------------------

def arc_name(arc, output):
    return f"{arc[0]} to {output} {arc[1]}"


def grid_section(cell_name, times, grids, middle, figures, misses, output, library, command, commit, cores):
    """Markdown of section 6.  times: {grid: {corner: seconds}}, grids: {grid: (slews, loads)}, figures and misses:
    {corner: middle figures or misses}, grid being "whole" or "kept"; library: seconds, arcs and side states an arc
    of the library's cells on the kept grid, and side states an arc of the compared cell."""
    arcs = len(next(iter(figures.values())))
    corners = list(times["whole"])
    whole, kept = (f"{len(grids[grid][0])} by {len(grids[grid][1])}" for grid in ("whole", "kept"))
    whole_points = len(grids["whole"][0]) * len(grids["whole"][1])
    kept_points = len(grids["kept"][0]) * len(grids["kept"][1])
    floor = f"{AGREEMENT * 1000:g} ps"

    # times
    lines = [GRID_BEGIN,
             f"{cell_name} ({arcs} arcs) was characterised by `{command}` on {cores} cores at both corners, once on "
             f"each grid, at commit {commit}, on {datetime.date.today().isoformat()}. The times are given in the "
             "following table.",
             "",
             "| grid | slews (ns) | loads (pF) | " + " | ".join(f"{corner} (s)" for corner in corners)
             + " | s an arc |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for grid, name in (("whole", whole), ("kept", kept)):
        slews, loads = grids[grid]
        seconds = [times[grid][corner] for corner in corners]
        lines.append(f"| {name} | {', '.join(f'{value:g}' for value in slews)} | "
                     f"{', '.join(f'{value:g}' for value in loads)} | "
                     + " | ".join(f"{value:.1f}" for value in seconds) + f" | {sum(seconds) / arcs:.2f} |")
    share = sum(times["kept"].values()) / sum(times["whole"].values())

    # projection
    alone = {grid: projection(sum(times[grid].values()), arcs) for grid in ("whole", "kept")}
    library_seconds, library_arcs, library_sides, cell_sides = library
    projected = {"kept": projection(library_seconds, library_arcs)}
    projected["whole"] = projected["kept"] / share
    lines += ["",
              f"The {kept} grid took {share * 100:.0f} % of the time of the {whole} grid, for {kept_points} of its "
              f"{whole_points} points. The plan's {PLAN_ARCS} arcs are projected in the following table at the time "
              f"an arc of {cell_name} alone, and at that of the {library_arcs} arcs of section 3, measured on the "
              f"{kept} grid and scaled by {cell_name}'s ratio for the {whole} grid.",
              "",
              f"| projected from | {whole} (min) | {kept} (min) |",
              "|---|---|---|",
              f"| {cell_name}, {arcs} arcs | {alone['whole'] / 60:.1f} | {alone['kept'] / 60:.1f} |",
              f"| section 3, {library_arcs} arcs | {projected['whole'] / 60:.1f} | {projected['kept'] / 60:.1f} |"]

    # middle point
    lines += ["",
              f"At the middle point of the kit's grid ({middle[0]:g} ns, {middle[1]:g} pF) the two runs gave the "
              "figures in the following table, delay and transition in ns and energy in fJ. The last column is the "
              f"largest of the three differences, relative to the {whole} run.",
              "",
              f"| corner | arc | delay {whole} | delay {kept} | transition {whole} | transition {kept} "
              f"| energy {whole} | energy {kept} | largest difference (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for arc, values in figures[corner].items():
            cells = []
            for quantity, scale, digits in (("delay", 1, 4), ("transition", 1, 4), ("energy", 1000, 3)):
                cells += [f"{value * scale:.{digits}f}" for value in values[quantity]]
            largest = max(abs(second - first) / abs(first) if first else math.inf
                          for first, second in values.values())
            lines.append(f"| {corner} | {arc_name(arc, output)} | {' | '.join(cells)} | {largest * 100:.2f} |")

    # interpolation
    lines += ["",
              f"Each delay and transition table of the {kept} run was interpolated at the "
              f"{whole_points - kept_points} points of the kit's grid that the subset drops, linear in slew and in "
              f"load as OpenSTA interpolates, and compared with the value simulated there in the {whole} run. A "
              f"difference under {floor} counts as agreement. The worst relative error of each corner and kind of "
              "table is given in the following table.",
              "",
              f"| corner | tables | points compared | points over {floor} | worst error (%) | arc | table "
              f"| slew (ns) | load (pF) | {whole} (ns) | interpolated (ns) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    overall = None
    for corner in corners:
        for quantity in ("delay", "transition"):
            kinds = {TABLES[edge][quantity] for edge in TABLES}
            picked = [miss for miss in misses[corner] if miss.table in kinds]
            found = worst(picked)
            if overall is None or found.error > overall[1].error:
                overall = (corner, found)
            over = sum(1 for miss in picked if miss.error > 0)
            lines.append(f"| {corner} | {quantity} | {len(picked)} | {over} | {found.error * 100:.1f} | "
                         f"{arc_name(found.arc, output)} | {found.table} | {found.slew:g} | {found.load:g} | "
                         f"{found.simulated:.4f} | {found.interpolated:.4f} |")

    # choice
    corner, miss = overall
    cost = (f"Between its points the {kept} tables of {cell_name} are off from simulation by up to "
            f"{miss.error * 100:.1f} % ({miss.table} of {arc_name(miss.arc, output)} at {corner}, "
            f"slew {miss.slew:g} ns, load {miss.load:g} pF, {abs(miss.interpolated - miss.simulated) * 1000:.1f} ps).")
    basis = (f"The choice is made on the {library_arcs} arcs of section 3 and not on {cell_name} alone, because "
             f"{cell_name} simulates {cell_sides:.2f} side states an arc against {library_sides:.2f} for those "
             "arcs.")
    if choice(projected["whole"]) == "kept":
        text = (f"The {whole} grid projects to {projected['whole'] / 60:.1f} min, over the 15-minute line, so the "
                f"plan's rule takes the {kept} subset, which projects to {projected['kept'] / 60:.1f} min, "
                f"{verdict(projected['kept'])} the line. The characteriser writes the subset by default. {cost}")
        if verdict(projected["kept"]) == "over":
            text += " The subset alone does not bring characterisation within its line."
    else:
        text = (f"The {whole} grid projects to {projected['whole'] / 60:.1f} min, within the 15-minute line, so the "
                f"plan's rule keeps the whole grid, and the characteriser's default of the {kept} subset must return "
                f"to it. {cost}")
    lines += ["", f"{text} {basis}", GRID_END]
    return "\n".join(lines)


# --- runs ---------------------------------------------------------------------

def measure_block(command):
    """Seconds that one shell command takes; a failure stops the bench."""
    started = time.monotonic()
    completed = subprocess.run(command, shell=True, capture_output=True, text=True)
    seconds = time.monotonic() - started
    if completed.returncode != 0:
        raise BudgetError(f"'{command}' failed: {(completed.stdout + completed.stderr).strip()[-800:]}")
    return seconds


def measure_corner(corner, cells, jobs, out, full_grid=False):
    command = [sys.executable, "-m", "cellchar.characterise", "--corner", corner, "--jobs", str(jobs),
               "--out", str(out / "lib"), "--work", str(out / "char")] + (["--full-grid"] if full_grid else []) + cells
    started = time.monotonic()
    completed = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - started
    if completed.returncode != 0:
        raise BudgetError(f"characterisation at {corner} failed: {completed.stderr.strip()}")
    return seconds


def sides(names):
    """Side states an arc over the cells' arcs."""
    arcs = [arc for name in names for arc in function.cell(name).arcs()]
    return sum(len(arc.side_states) for arc in arcs) / len(arcs)


def liberty_path(out, corner):
    return out / "lib" / f"blueprint_gates_{corner}.lib"


def compare_grids(cell, corners, jobs, out):
    """Times, grids and tables of one cell characterised on the whole grid and on the kept one."""
    arcs = sorted({(arc.pin, arc.output_edge) for arc in cell.arcs()})
    times, grids, tables = {}, {}, {}
    for grid in ("whole", "kept"):
        folder = out / grid
        times[grid] = {corner: measure_corner(corner, [cell.name], jobs, folder, grid == "whole")
                       for corner in corners}
        libraries = {corner: read_library(liberty_path(folder, corner)) for corner in corners}
        found = {tuple(map(tuple, library_grid(library))) for library in libraries.values()}
        if len(found) != 1:
            raise BudgetError(f"the corners of the {grid} grid run have different grids")
        grids[grid] = tuple(map(list, found.pop()))
        tables[grid] = {corner: arc_tables(library, cell.name, arcs) for corner, library in libraries.items()}
    middle = middle_point(*grids["whole"])
    figures = {corner: middle_figures(tables["whole"][corner], tables["kept"][corner], *middle)
               for corner in corners}
    misses = {corner: interpolation_misses(tables["whole"][corner], tables["kept"][corner]) for corner in corners}
    return times, grids, middle, figures, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cellchar.budget")
    parser.add_argument("--cells", required=True)
    parser.add_argument("--corners", default="typ_1p20V_25C slow_1p08V_125C")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/bench")
    parser.add_argument("--document", default="doc/budget.md")
    parser.add_argument("--command", default="make bench")
    parser.add_argument("--block", help="command that builds the routed block, timed as well")
    parser.add_argument("--block-name", default="central stage", help="whose block the command builds")
    parser.add_argument("--grid-cell", default=GRID_CELL, help="cell characterised on both grids")
    arguments = parser.parse_args(argv)

    try:
        cells = arguments.cells.split()
        corners = arguments.corners.split()
        out = Path(arguments.out)
        arcs = sum(len(function.cell(name).arcs()) for name in cells)
        grid_cell = function.cell(arguments.grid_cell)
        cores = len(os.sched_getaffinity(0))
        document = Path(arguments.document)
        if not document.is_file():
            raise BudgetError(f"no budget document {document}")

        # library cells on the default grid
        rows = []
        for corner in corners:
            seconds = measure_corner(corner, cells, arguments.jobs, out)
            rows.append((corner, cells, arcs, seconds))
        projected = projection(sum(row[3] for row in rows), arcs)
        grids = {tuple(map(tuple, library_grid(read_library(liberty_path(out, corner))))) for corner in corners}
        if len(grids) != 1:
            raise BudgetError("the corners of the library run have different grids")

        # one cell on both grids
        comparison = compare_grids(grid_cell, corners, arguments.jobs, out / "grid")

        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                text=True).stdout.strip() or "unknown"
        text = replace_section(document.read_text(),
                               section(rows, arcs, projected, arguments.command, commit, cores, grids.pop()))
        library = (sum(row[3] for row in rows), arcs, sides(cells), sides([grid_cell.name]))
        text = replace_section(text, grid_section(grid_cell.name, *comparison, grid_cell.output, library,
                                                  arguments.command, commit, cores), GRID_BEGIN, GRID_END)
        if arguments.block:
            block_seconds = measure_block(arguments.block)
            text = replace_section(text, block_section(block_seconds, arguments.block, commit, cores,
                                                       arguments.block_name),
                                   BLOCK_BEGIN, BLOCK_END)
        document.write_text(text)
        misses = [miss for found in comparison[-1].values() for miss in found]
    except (BudgetError, function.FunctionError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(f"{arcs} arcs in {sum(row[3] for row in rows):.1f} s; {PLAN_ARCS} arcs project to "
          f"{projected / 60:.1f} min, {verdict(projected)} the 15-minute line")
    print(f"{grid_cell.name}: worst interpolation error of the kept grid {worst(misses).error * 100:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
