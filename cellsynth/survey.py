# ==============================================================================
# survey.py                         every corpus and library netlist built
# ==============================================================================
#
# Builds each netlist of the corpus list with the synthesiser, one process
# and one folder per cell, reads the report of each library netlist from the
# library build (make cells), and runs signoff's drc,
# lvs and abutment on the corpus gates from a sign-off configuration of the
# survey's own.  The table gives width, sign-off results, Metal2 nets with
# their proofs, undecided tries, tries, time and failure reason.  The fresh
# table and configuration are compared with the committed ones, time aside,
# and the cells that miss the aim (narrowest width on poly and Metal1 alone)
# and the sign-off items that fail are compared with the rows of the
# pending list.

import argparse
import datetime
import fnmatch
import hashlib
import json
import os
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cellsynth import netlist

GENERATOR = "cellsynth.survey (make survey)"
HEADER = ["cell", "source", "devices", "columns", "width (sites)", "narrowest (sites)", "drc", "lvs", "abutment",
          "Metal2 nets and proofs", "undecided", "tries", "time (s)", "reason"]
TIME_COLUMN = HEADER.index("time (s)")
PENDING_PREFIX = "blueprint:survey:"
SIGNOFF_NAME = "survey"
SIGNOFF_CHECKS = ("drc", "lvs", "abutment")
SIGNOFF_PREFIX = SIGNOFF_NAME + ":"


class SurveyError(Exception):
    pass


# --- inputs -------------------------------------------------------------------

def read_corpus(listing):
    """Netlist paths named by a corpus list, one cell name a line; '#' starts a comment.

    Fails with the list's file and line for a name without a netlist, a name
    given twice, and with the netlist's name for a netlist that is not listed.
    """
    listing = Path(listing)
    try:
        text = listing.read_text()
    except OSError as error:
        raise SurveyError(f"{listing}:0: cannot read corpus list ({error.strerror})") from error
    folder = listing.parent
    names = {}
    for number, line in enumerate(text.splitlines(), 1):
        name = line.split("#", 1)[0].strip()
        if not name:
            continue
        if len(name.split()) != 1:
            raise SurveyError(f"{listing}:{number}: one cell name a line, found '{name}'")
        if name in names:
            raise SurveyError(f"{listing}:{number}: {name} listed twice (first at line {names[name]})")
        if not (folder / f"{name}.spice").is_file():
            raise SurveyError(f"{listing}:{number}: no netlist {folder / (name + '.spice')}")
        names[name] = number
    if not names:
        raise SurveyError(f"{listing}:0: the corpus list names no cell")
    unlisted = sorted(path.stem for path in folder.glob("*.spice") if path.stem not in names)
    if unlisted:
        raise SurveyError(f"{listing}:0: netlists not in the list: {' '.join(unlisted)}")
    return [folder / f"{name}.spice" for name in names]


def collect(corpus_list, library):
    """(name, source, path) of every netlist, each read once so that a garbled one stops the survey."""
    entries = [(path.stem, "corpus", path) for path in read_corpus(corpus_list)]
    library = Path(library)
    if not library.is_dir():
        raise SurveyError(f"{library}:0: no library folder")
    entries += [(path.stem, "library", path) for path in sorted(library.glob("*.spice"))]
    seen = Counter(name for name, _, _ in entries)
    doubled = sorted(name for name, count in seen.items() if count > 1)
    if doubled:
        raise SurveyError(f"cell names in both the corpus and the library: {' '.join(doubled)}")
    for name, _, path in entries:
        cell = netlist.read(path)
        if cell.name != name:
            raise SurveyError(f"{path}:0: holds cell {cell.name}, not {name}")
    return entries


# --- building -----------------------------------------------------------------

def build_one(entry, out, rules, template):
    """Run the synthesiser on one netlist in its own folder and return its report."""
    name, source, path = entry
    folder = Path(out) / name
    command = [sys.executable, "-m", "cellsynth", "build", "--rules", str(rules), "--template", str(template),
               "--cells", str(path.parent), "--out", str(folder), name]
    started = time.monotonic()
    run = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - started
    report = folder / "reports" / f"{name}.json"
    if not report.is_file():
        raise SurveyError(f"{name}: the synthesiser wrote no report (exit {run.returncode}): "
                          f"{run.stderr.strip()[-400:]}")
    record = json.loads(report.read_text())
    if record.get("result") not in ("routed", "failed"):
        raise SurveyError(f"{report}: unknown result {record.get('result')!r}")
    if (record["result"] == "routed") != (run.returncode == 0):
        raise SurveyError(f"{name}: report says {record['result']} but the synthesiser exited {run.returncode}")
    record["source"] = source
    record["wall_seconds"] = seconds
    return record


def read_built(entry, built, rules, template):
    """Report of one library netlist from the library build.

    A missing or unknown report stops the survey, and so does one whose
    netlist, rule table or row template digest differs from the files the
    survey is given, because it was built from other inputs.
    """
    name, source, path = entry
    report = Path(built) / "reports" / f"{name}.json"
    if not report.is_file():
        raise SurveyError(f"{report}:0: no report of library cell {name}; build the library first (make cells)")
    try:
        record = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise SurveyError(f"{report}:{error.lineno}: not a synthesis report: {error.msg}") from None
    if record.get("cell") != name or record.get("result") not in ("routed", "failed"):
        raise SurveyError(f"{report}:0: not a synthesis report of {name} with a known result")
    inputs = record.get("inputs")
    if not isinstance(inputs, dict):
        raise SurveyError(f"{report}:0: no digests of the inputs {name} was built from")
    for role, file in (("netlist", path), ("rules", rules), ("template", template)):
        if inputs.get(role) != digest(file):
            raise SurveyError(f"{report}:0: stale report of {name}: it was built from another {role} than {file}; "
                              "build the library again (make cells)")
    record["source"] = source
    record["wall_seconds"] = record.get("synthesis_seconds")
    return record


def digest(path):
    """SHA-256 of a file's bytes, which ties a report to the inputs it was built from."""
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise SurveyError(f"{path}:0: cannot read ({error.strerror})") from None


def build_all(entries, out, rules, template, jobs, built=None):
    """Records of every entry in entry order: corpus gates built here, library cells read from built when given."""
    def one(entry):
        if built is not None and entry[1] == "library":
            return read_built(entry, built, rules, template)
        return build_one(entry, out, rules, template)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, entries))


# --- sign-off -----------------------------------------------------------------

def ports_of(path):
    """Port order of the .subckt line of one netlist."""
    return netlist.read(path).ports


def signoff_config(entries, limits):
    """Text of the survey's sign-off configuration: every corpus gate with its ports."""
    corpus = [(name, path) for name, source, path in entries if source == "corpus"]
    folders = sorted({str(path.parent) for _, path in corpus})
    if len(folders) != 1:
        raise SurveyError(f"corpus netlists in {len(folders)} folders, the configuration takes one")
    lines = ["# " + "=" * 78,
             f"# {'survey.toml':<32} sign-off configuration of the synthesis survey",
             "# " + "=" * 78,
             f"# Generated by {GENERATOR}; do not edit by hand.",
             "# Every corpus gate of the survey with its ports; the library cells keep",
             "# their own stage runs.",
             "",
             f'include = "{limits}"',
             f'name    = "{SIGNOFF_NAME}"',
             "",
             "[vars]",
             'out = "build/survey"',
             "",
             "# --- views of every gate " + "-" * 54,
             "",
             "[library]",
             "cells     = [",
             *[f'    "{name}",' for name, _ in corpus],
             "]",
             'layout    = "$out/{cell}/gds/{cell}.gds"',
             f'schematic = "{folders[0]}/{{cell}}.spice"',
             'lef       = ["$out/{cell}/lef/{cell}.lef"]',
             "",
             "# --- gates " + "-" * 68]
    for name, path in corpus:
        lines += ["", "[[cell]]", f'name  = "{name}"', f'ports = "{" ".join(ports_of(path))}"']
    return "\n".join(lines) + "\n"


def run_signoff(config, out):
    """signoff drc, lvs and abutment on the survey configuration; returns its verdict line."""
    command = ["signoff", "run", str(config), "--only", ",".join(SIGNOFF_CHECKS), "-D", f"out={out}"]
    try:
        run = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise SurveyError(f"cannot run signoff ({error.strerror})") from error
    print(run.stdout, end="")
    verdicts = [line for line in run.stdout.splitlines() if line.startswith("SIGNOFF ")]
    if not verdicts:
        raise SurveyError(f"signoff printed no verdict (exit {run.returncode}): {run.stderr.strip()[-400:]}")
    if not verdicts[-1].startswith("SIGNOFF PARTIAL"):
        raise SurveyError(f"signoff on {config}: {verdicts[-1]}")
    return verdicts[-1]


def read_signoff(path, cells):
    """Failing items of every cell, check by check, from signoff's report.

    Returns {cell: {check: [(item, text), ...]}} and the abutment notes.  A
    report that is missing or unreadable, a check it lacks, and a cell with
    no drc or lvs item of its own all fail.
    """
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
    except OSError as error:
        raise SurveyError(f"{path}:0: cannot read the sign-off report ({error.strerror})") from error
    except (ValueError, KeyError, TypeError) as error:
        raise SurveyError(f"{path}:0: not a sign-off report ({error})") from error
    if isinstance(checks, list):
        checks = dict(checks)
    found = {cell: {check: [] for check in SIGNOFF_CHECKS} for cell in cells}
    notes = []
    for check in SIGNOFF_CHECKS:
        if check not in checks or not isinstance(checks[check], dict) or "items" not in checks[check]:
            raise SurveyError(f"{path}:0: no {check} section in the sign-off report")
        items = checks[check]["items"]
        for item in items:
            if not isinstance(item, dict) or not {"name", "status"} <= set(item):
                raise SurveyError(f"{path}:0: garbled {check} item {item!r}")
        if check == "abutment":
            notes += list(checks[check].get("notes", []))
            if not items:
                raise SurveyError(f"{path}:0: the abutment check has no item")
            for item in items:
                if item["status"] != "pass":
                    named = [cell for cell in cells if cell in item.get("text", "")] or list(cells)
                    for cell in named:
                        found[cell][check].append((item["name"], item.get("text", "")))
            continue
        for cell in cells:
            own = [item for item in items if item["name"] == cell or item["name"].startswith(cell + "/")]
            if not own:
                raise SurveyError(f"{path}:0: no {check} item for {cell} in the sign-off report")
            found[cell][check] += [(item["name"], item.get("text", "")) for item in own if item["status"] != "pass"]
    return found, notes


def signoff_text(failures):
    """One table cell: pass, or each failing item with its text."""
    if not failures:
        return "pass"
    return "fail: " + "; ".join(f"{item} ({text})" if text else item for item, text in failures)


# --- the table ----------------------------------------------------------------

def step(attempt):
    """Short name of a try's step: the router, and the nets offered Metal2 if any."""
    name = {"negotiate": "negotiated", "model": "model"}[attempt["method"]]
    return f"{name} Metal2 " + "+".join(attempt["metal2"]) if attempt["metal2"] else name


def tries_text(tries):
    """Widths and steps tried, in order, with the count of tries at each: '8 negotiated 12, 8 model 2'."""
    groups = []
    for attempt in tries:
        key = (attempt["sites"], step(attempt))
        if groups and groups[-1][0] == key:
            groups[-1][1] += 1
        else:
            groups.append([key, 1])
    return ", ".join(f"{sites} {name} {count}" for (sites, name), count in groups)


def undecided_text(tries):
    """Every try the exact model left undecided: width, order and Metal2 nets."""
    found = [f"{attempt['sites']} sites order {attempt['order']} {step(attempt)}" for attempt in tries
             if attempt["result"] == "undecided"]
    return "; ".join(found) or "none"


def metal2_text(record):
    """Each net on Metal2 with the finding that sent it there."""
    if record["result"] != "routed" or not record["metal2_nets"]:
        return "none"
    proofs = record.get("metal2_proofs", {})
    unproved = [net for net in record["metal2_nets"] if net not in proofs]
    if unproved:
        raise SurveyError(f"{record['cell']}: Metal2 on {' '.join(unproved)} with no finding in its report")
    return "; ".join(f"{net} ({proofs[net]})" for net in record["metal2_nets"])


def misses(record):
    """Why a cell misses the aim of its narrowest width on poly and Metal1 alone; empty when it meets it."""
    if record["result"] == "failed":
        return ["does not route"]
    found = []
    if record["sites"] > record["narrowest_sites"]:
        found.append(f"{record['sites'] - record['narrowest_sites']} site(s) wider than its columns allow")
    if record["metal2_nets"]:
        found.append("uses Metal2")
    return found


def reason(record):
    """The failure that kept a cell off its aim: the last failed try at its narrowest width on poly and Metal1."""
    if record["result"] == "failed":
        return record["reason"]
    if not misses(record):
        return ""
    failed = [attempt for attempt in record["tries"]
              if attempt["result"] != "routed" and attempt["sites"] == record["narrowest_sites"]
              and not attempt["metal2"]]
    negotiated = [attempt for attempt in failed if attempt["method"] == "negotiate"]
    failed = negotiated or failed
    return failed[-1]["reason"] if failed else "no try on poly and Metal1 alone at the narrowest width"


def row(record):
    routed = record["result"] == "routed"
    checks = record.get("signoff")
    signed = [signoff_text(checks[check]).replace("|", "/") if checks is not None else "stage run"
              for check in SIGNOFF_CHECKS]
    return [record["cell"], record["source"], str(record["devices"]), str(record["columns"]),
            str(record["sites"]) if routed else "none", str(record["narrowest_sites"]), *signed,
            metal2_text(record).replace("|", "/"), undecided_text(record["tries"]),
            tries_text(record["tries"]), f"{record['synthesis_seconds']:.1f}",
            reason(record).replace("|", "/") or "meets the aim"]


def table(records, jobs, wall, described, signed=None, read=None):
    """The survey table; signed is (verdict line, seconds, abutment notes) of the sign-off run, or None;
    read names the library build whose reports stand for the library netlists, or None."""
    routed = sum(record["result"] == "routed" for record in records)
    aim = sum(not misses(record) for record in records)
    corpus = [record for record in records if record.get("signoff") is not None]
    clean = sum(not any(record["signoff"].values()) for record in corpus)
    if signed is None:
        signoff_line = "signoff was not run on the corpus gates."
    else:
        verdict, seconds, notes = signed
        signoff_line = (f"`signoff run` of the survey's own configuration checked drc, lvs and abutment on the "
                        f"{len(corpus)} corpus gates in {seconds:.0f} s and ended '{verdict}'; {clean} are clean in "
                        "all three." + (" Abutment: " + "; ".join(notes) + "." if notes else ""))
    lines = ["<!-- ==========================================================================",
             "     survey.md                     synthesis of every corpus and library netlist",
             "     ========================================================================== -->",
             "",
             f"<!-- generated by {GENERATOR}; do not edit by hand -->",
             "",
             "# Synthesis survey",
             "",
             "## 1. Run",
             "",
             f"`make survey` {built_text(records, read)} on {jobs} workers in {wall:.0f} s, on "
             f"{datetime.date.today().isoformat()}, from the tree {described}. {routed} routed, and {aim} met the "
             "aim of the narrowest width on poly and Metal1 alone. Corpus gates are test inputs in "
             "tests/cases/corpus, never library cells. Every cell that misses the aim is a row of "
             "signoff/pending. " + signoff_line,
             "",
             "## 2. Cells",
             "",
             "Each row gives one netlist. Tries list, in order, the width in sites, the step and the count "
             "of tries at that step. The steps are the negotiated router on poly and Metal1 (negotiated), the "
             "exact model on poly and Metal1 (model), and the Metal2 steps, named by the nets offered Metal2. "
             "Each net on Metal2 is given with the finding that sent it there. That is either the exact "
             "model's proof that the step before had no route on the named grid, or the passes of the "
             "negotiated router that found none, with the reason the model did not decide. Undecided lists "
             "every try that the model left undecided, at its conflict or work limit or because its model "
             "would exceed its size limit. The reason is the last failed negotiation on poly and Metal1 alone "
             "at the narrowest width, or the error that stopped the cell. The drc, lvs and abutment "
             "columns give signoff's result for each corpus gate, each failing item with its text; library "
             "cells are signed off in their own stage runs. Times are "
             "the synthesiser's own, and they are left out when the table is compared with the committed one.",
             "",
             "| " + " | ".join(HEADER) + " |",
             "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(row(record)) + " |" for record in records]
    return "\n".join(lines) + "\n"


def built_text(records, read):
    """What the survey built and what it read from the library build."""
    if read is None:
        return f"built {len(records)} netlists"
    library = sum(record["source"] == "library" for record in records)
    return (f"built {len(records) - library} corpus netlists and read the reports of {library} library netlists "
            f"from the library build in {read}")


def table_rows(text, where):
    """Rows of a survey table as lists of cells, the time column blanked."""
    rows, header_seen = [], False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells == HEADER:
            header_seen = True
            continue
        if set(line.replace("|", "").strip()) <= {"-"}:
            continue
        if not header_seen or len(cells) != len(HEADER):
            raise SurveyError(f"{where}:{number}: not a survey row: {line[:80]}")
        cells[TIME_COLUMN] = ""
        rows.append(cells)
    if not header_seen:
        raise SurveyError(f"{where}:0: no survey table header")
    return rows


def differences(old_text, new_text, where):
    """Rows that differ in any column but time, as text lines."""
    old, new = table_rows(old_text, where), table_rows(new_text, "new table")
    found = []
    for index in range(max(len(old), len(new))):
        before = old[index] if index < len(old) else None
        after = new[index] if index < len(new) else None
        if before != after:
            found.append(f"  committed: {' | '.join(before) if before else '(none)'}\n"
                         f"  now:       {' | '.join(after) if after else '(none)'}")
    return found


# --- pending rows -------------------------------------------------------------

def pending_rows(path):
    """Cell names of the survey rows in the pending list."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SurveyError(f"{path}:0: cannot read the pending list ({error.strerror})") from error
    names = {}
    for number, line in enumerate(text.splitlines(), 1):
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        if key.startswith(PENDING_PREFIX):
            name = key[len(PENDING_PREFIX):]
            if name in names:
                raise SurveyError(f"{path}:{number}: {key} given twice")
            names[name] = number
    return names


def signoff_rows(path):
    """Keys of the pending rows that name the survey's sign-off items."""
    text = Path(path).read_text()
    return {line.split()[0] for line in text.splitlines()
            if line.strip() and not line.startswith("#") and line.split()[0].startswith(SIGNOFF_PREFIX)}


def signoff_mismatch(records, keys):
    """Failing sign-off items with no pending row, and rows that name no failing item.

    A row is NAME:CHECK:ITEM as signoff reads it, with * allowed in ITEM.
    """
    failing = {f"{SIGNOFF_PREFIX}{check}:{item}" for record in records if record.get("signoff")
               for check, items in record["signoff"].items() for item, _ in items}

    def covers(key, item):
        return fnmatch.fnmatchcase(item, key)

    missing = sorted(item for item in failing if not any(covers(key, item) for key in keys))
    stale = sorted(key for key in keys if not any(covers(key, item) for item in failing))
    return missing, stale


def pending_mismatch(records, listed):
    """Cells that miss the aim with no pending row, and rows for cells that meet it or are not surveyed."""
    missing = sorted(record["cell"] for record in records if misses(record) and record["cell"] not in listed)
    meeting = {record["cell"] for record in records if not misses(record)}
    surveyed = {record["cell"] for record in records}
    stale = sorted(name for name in listed if name in meeting or name not in surveyed)
    return missing, stale


# --- command line -------------------------------------------------------------

def describe():
    run = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return run.stdout.strip() if run.returncode == 0 and run.stdout.strip() else "outside git"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cellsynth.survey")
    parser.add_argument("--corpus", required=True, help="list of corpus cell names beside their netlists")
    parser.add_argument("--library", required=True, help="folder of library netlists")
    parser.add_argument("--rules", default="tech/sg13g2_rules.json")
    parser.add_argument("--template", default="tech/row_template.json")
    parser.add_argument("--out", required=True, help="build folder, one subfolder per cell")
    parser.add_argument("--table", required=True, help="survey table to compare with and rewrite")
    parser.add_argument("--pending", required=True, help="pending list that must name every miss")
    parser.add_argument("--signoff", required=True, help="sign-off configuration to compare with, rewrite and run")
    parser.add_argument("--limits", required=True, help="locked limits file that the configuration includes")
    parser.add_argument("--report", default=f"build/signoff/{SIGNOFF_NAME}/report.json",
                        help="report that signoff writes for the configuration")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--built", help="library build folder whose reports stand for the library netlists, "
                                        "which are then not built again")
    arguments = parser.parse_args(argv)

    failed = False
    try:
        entries = collect(arguments.corpus, arguments.library)
        config_path = Path(arguments.signoff)
        config = signoff_config(entries, arguments.limits)
        if not config_path.is_file() or config_path.read_text() != config:
            config_path.write_text(config)
            print(f"survey: {config_path} differs from the corpus list; the new one is written, commit it",
                  file=sys.stderr)
            failed = True
        started = time.monotonic()
        records = build_all(entries, arguments.out, arguments.rules, arguments.template, arguments.jobs,
                            arguments.built)
        wall = time.monotonic() - started
        started = time.monotonic()
        verdict = run_signoff(config_path, arguments.out)
        signoff_seconds = time.monotonic() - started
        corpus = [record["cell"] for record in records if record["source"] == "corpus"]
        results, notes = read_signoff(arguments.report, corpus)
        for record in records:
            record["signoff"] = results.get(record["cell"])
        new = table(records, arguments.jobs, wall, describe(), (verdict, signoff_seconds, notes),
                    read=arguments.built)
        table_path = Path(arguments.table)
        old = table_path.read_text() if table_path.is_file() else None
        try:
            changed = differences(old, new, table_path) if old is not None else ["  no committed table"]
        except SurveyError as error:
            # a committed table of another layout is replaced, and the survey still fails
            changed = [f"  {error}"]
        listed = pending_rows(arguments.pending)
        signed_rows = signoff_rows(arguments.pending)
    except (SurveyError, netlist.NetlistError, OSError) as error:
        print(f"survey: FAILED: {error}", file=sys.stderr)
        return 1

    table_path.parent.mkdir(parents=True, exist_ok=True)
    table_path.write_text(new)
    for record in records:
        state = "routed" if record["result"] == "routed" else "FAILED"
        checks = record["signoff"]
        signed = "" if checks is None else ", " + ", ".join(
            f"{check} {'pass' if not items else 'FAIL'}" for check, items in checks.items())
        print(f"{record['cell']}: {state}, {'; '.join(misses(record)) or 'meets the aim'}{signed}")
    missing, stale = pending_mismatch(records, listed)
    unlisted, stale_signoff = signoff_mismatch(records, signed_rows)
    if changed:
        print(f"survey: {table_path} differs from the committed table in {len(changed)} row(s), time aside; "
              "the new table is written, commit it:", file=sys.stderr)
        print("\n".join(changed), file=sys.stderr)
        failed = True
    if missing:
        print(f"survey: no row {PENDING_PREFIX}NAME in {arguments.pending} for: {' '.join(missing)}",
              file=sys.stderr)
        failed = True
    if stale:
        print(f"survey: rows in {arguments.pending} for cells that meet the aim or are not surveyed: "
              f"{' '.join(stale)}", file=sys.stderr)
        failed = True
    if unlisted:
        print(f"survey: failing sign-off items with no row in {arguments.pending}: {' '.join(unlisted)}",
              file=sys.stderr)
        failed = True
    if stale_signoff:
        print(f"survey: rows in {arguments.pending} that name no failing sign-off item: {' '.join(stale_signoff)}",
              file=sys.stderr)
        failed = True
    print(f"survey: {len(records)} cells in {wall:.0f} s on {arguments.jobs} workers, "
          f"sign-off in {signoff_seconds:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
