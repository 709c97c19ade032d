# ==============================================================================
# budget.py                         characterisation time against its budget
# ==============================================================================

import argparse
import datetime
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from cellchar import function

# Arcs of stages 1 to 3, each at both corners, as the plan's budget counts them
# for its 15-minute characterisation line.  The function table holds only the
# cells drawn so far, so the figure is the plan's and is not derived here.
PLAN_ARCS = 86
BUDGET_SECONDS = 15 * 60
BEGIN = "<!-- make bench: characterisation -->"
END = "<!-- end of make bench -->"
BLOCK_BEGIN = "<!-- make bench: routed block -->"
BLOCK_END = "<!-- end of make bench: routed block -->"
# plan's budget lines in minutes, and how many routed blocks stages 1 to 3 run
CI_MINUTES = 60
BLOCK_MINUTES = 8
BLOCKS = 3
OTHER_LINES = {"install and unit tests": 3, "synthesise and extract every cell": 3, "synthesis survey": 5,
               "characterise every cell at two corners": 15, "studies": 3,
               "three sign-off runs with faults": 20, "raised-spacing run": 2}


class BudgetError(RuntimeError):
    pass


def projection(seconds, arcs, library_arcs=PLAN_ARCS):
    """Seconds for the library's arcs at the measured time per arc, both corners included."""
    if arcs <= 0:
        raise BudgetError("no arc was measured")
    if seconds <= 0:
        raise BudgetError(f"a measured time of {seconds} s is not a time")
    return seconds / arcs * library_arcs


def verdict(projected, budget=BUDGET_SECONDS):
    return "within" if projected <= budget else "over"


def section(rows, arcs, projected, command, commit, cores):
    lines = [BEGIN,
             f"The characterisation of the cells below was timed by `{command}` on {cores} cores, at commit "
             f"{commit}, on {datetime.date.today().isoformat()}. The times are given in the following table.",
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


def block_section(seconds, command, commit, cores):
    blocks, total = block_projection(seconds)
    lines = [BLOCK_BEGIN,
             f"The routed block of the central stage was timed by `{command}` on {cores} cores, at commit {commit}, "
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


def measure_block(command):
    """Seconds that one shell command takes; a failure stops the bench."""
    started = time.monotonic()
    completed = subprocess.run(command, shell=True, capture_output=True, text=True)
    seconds = time.monotonic() - started
    if completed.returncode != 0:
        raise BudgetError(f"'{command}' failed: {(completed.stdout + completed.stderr).strip()[-800:]}")
    return seconds


def measure_corner(corner, cells, jobs, out):
    command = [sys.executable, "-m", "cellchar.characterise", "--corner", corner, "--jobs", str(jobs),
               "--out", str(out / "lib"), "--work", str(out / "char")] + cells
    started = time.monotonic()
    completed = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - started
    if completed.returncode != 0:
        raise BudgetError(f"characterisation at {corner} failed: {completed.stderr.strip()}")
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cellchar.budget")
    parser.add_argument("--cells", required=True)
    parser.add_argument("--corners", default="typ_1p20V_25C slow_1p08V_125C")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/bench")
    parser.add_argument("--document", default="doc/budget.md")
    parser.add_argument("--command", default="make bench")
    parser.add_argument("--block", help="command that builds the routed block, timed as well")
    arguments = parser.parse_args(argv)

    try:
        cells = arguments.cells.split()
        arcs = sum(len(function.cell(name).arcs()) for name in cells)
        cores = len(os.sched_getaffinity(0))
        rows = []
        for corner in arguments.corners.split():
            seconds = measure_corner(corner, cells, arguments.jobs, Path(arguments.out))
            rows.append((corner, cells, arcs, seconds))
        projected = projection(sum(row[3] for row in rows), arcs)
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                text=True).stdout.strip() or "unknown"
        document = Path(arguments.document)
        if not document.is_file():
            raise BudgetError(f"no budget document {document}")
        text = replace_section(document.read_text(),
                               section(rows, arcs, projected, arguments.command, commit, cores))
        if arguments.block:
            block_seconds = measure_block(arguments.block)
            text = replace_section(text, block_section(block_seconds, arguments.block, commit, cores),
                                   BLOCK_BEGIN, BLOCK_END)
        document.write_text(text)
    except (BudgetError, function.FunctionError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(f"{arcs} arcs in {sum(row[3] for row in rows):.1f} s; {PLAN_ARCS} arcs project to "
          f"{projected / 60:.1f} min, {verdict(projected)} the 15-minute line")
    return 0


if __name__ == "__main__":
    sys.exit(main())
