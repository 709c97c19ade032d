# ==============================================================================
# circuits.py                       NCL circuits: Yosys mapping and Icarus runs
# ==============================================================================
#
# map   turns the generic gates of a circuit into cells by a techmap: the
#       library cells of their names (studies/techmap_cells.v, written by
#       cellchar.generic), or networks of the kit's cells with their feedback
#       wires (studies/techmap_kit.v, --mapping kit).  Other logic goes to
#       the kit's cells by abc.  Yosys reads the library's statetable cells
#       as black boxes (read_liberty -lib).  The mapped netlist must hold no
#       generic gate, and only library and kit cells, or kit cells alone.
# sim   runs a testbench in Icarus on a generic, mapped or routed netlist.
#       A netlist of cells is simulated with the cells' Verilog models and
#       the kit's Verilog for its cells, with specify delays.  The bench's
#       last line must be "NAME: PASS: N ...": the count N of the generic run
#       is kept, and a mapped or routed run must count the same.
#
#   python3 -m cellchar.circuits map --top register_ring --liberty LIB --out OUT.v circuits/register_ring.v
#   python3 -m cellchar.circuits sim --kind mapped --dut register_ring --bench circuits/register_ring_tb.v \
#       --models build/verilog --work build/circuits/mapped --counts build/circuits/counts.json OUT.v

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cellchar import function, generic, liberty_parser, verilog

ROOT     = Path(__file__).resolve().parent.parent
GENERIC  = ROOT / "circuits" / "ncl_generic.v"
TECHMAP  = ROOT / "studies" / "techmap_cells.v"
KIT_MAP  = ROOT / "studies" / "techmap_kit.v"
MAPPINGS = {"library": TECHMAP, "kit": KIT_MAP}
KIT_NAME = "sg13g2_stdcell"
KINDS    = ("generic", "mapped", "routed")
RULE     = "=" * 77

# limits by count of simulated events are the bench's; these only stop a hung tool
TIMEOUT = 600                  # s

# instance of a cell in a structural netlist: cell, name (escaped or not), pins
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(?:#\s*\(.*?\)\s*)?(\\\S+|[A-Za-z_][\w$]*)\s*\((.*?)\)\s*;",
                      re.MULTILINE | re.DOTALL)
PIN      = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule", "parameter", "localparam",
            "always", "initial", "function", "task", "primitive", "specify", "supply0", "supply1"}
RESULT   = re.compile(r"^(\w+): (PASS|FAIL): (\d+)?", re.MULTILINE)


class CircuitError(Exception):
    """A circuit that cannot be mapped or simulated, or a bench that failed."""


# --- netlists -----------------------------------------------------------------

def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.DOTALL)


def instances(text):
    """(cell, instance, {pin: net}) of every cell instance in a structural netlist, in order."""
    found = []
    for cell, name, body in INSTANCE.findall(strip_comments(text)):
        if cell in KEYWORDS:
            continue
        found.append((cell, name.lstrip("\\"), dict(PIN.findall(body))))
    return found


def library_cells(table=function.TABLE):
    return set(function.load(table))


def kit_module(text, name):
    """A module of the kit's Verilog, from its module line to endmodule, unchanged."""
    found = re.search(rf"^module\s+{re.escape(name)}\s*\(.*?^endmodule\b", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise CircuitError(f"the kit's Verilog has no module {name}")
    return found.group(0)


def kit_views(kit=None):
    """The kit's standard-cell folder: the given kit, or ihp-sg13g2 under PDK_ROOT."""
    kit = Path(kit or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2"))
    return kit / "libs.ref" / KIT_NAME


def kit_verilog(kit=None):
    return kit_views(kit) / "verilog" / f"{KIT_NAME}.v"


# a path of a specify block: optional edge, input, output, and its delays
PATH_DELAY = re.compile(r"^(\s*(?:if\s*\(.*?\)\s*|ifnone\s+)?\(\s*(?:posedge\s+|negedge\s+)?(\w+)\s*"
                        r"=>\s*\(?\s*(\w+)[^)]*\)?\s*\)\s*=\s*)\(([^)]*)\)\s*;", re.MULTILINE)


def kit_arcs(liberty, names):
    """Worst middle-grid rise and fall delay of each kit cell arc, by (cell, input, output).

    The kit's Liberty gives one arc several timing groups (one per side
    state), and each takes the worst of them.
    """
    try:
        library = liberty_parser.read(liberty)
    except (OSError, liberty_parser.LibertyError) as error:
        raise CircuitError(f"cannot read the kit's Liberty {liberty}: {error}") from error
    templates = {template.name: template for template in library.subgroups("lu_table_template")}
    arcs = {}
    for name in names:
        group = library.only("cell", name)
        if group is None:
            raise CircuitError(f"the kit's Liberty {liberty} has no cell {name}")
        for pin in group.subgroups("pin"):
            for timing in pin.subgroups("timing"):
                for related in (timing.value("related_pin") or "").split():
                    edges = []
                    for kind in ("cell_rise", "cell_fall"):
                        table = timing.only(kind)
                        if table is None:
                            raise CircuitError(f"{liberty}:{timing.line}: {name} arc {related} to {pin.name} "
                                               f"has no {kind}")
                        edges.append(verilog.middle(table, templates))
                    old = arcs.get((name, related, pin.name), (0.0, 0.0))
                    arcs[(name, related, pin.name)] = tuple(max(pair) for pair in zip(old, edges))
    return arcs


def timed(module, name, arcs):
    """A kit module with each specify path's delays set from the arcs."""
    def path(match):
        key = (name, match.group(2), match.group(3))
        if key not in arcs:
            raise CircuitError(f"{name}: the kit's Liberty has no arc from {key[1]} to {key[2]}")
        rise, fall = arcs[key]
        return f"{match.group(1)}({rise:.4f},{fall:.4f});"

    result = PATH_DELAY.sub(path, module)
    if re.search(r"=\s*\(\s*0\.0\s*,\s*0\.0\s*\)", result):
        raise CircuitError(f"{name}: a specify path of the kit's Verilog was left at 0 delay")
    return result


def kit_cells(names, source, out, liberty=None):
    """Write the kit modules that a netlist uses, each as the kit gives it.

    Icarus refuses some of the kit's specify blocks (an ifnone with an edge),
    so only the modules that are used are read; a used module that Icarus
    refuses still fails the run.  The kit's specify delays are all 0, and a
    closed ring of such cells never lets time advance, so with a Liberty file
    each path takes the worst middle-grid delay of its arc there, the rule
    of the library's own models.
    """
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise CircuitError(f"cannot read the kit's Verilog {source} ({error.strerror})") from error
    arcs = kit_arcs(liberty, names) if liberty else None
    lines = [f"// {RULE}", f"// {Path(out).name}{' ' * max(1, 33 - len(Path(out).name))}kit cells of one netlist",
             f"// {RULE}"]
    if arcs is None:
        lines.append(f"// Copied unchanged from {source} by cellchar.circuits.")
    else:
        lines += [f"// Copied from {source} by cellchar.circuits, with every specify delay",
                  f"// set to the worst middle-grid delay of its arc in {liberty}."]
    lines += ["", "`timescale 1ns/10ps", ""]
    for name in sorted(names):
        module = kit_module(text, name)
        lines += ["`celldefine", module if arcs is None else timed(module, name, arcs), "`endcelldefine", ""]
    Path(out).write_text("\n".join(lines))


def models(netlists, folder, work, kit=None, table=function.TABLE, kit_liberty=None):
    """Verilog files that simulate the cells of the netlists: library models and the kit's modules,
    timed from kit_liberty where it is given."""
    known = library_cells(table)
    used = set()
    for path in netlists:
        used |= {cell for cell, _, _ in instances(Path(path).read_text())}
    unknown = sorted(cell for cell in used if cell not in known and not cell.startswith("sg13g2_"))
    if unknown:
        raise CircuitError(f"no model of cell {', '.join(unknown)}: neither a library cell nor a kit cell")
    files = []
    for cell in sorted(used & known):
        path = Path(folder) / f"{cell}.v"
        if not path.is_file():
            raise CircuitError(f"no Verilog model of {cell}: {path}")
        files.append(path)
    kit_used = sorted(cell for cell in used if cell.startswith("sg13g2_"))
    if kit_used:
        path = Path(work) / "kit_cells.v"
        kit_cells(kit_used, kit_verilog(kit), path, kit_liberty)
        files.append(path)
    return files


def loop(found, outputs, disabled=()):
    """One loop of nets left in a netlist once the disabled (instance, pin) inputs are cut, or None.

    found holds (cell, instance, {pin: net}) and outputs(cell) gives a
    cell's output pins.
    """
    disabled = set(disabled)
    after = {}
    for cell, name, pins in found:
        output_pins = outputs(cell)
        driven = [net for pin, net in pins.items() if pin in output_pins]
        for pin, net in pins.items():
            if pin not in output_pins and (name, pin) not in disabled:
                after.setdefault(net, []).extend(driven)
    state, path = {}, []

    def visit(net):
        state[net] = "open"
        path.append(net)
        for following in after.get(net, []):
            if state.get(following) == "open":
                return path[path.index(following):] + [following]
            if following not in state:
                found_loop = visit(following)
                if found_loop:
                    return found_loop
        state[net] = "done"
        path.pop()
        return None

    for net in sorted(after):
        if net not in state:
            found_loop = visit(net)
            if found_loop:
                return found_loop
    return None


# --- mapping ------------------------------------------------------------------

def kit_liberty(kit=None, corner="typ_1p20V_25C"):
    return kit_views(kit) / "lib" / f"{KIT_NAME}_{corner}.lib"


def map_script(sources, top, liberty, kit_lib, out, generic_file=GENERIC, techmap=TECHMAP):
    return "\n".join([
        f"# {RULE}", "# map.ys                          generic circuit to library and kit cells", f"# {RULE}",
        "# Written by cellchar.circuits.", "",
        f"read_liberty -lib {liberty}",
        f"read_liberty -lib {kit_lib}",
        f"read_verilog -lib {generic_file}",
        *(f"read_verilog {source}" for source in sources),
        f"hierarchy -check -top {top}",
        "proc", "flatten",
        "# generic gates to cells by the techmap",
        f"techmap -map {techmap}",
        "opt_clean",
        "# other logic to the kit's cells",
        "techmap", "opt -fast",
        f"abc -liberty {kit_lib}",
        "opt_clean -purge",
        "check -assert",
        f"write_verilog -noattr -noexpr {out}", ""])


def check_mapped(path, top, table=function.TABLE, mapping="library"):
    """The mapped netlist holds instances of library and kit cells only (kit cells alone for the kit
    mapping), and no generic gate."""
    if not Path(path).is_file():
        raise CircuitError(f"Yosys wrote no netlist {path}")
    text = Path(path).read_text()
    if not re.search(rf"^module\s+{re.escape(top)}\b", text, re.MULTILINE):
        raise CircuitError(f"{path}: no module {top}")
    found = instances(text)
    if not found:
        raise CircuitError(f"{path}: no cell instance")
    names = generic.gates(function.load(table))
    left = sorted({cell for cell, _, _ in found if cell in names})
    if left:
        raise CircuitError(f"{path}: generic gate {', '.join(left)} is not mapped")
    known = library_cells(table)
    other = sorted({cell for cell, _, _ in found if cell not in known and not cell.startswith("sg13g2_")})
    if other:
        raise CircuitError(f"{path}: cell {', '.join(other)} is neither a library cell nor a kit cell")
    if mapping == "kit":
        library = sorted({cell for cell, _, _ in found if cell in known})
        if library:
            raise CircuitError(f"{path}: the mapping without the library holds library cell {', '.join(library)}")
    return found


def map_circuit(circuit, top, liberty, out, work, kit=None, table=function.TABLE, mapping="library", techmap=None):
    """Run Yosys on a generic circuit (one source or a list of them); returns the mapped instances."""
    if mapping not in MAPPINGS:
        raise CircuitError(f"unknown mapping {mapping}: one of {', '.join(MAPPINGS)}")
    techmap = Path(techmap or MAPPINGS[mapping])
    sources = [circuit] if isinstance(circuit, (str, Path)) else list(circuit)
    for path, what in ((liberty, "library Liberty"), (GENERIC, "generic gates"), (techmap, "techmap"),
                       *((source, "circuit") for source in sources)):
        if not Path(path).is_file():
            raise CircuitError(f"missing {what} {path}")
    kit_lib = kit_liberty(kit)
    if not kit_lib.is_file():
        raise CircuitError(f"missing kit Liberty {kit_lib}")
    if shutil.which("yosys") is None:
        raise CircuitError("the machine provides no yosys on PATH")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    out = Path(out).resolve()
    if out.exists():
        out.unlink()
    script = work / "map.ys"
    script.write_text(map_script([Path(source).resolve() for source in sources], top, Path(liberty).resolve(),
                                 kit_lib, out, techmap=techmap.resolve()))
    run = subprocess.run(["yosys", "-q", "-l", str(work / "map.log"), "-s", str(script)],
                         capture_output=True, text=True, timeout=TIMEOUT)
    if run.returncode != 0:
        raise CircuitError(f"yosys failed on {sources[0]} (log {work / 'map.log'}): {run.stderr.strip()[-400:]}")
    return check_mapped(out, top, table, mapping)


# --- simulation ---------------------------------------------------------------

def result(output, bench):
    """Count of the bench's PASS line; a FAIL line, no result line or a bench of another name fails."""
    lines = RESULT.findall(output)
    if not lines:
        raise CircuitError(f"{bench}: no PASS or FAIL line in the simulation's output")
    failed = [line for line in output.splitlines() if re.match(r"^\w+: FAIL: ", line)]
    if failed:
        raise CircuitError(f"{bench}: " + "; ".join(line.split(": ", 2)[2] for line in failed))
    passed = [(name, count) for name, verdict, count in lines if verdict == "PASS"]
    if len(passed) != 1 or not passed[0][1]:
        raise CircuitError(f"{bench}: expected one PASS line with a count, found {len(passed)}")
    return int(passed[0][1])


def simulate(bench, dut, netlists, work, cell_models=None, kit=None, table=function.TABLE, defines=None,
             parameters=None, kit_liberty=None):
    """Compile and run one bench; returns (count, output).

    defines are Verilog macros and parameters override the bench module's
    parameters, both by name.  With kit_liberty the kit's cells take their
    delays from it.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CircuitError(f"the machine provides no {tool} on PATH")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    files = [Path(bench), *map(Path, netlists)]
    for path in files:
        if not path.is_file():
            raise CircuitError(f"missing Verilog {path}")
    if cell_models is not None:
        files += models(netlists, cell_models, work, kit, table, kit_liberty)
    binary = work / "bench.vvp"
    top = Path(bench).stem
    options = [f"-DDUT={dut}"] + [f"-D{name}={value}" for name, value in (defines or {}).items()]
    options += [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    compile_run = subprocess.run(["iverilog", "-g2012", "-gspecify", *options, "-o", str(binary),
                                  *map(str, files)], capture_output=True, text=True, timeout=TIMEOUT)
    (work / "compile.txt").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise CircuitError(f"iverilog failed on {bench} with {dut}: {compile_run.stderr.strip()[-600:]}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=TIMEOUT, cwd=work)
    output = run.stdout + run.stderr
    (work / "output.txt").write_text(output)
    name = Path(bench).stem
    count = result(output, name)
    if run.returncode != 0:
        raise CircuitError(f"{name}: vvp exited with status {run.returncode} after a PASS line")
    return count, output


def record(counts_path, bench, kind, count):
    """Keep the generic count; a mapped or routed count must equal it."""
    path = Path(counts_path)
    counts = {}
    if path.is_file():
        try:
            counts = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise CircuitError(f"{path}: not JSON ({error})") from error
    if kind == "generic":
        counts[bench] = {}
    else:
        generic_count = counts.get(bench, {}).get("generic")
        if generic_count is None:
            raise CircuitError(f"{bench}: no generic run recorded in {path}, so the {kind} count {count} has "
                               "nothing to match")
        if generic_count != count:
            raise CircuitError(f"{bench}: the {kind} netlist counts {count}, the generic circuit {generic_count}")
    counts[bench][kind] = count
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(counts, indent=2, sort_keys=True) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cellchar.circuits")
    commands = parser.add_subparsers(dest="command", required=True)
    mapper = commands.add_parser("map", help="map a generic circuit to library and kit cells")
    mapper.add_argument("--top", required=True)
    mapper.add_argument("--liberty", required=True, help="the library's typical Liberty")
    mapper.add_argument("--out", required=True, help="mapped netlist to write")
    mapper.add_argument("--work", help="folder for the script and log (default: beside --out)")
    mapper.add_argument("--mapping", choices=sorted(MAPPINGS), default="library",
                        help="library cells, or the kit's cells alone")
    mapper.add_argument("circuit", nargs="+", help="the circuit's Verilog, its top module's file first")
    runner = commands.add_parser("sim", help="run a testbench in Icarus")
    runner.add_argument("--kind", required=True, choices=KINDS)
    runner.add_argument("--dut", required=True, help="module the bench instantiates")
    runner.add_argument("--bench", required=True)
    runner.add_argument("--models", help="folder of the cells' Verilog models (mapped and routed runs)")
    runner.add_argument("--work", required=True)
    runner.add_argument("--counts", required=True, help="JSON file of the counts of each run")
    runner.add_argument("netlists", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "map":
            work = arguments.work or str(Path(arguments.out).parent / f"{arguments.top}_map")
            found = map_circuit(arguments.circuit, arguments.top, arguments.liberty, arguments.out, work,
                                mapping=arguments.mapping)
            cells = sorted({cell for cell, _, _ in found})
            print(f"cellchar.circuits: {arguments.top} mapped to {len(found)} instances of {', '.join(cells)} "
                  f"in {arguments.out}")
            return 0
        if arguments.kind != "generic" and not arguments.models:
            raise CircuitError(f"a {arguments.kind} run needs --models")
        count, output = simulate(arguments.bench, arguments.dut, arguments.netlists, arguments.work,
                                 arguments.models if arguments.kind != "generic" else None)
        record(arguments.counts, Path(arguments.bench).stem, arguments.kind, count)
    except (CircuitError, function.FunctionError, generic.GenericError, subprocess.TimeoutExpired) as error:
        print(f"cellchar.circuits: FAILED: {error}", file=sys.stderr)
        return 1
    print(next(line for line in output.splitlines() if ": PASS: " in line))
    print(f"cellchar.circuits: {arguments.kind} run of {Path(arguments.bench).stem} counts {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
