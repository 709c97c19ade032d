# ==============================================================================
# raised.py                         raised-spacing run: rule table and judgement
# ==============================================================================
#
# Rule values reach the layout only through the rule table, so a stricter
# value must still give clean cells, and cells that follow it.  The table
# command writes a copy of the rule table with one rule raised; the judge
# command reads the sign-off report of the cells built from that copy and
# the GDS files of both builds.  Every cell must be clean in drc, abutment
# and lvs, none narrower than its normal build, and at least one wider.
#
#   python3 -m cellsynth.raised table --rules R --rule Cnt.f --step 0.1 --out T
#   python3 -m cellsynth.raised judge --report J --normal DIR --raised DIR CELL ...

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

CHECKS = ("drc", "abutment", "lvs")
BOUNDARY = (189, 4)


class RaisedError(Exception):
    pass


# --- rule table ---------------------------------------------------------------

def raise_rule(rules, rule, step, out):
    """Copy of a rule table with one rule's value raised by step, in um."""
    try:
        data = json.loads(Path(rules).read_text())
        entry = data["rules"][rule]
        value = float(entry["value"])
    except OSError as error:
        raise RaisedError(f"{rules}:0: cannot read the rule table ({error.strerror})") from error
    except (ValueError, KeyError, TypeError) as error:
        raise RaisedError(f"{rules}:0: no value of {rule} ({error})") from error
    if not step > 0:
        raise RaisedError(f"a raised rule needs a step above 0, not {step}")
    entry["value"] = round(value + step, 6)
    entry["source"] = f"{entry.get('source', '')}, raised by {step} um for the raised-spacing run"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=2, sort_keys=True) + "\n")
    return entry["value"]


# --- judgement ----------------------------------------------------------------

def cell_width(path, name):
    """Width in database units of a cell's boundary in a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise RaisedError(f"no GDS {path}")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise RaisedError(f"{path}: no cell {name}")
    box = db.Region(cell.shapes(layout.layer(*BOUNDARY))).bbox()
    if box.empty():
        raise RaisedError(f"{path}: {name} has no boundary")
    return box.width()


def report_failures(path):
    """Failing items of drc, abutment and lvs in a sign-off report; a missing section or report fails."""
    path = Path(path)
    try:
        checks = json.loads(path.read_text())["checks"]
    except OSError as error:
        raise RaisedError(f"{path}:0: cannot read the sign-off report ({error.strerror})") from error
    except (ValueError, KeyError, TypeError) as error:
        raise RaisedError(f"{path}:0: not a sign-off report ({error})") from error
    checks = dict(checks) if isinstance(checks, list) else checks
    found = []
    for check in CHECKS:
        section = checks.get(check) if isinstance(checks, dict) else None
        if not isinstance(section, dict) or not section.get("items"):
            raise RaisedError(f"{path}:0: no {check} section with items in the sign-off report")
        for item in section["items"]:
            if item.get("status") != "pass":
                found.append(f"{check} {item.get('name')}: {item.get('text', '')}")
    return found


def judge(report, normal, raised, cells):
    """(problems, widths): widths maps each cell to its normal and raised width in database units."""
    problems = report_failures(report)
    widths = {}
    for name in cells:
        widths[name] = (cell_width(Path(normal) / f"{name}.gds", name), cell_width(Path(raised) / f"{name}.gds", name))
        if widths[name][1] < widths[name][0]:
            problems.append(f"{name} is narrower with the raised rule: {widths[name][1]} against {widths[name][0]} nm")
    if cells and not any(after > before for before, after in widths.values()):
        problems.append("no cell got wider with the raised rule")
    if not cells:
        problems.append("no cell to judge")
    return problems, widths


# --- command line -------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="cellsynth.raised")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table")
    table.add_argument("--rules", required=True)
    table.add_argument("--rule", required=True)
    table.add_argument("--step", type=float, required=True)
    table.add_argument("--out", required=True)
    verdict = commands.add_parser("judge")
    verdict.add_argument("--report", required=True)
    verdict.add_argument("--normal", required=True, help="GDS folder of the normal build")
    verdict.add_argument("--raised", required=True, help="GDS folder of the raised build")
    verdict.add_argument("cells", nargs="*")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "table":
            value = raise_rule(arguments.rules, arguments.rule, arguments.step, arguments.out)
            print(f"raised: {arguments.rule} = {value} um in {arguments.out}")
            return 0
        problems, widths = judge(arguments.report, arguments.normal, arguments.raised, arguments.cells)
    except RaisedError as error:
        print(f"raised: FAILED: {error}", file=sys.stderr)
        return 1
    for name, (before, after) in widths.items():
        print(f"raised: {name} {before / 1000:.2f} um, raised {after / 1000:.2f} um")
    for problem in problems:
        print(f"raised: {problem}", file=sys.stderr)
    print(f"raised: {'FAILED' if problems else 'clean'}, {len(widths)} cells")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
