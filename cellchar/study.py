# ==============================================================================
# study.py                          NCL circuits with and without the library
# ==============================================================================
#
#   python3 -m cellchar.study --lib-folder build/lib --models build/verilog --work build/study \
#       --table studies/results.md --pending signoff/pending

import argparse
import hashlib
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cellchar import characterise, circuits, function, liberty_parser

ROOT     = Path(__file__).resolve().parent.parent
LIBRARY  = "blueprint_gates"
MAPPINGS = ("library", "kit")
RULE     = "=" * 77
TIMEOUT  = 600                 # s, stops a hung tool only

# STA settings: every input ramp and every output port's load
SLEW = 0.1                     # ns
LOAD = 0.005                   # pF

# pending rows of the study
MISS_KEY = "blueprint:study:area:"


class StudyError(Exception):
    """A study step that cannot run, or a result that cannot be read."""


@dataclass
class Circuit:
    top:     str
    sources: list
    bench:   str
    # loops cut at these generic-gate inputs, besides each kit network's own
    # feedback: "request" is the B input of every gate with an override pin,
    # and (prefix, pin) the pin of every gate whose instance starts so
    cuts:    list = field(default_factory=list)

    def paths(self):
        return [ROOT / source for source in self.sources]


CIRCUITS = {
    "full_adder":      Circuit("full_adder", ["circuits/full_adder.v"], "circuits/full_adder_tb.v"),
    "register_ring":   Circuit("register_ring", ["circuits/register_ring.v"], "circuits/register_ring_tb.v",
                               ["request", ("u_r0_", "A")]),
    "sigma_delta_mac": Circuit("sigma_delta_mac", ["circuits/sigma_delta_mac.v", "circuits/full_adder.v"],
                               "circuits/sigma_delta_mac_tb.v", ["request"]),
}
REQUEST = "B"


# --- Liberty files ---------------------------------------------------------------

def liberty_cells(path):
    """Area of every cell of a Liberty file, by name."""
    try:
        library = liberty_parser.read(path)
    except (OSError, liberty_parser.LibertyError) as error:
        raise StudyError(f"cannot read the Liberty file {path}: {error}") from error
    areas = {}
    for group in library.subgroups("cell"):
        value = group.value("area")
        if value is None:
            raise StudyError(f"{path}: cell {group.name} has no area")
        try:
            areas[group.name] = float(value)
        except ValueError:
            raise StudyError(f"{path}: cell {group.name} has a garbled area '{value}'") from None
    if not areas:
        raise StudyError(f"{path}: no cell")
    return areas


def covered(netlist, libraries):
    """Every cell of a mapped netlist is in one of the Liberty files; returns the cell counts."""
    known = {}
    for path in libraries:
        known.update(liberty_cells(path))
    counts = {}
    for cell, _, _ in circuits.instances(Path(netlist).read_text()):
        counts[cell] = counts.get(cell, 0) + 1
    missing = sorted(cell for cell in counts if cell not in known)
    if missing:
        raise StudyError(f"{netlist}: cell {', '.join(missing)} is in neither Liberty file "
                         f"({', '.join(str(path) for path in libraries)})")
    if not counts:
        raise StudyError(f"{netlist}: no cell instance")
    return counts


# --- area ------------------------------------------------------------------------

AREA = re.compile(r"^\s*Chip area for module '\\?([\w$.]+)':\s*([0-9.]+)\s*$", re.MULTILINE)


def area(netlist, top, libraries, work):
    """Yosys stat area of a mapped netlist over both Liberty files, in um2."""
    covered(netlist, libraries)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    script = work / "stat.ys"
    reads = [f"read_liberty -lib {Path(path).resolve()}" for path in libraries]
    script.write_text("\n".join([f"# {RULE}", "# stat.ys                         area of one mapped netlist",
                                 f"# {RULE}", "# Written by cellchar.study.", "", *reads,
                                 f"read_verilog {Path(netlist).resolve()}", f"hierarchy -check -top {top}",
                                 "stat " + " ".join(f"-liberty {Path(path).resolve()}" for path in libraries),
                                 ""]))
    log = work / "stat.log"
    run = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)], capture_output=True, text=True,
                         timeout=TIMEOUT)
    if run.returncode != 0:
        raise StudyError(f"yosys stat failed on {netlist} (log {log}): {run.stderr.strip()[-400:]}")
    return stat_area(log.read_text(), top, log)


def stat_area(text, top, where="yosys stat"):
    found = [(module, float(value)) for module, value in AREA.findall(text)]
    mine = [value for module, value in found if module == top]
    if len(mine) != 1:
        raise StudyError(f"{where}: expected one 'Chip area' line for module {top}, found {len(mine)}")
    return mine[0]


# --- loops -------------------------------------------------------------------------

def outputs(cell, table):
    if cell in table:
        return {table[cell].output}
    if cell.startswith("sg13g2_"):
        return {"X", "Y"}
    raise StudyError(f"no output pins known for cell {cell}")


def cut_arcs(found, gates, circuit, table):
    """(instance, input pin, output pin) of every arc cut to break the loops of a mapped netlist.

    found is the mapped netlist, gates the generic gates as the library
    mapping names them, {instance: (cell, pins)}.  A kit network is cut at
    every pin that reads its own output (the cell named out drives it), and a
    generic gate's input is cut at every pin of its cells that reads the
    input's net.
    """
    cut_pins = {}
    for rule in circuit.cuts:
        for name, (cell, pins) in gates.items():
            if rule == "request":
                hit = cell in table and table[cell].override is not None
                pin = REQUEST
            else:
                prefix, pin = rule
                hit = name.startswith(prefix)
            if hit:
                if pin not in pins:
                    raise StudyError(f"{circuit.top}: gate {name} ({cell}) has no pin {pin} to cut")
                cut_pins.setdefault(name, set()).add(pins[pin])
    if any(rule != "request" and not any(name.startswith(rule[0]) for name in gates) for rule in circuit.cuts):
        raise StudyError(f"{circuit.top}: a cut names no gate of the circuit ({circuit.cuts})")

    drivers = {}
    for cell, name, pins in found:
        if name.endswith(".out"):
            drivers[name[:-len(".out")]] = [net for pin, net in pins.items() if pin in outputs(cell, table)]
    arcs = []
    for cell, name, pins in found:
        output_pins = sorted(outputs(cell, table) & set(pins))
        group = name.rsplit(".", 1)[0] if "." in name else name
        nets = set()
        if name in gates:
            nets |= cut_pins.get(name, set())
        elif group in drivers:
            nets |= set(drivers[group]) | cut_pins.get(group, set())
        for pin, net in sorted(pins.items()):
            if pin not in output_pins and net in nets:
                arcs += [(name, pin, output) for output in output_pins]
    left = circuits.loop(found, lambda cell: outputs(cell, table), {(name, pin) for name, pin, _ in arcs})
    if left:
        raise StudyError(f"{circuit.top}: a loop is left after the cuts: {' -> '.join(left)}")
    return arcs


# --- worst arc ---------------------------------------------------------------------

PATH_LINE = re.compile(r"^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")


@dataclass
class Worst:
    delay: float               # ns
    start: str
    end:   str
    steps: list                # (pin, cell, edge, delay ns)

    def path(self):
        return " -> ".join(f"{pin} ({cell}) {'rise' if edge == '^' else 'fall'} {delay:.4f}"
                           for pin, cell, edge, delay in self.steps)


def sta_script(netlist, top, libraries, arcs, slew=SLEW, load=LOAD):
    lines = [f"# {RULE}", "# worst.tcl                       worst arc of one mapped netlist", f"# {RULE}",
             "# Written by cellchar.study.", ""]
    lines += [f"read_liberty {Path(path).resolve()}" for path in libraries]
    lines += [f"read_verilog {Path(netlist).resolve()}", f"link_design {top}",
              f"set_input_transition {slew} [all_inputs]", f"set_load {load} [all_outputs]", "",
              "# loops cut"]
    lines += [f"set_disable_timing -from {pin} -to {output} [get_cells {{{name}}}]" for name, pin, output in arcs]
    lines += ["", "report_checks -unconstrained -path_delay max -digits 4 -format full", "exit", ""]
    return "\n".join(lines)


def worst_arc(netlist, top, libraries, arcs, work, slew=SLEW, load=LOAD):
    """OpenSTA's longest path through a mapped netlist with its loops cut."""
    if shutil.which("sta") is None:
        raise StudyError("the machine provides no sta (OpenSTA) on PATH")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    script = work / "worst.tcl"
    script.write_text(sta_script(netlist, top, libraries, arcs, slew, load))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=TIMEOUT)
    output = run.stdout + run.stderr
    (work / "worst.log").write_text(output)
    if run.returncode != 0:
        raise StudyError(f"sta failed on {netlist} (log {work / 'worst.log'}): {output.strip()[-400:]}")
    return read_worst(output, work / "worst.log")


def read_worst(text, where="sta"):
    """The one path of an OpenSTA full report; an error, a loop warning or a garbled path fails."""
    for line in text.splitlines():
        if re.match(r"^\s*(Error|\[ERROR|Warning|\[WARNING)", line):
            raise StudyError(f"{where}: {line.strip()}")
    start = re.findall(r"^Startpoint:\s*(\S+)", text, re.MULTILINE)
    end = re.findall(r"^Endpoint:\s*(\S+)", text, re.MULTILINE)
    arrival = re.findall(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$", text, re.MULTILINE)
    if len(start) != 1 or len(end) != 1 or len(arrival) != 1:
        raise StudyError(f"{where}: expected one path with its start, end and arrival, found "
                         f"{len(start)}, {len(end)} and {len(arrival)}")
    body = text[text.index("Startpoint:"):]
    body = body[:body.index("data arrival time")]
    steps = []
    for line in body.splitlines():
        match = PATH_LINE.match(line)
        if match and match.group(5) not in ("in", "out"):
            steps.append((match.group(4), match.group(5), match.group(3), float(match.group(1))))
    if not steps:
        raise StudyError(f"{where}: the path from {start[0]} to {end[0]} passes no cell")
    return Worst(float(arrival[0]), start[0], end[0], steps)


# --- comparison --------------------------------------------------------------------

def ratio(library, kit, what):
    if library <= 0 or kit <= 0:
        raise StudyError(f"{what}: a figure of {library if library <= 0 else kit} cannot be compared")
    return library / kit


def misses(rows):
    """Circuits whose library mapping is not smaller than the kit's."""
    return [name for name, figures in rows.items() if figures["library"]["area"] >= figures["kit"]["area"]]


def check_pending(path, missed):
    """Each area miss has its row, and each such row names a miss."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read the pending list {path} ({error.strerror})") from error
    keys = [line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    rows = {key[len(MISS_KEY):] for key in keys if key.startswith(MISS_KEY)}
    problems = [f"{name} has no less area with the library and no {MISS_KEY}{name} row in {path}"
                for name in missed if name not in rows]
    problems += [f"{path} row {MISS_KEY}{name} names a circuit that has less area with the library"
                 for name in sorted(rows) if name not in missed]
    if problems:
        raise StudyError("; ".join(problems))


# --- results table -----------------------------------------------------------------

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def table(rows, corner_names, sources):
    lines = [f"<!-- {RULE}", f"     results.md                    NCL circuits with and without the library",
             f"     {RULE} -->", "",
             "# Synthesis study", "",
             "Written by `make study` (`python3 -m cellchar.study`), which reads the sources in section 4. Edits "
             "are lost when the file is written again.", "",
             "## 1. Area and worst arc", "",
             "Each circuit is mapped by Yosys twice: with the library's cells, and into sg13g2_stdcell alone, "
             "each threshold gate as a kit network with its feedback wire (`studies/techmap_kit.v`). Area is "
             "Yosys `stat` over the library's and the kit's Liberty files. The worst arc is OpenSTA's longest "
             f"path from an input port to an output port or to a cut input, with every input ramp at {SLEW} ns "
             f"and every output "
             f"port loaded with {LOAD * 1000:g} fF, and with the loops cut as section 3 states. The figures are "
             "given in the following table.", "",
             "| circuit | mapping | cells | area (um2) | " +
             " | ".join(f"worst arc {corner} (ns)" for corner in corner_names) + " |",
             "|---|---|---|---|" + "---|" * len(corner_names)]
    for name, figures in rows.items():
        for mapping in MAPPINGS:
            entry = figures[mapping]
            lines.append(f"| {name} | {mapping} | {entry['cells']} | {entry['area']:.2f} | " +
                         " | ".join(f"{entry['worst'][corner].delay:.4f}" for corner in corner_names) + " |")
    lines += ["", "## 2. Library against kit", "",
              "The ratios of the library mapping to the kit mapping are given in the following table. A circuit "
              "whose area ratio is 1 or more is a row of `signoff/pending`.", "",
              "| circuit | area ratio | " + " | ".join(f"worst arc ratio {corner}" for corner in corner_names) +
              " | Icarus DATA results |",
              "|---|---|" + "---|" * len(corner_names) + "---|"]
    slower = []
    for name, figures in rows.items():
        library, kit = figures["library"], figures["kit"]
        delays = []
        for corner in corner_names:
            value = ratio(library["worst"][corner].delay, kit["worst"][corner].delay, f"{name} {corner}")
            delays.append(f"{value:.3f}")
            if value > 1:
                slower.append((name, corner))
        lines.append(f"| {name} | {ratio(library['area'], kit['area'], name):.3f} | " + " | ".join(delays) +
                     f" | {figures['count']} in each of the generic, library and kit runs |")
    missed = misses(rows)
    lines += ["", "Less area with the library: " +
              (", ".join(name for name in rows if name not in missed) or "no circuit") + ". Not less: " +
              (", ".join(missed) or "no circuit") + "."]
    lines += ["", "## 3. Worst paths", ""]
    lines.append("Loops are cut at every pin of a kit network that reads its own output, at the request input "
                 "(B) of every register gate, and in the register ring at the data input (A) of register 0's "
                 "gates, as in the routed block. The worst path of each mapping is listed below, pin by pin with "
                 "the delay of each step.")
    for name, figures in rows.items():
        for corner in corner_names:
            mark = " The library mapping is slower here." if (name, corner) in slower else ""
            lines += ["", f"{name}, {corner}.{mark}", ""]
            for mapping in MAPPINGS:
                worst = figures[mapping]["worst"][corner]
                lines.append(f"- {mapping}, {worst.delay:.4f} ns from {worst.start} to {worst.end}: "
                             f"{worst.path()}")
    lines += ["", "## 4. Sources", "",
              "The sources of this table and their SHA-256 digests (first 12 digits) are given in the "
              "following table.", "", "| file | digest |", "|---|---|"]
    lines += [f"| `{label}` | {digest(path)} |" for label, path in sources]
    return "\n".join(lines) + "\n"


# --- one circuit -------------------------------------------------------------------

def study_circuit(name, circuit, libraries, models, work, kit_liberties, counts, table_cells=function.TABLE):
    """Map, simulate, measure one circuit; returns its figures."""
    cells = function.load(table_cells)
    work = Path(work) / name
    generic_count, _ = circuits.simulate(ROOT / circuit.bench, circuit.top,
                                         [*circuit.paths(), circuits.GENERIC], work / "generic")
    circuits.record(counts, name, "generic", generic_count)
    typical = list(characterise.corners())[0]
    figures = {"count": generic_count}
    mapped = {}
    for mapping in MAPPINGS:
        netlist = work / f"{name}_{mapping}.v"
        found = circuits.map_circuit(circuit.paths(), circuit.top, libraries[typical][0], netlist,
                                     work / f"map_{mapping}", mapping=mapping)
        mapped[mapping] = (netlist, found)
        count, _ = circuits.simulate(ROOT / circuit.bench, circuit.top, [netlist], work / f"sim_{mapping}",
                                     models, kit_liberty=kit_liberties[typical])
        circuits.record(counts, name, mapping, count)
    gates = {instance: (cell, pins) for cell, instance, pins in mapped["library"][1]}
    for mapping in MAPPINGS:
        netlist, found = mapped[mapping]
        arcs = cut_arcs(found, gates, circuit, cells)
        entry = {"cells": len(found),
                 "area": area(netlist, circuit.top, libraries[typical], work / f"area_{mapping}"),
                 "worst": {}}
        for corner, corner_libraries in libraries.items():
            entry["worst"][corner] = worst_arc(netlist, circuit.top, corner_libraries, arcs,
                                               work / f"sta_{mapping}_{corner}")
        figures[mapping] = entry
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cellchar.study")
    parser.add_argument("--lib-folder", required=True, help="folder of the library's Liberty files")
    parser.add_argument("--models", required=True, help="folder of the cells' Verilog models")
    parser.add_argument("--work", required=True)
    parser.add_argument("--table", required=True, help="results table to write")
    parser.add_argument("--pending", required=True, help="the pending list")
    parser.add_argument("--kit", help="the kit (default: ihp-sg13g2 under PDK_ROOT)")
    parser.add_argument("names", nargs="*", help="circuits (default: all)")
    arguments = parser.parse_args(argv)
    try:
        names = arguments.names or list(CIRCUITS)
        unknown = [name for name in names if name not in CIRCUITS]
        if unknown:
            raise StudyError(f"no circuit {', '.join(unknown)}: one of {', '.join(CIRCUITS)}")
        corner_names = list(characterise.corners())
        libraries, kit_liberties = {}, {}
        for corner in corner_names:
            own = Path(arguments.lib_folder) / f"{LIBRARY}_{corner}.lib"
            kit = circuits.kit_liberty(arguments.kit, corner)
            for path in (own, kit):
                if not path.is_file():
                    raise StudyError(f"missing Liberty {path}")
            libraries[corner] = [own, kit]
            kit_liberties[corner] = kit
        work = Path(arguments.work)
        counts = work / "counts.json"
        rows = {name: study_circuit(name, CIRCUITS[name], libraries, arguments.models, work, kit_liberties, counts)
                for name in names}
        sources = [(source, ROOT / source) for source in
                   sorted({source for name in names for source in CIRCUITS[name].sources} |
                          {CIRCUITS[name].bench for name in names})]
        sources += [(str(path.relative_to(ROOT)), path) for path in (circuits.GENERIC, circuits.TECHMAP,
                                                                     circuits.KIT_MAP)]
        sources += [(f"{LIBRARY}_{corner}.lib", libraries[corner][0]) for corner in corner_names]
        text = table(rows, corner_names, sources)
        check_pending(arguments.pending, misses(rows))
    except (StudyError, circuits.CircuitError, characterise.CharacterisationError, function.FunctionError,
            subprocess.TimeoutExpired) as error:
        print(f"cellchar.study: FAILED: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.table)
    before = out.read_text() if out.is_file() else None
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for name, figures in rows.items():
        print(f"cellchar.study: {name}: area {figures['library']['area']:.2f} um2 with the library, "
              f"{figures['kit']['area']:.2f} um2 without; {figures['count']} DATA results in every run")
    if before != text:
        print(f"cellchar.study: FAILED: {out} differed from the table of this run and is now rewritten",
              file=sys.stderr)
        return 1
    print(f"cellchar.study: {out} is the table of this run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
