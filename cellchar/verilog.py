# ==============================================================================
# verilog.py                        Verilog cell models from Liberty timing
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

from cellchar import function
from cellchar.liberty_parser import LibertyError, numbers, read
from cellsynth import netlist

ROOT      = Path(__file__).resolve().parent.parent
CELLS     = ROOT / "cells"
TIME_UNIT = "1ns"
RULE      = "=" * 77


class VerilogError(Exception):
    """A cell model that cannot be written."""


# --- Liberty timing -----------------------------------------------------------

def middle(table, templates):
    """Entry of a delay table at index len//2 of both axes, as a float."""
    def axis(key):
        found = table.find(key) or (templates[table.name].find(key) if table.name in templates else [])
        return numbers(table, found[-1])[0] if found else None

    index_1, index_2 = axis("index_1"), axis("index_2")
    values = table.find("values")
    if index_1 is None or index_2 is None or not values:
        raise table.error(table.line, f"{table.kind} is not a two-axis table with values")
    rows = numbers(table, values[-1])
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        widths = "/".join(sorted({str(len(row)) for row in rows}))
        raise table.error(table.line, f"{table.kind} holds {len(rows)} rows of {widths} values, "
                                      f"its index is {len(index_1)}x{len(index_2)}")
    value = rows[len(index_1) // 2][len(index_2) // 2]
    if not math.isfinite(value) or value < 0:
        raise table.error(table.line, f"{table.kind} gives a delay of {value} ns at its middle")
    return value


def delays(library, cell):
    """Output rise and fall delay of every input that has an arc, by input."""
    unit = library.value("time_unit")
    if unit != TIME_UNIT:
        given = f"'{unit}'" if unit else "not given"
        raise library.error(library.line, f"time_unit is {given}, the models are written in {TIME_UNIT}")
    group = library.only("cell", cell.name)
    if group is None:
        raise VerilogError(f"{cell.name}: not in the Liberty file {library.where}")
    output = group.only("pin", cell.output)
    if output is None:
        raise group.error(group.line, f"{cell.name} has no output pin {cell.output}")

    timings = {}
    for timing in output.subgroups("timing"):
        for related in (timing.value("related_pin") or "").split():
            if related in timings:
                raise timing.error(timing.line, f"{cell.name}: second timing group from {related} "
                                                f"to {cell.output} (first at line {timings[related].line})")
            timings[related] = timing

    templates = {template.name: template for template in library.subgroups("lu_table_template")}
    moving = {arc.pin for arc in cell.arcs()}
    result = {}
    for name in [pin for pin in cell.inputs if pin in moving]:
        if name not in timings:
            raise output.error(output.line, f"{cell.name}: no timing arc from {name} to {cell.output}")
        edges = []
        for kind in ("cell_rise", "cell_fall"):
            table = timings[name].only(kind)
            if table is None:
                raise timings[name].error(timings[name].line,
                                          f"{cell.name}: arc from {name} to {cell.output} has no {kind} table")
            edges.append(middle(table, templates))
        result[name] = tuple(edges)
    return result


# --- logic --------------------------------------------------------------------

def udp_rows(cell):
    """Inputs, present state and next state of every row of the state table.

    An override pin takes one row with every other input at '?', so that the
    level it forces holds while the data inputs are still X (plan section
    5.3); the vectors with the override active are then left out.
    """
    rows = []
    if cell.override:
        levels = [str(1 - cell.inactive) if name == cell.override else "?" for name in cell.inputs]
        rows.append((levels, "?", str(cell.forced)))
    for vector in cell.vectors():
        if cell.override and vector[cell.override] != cell.inactive:
            continue
        if cell.set.value(vector):
            following = "1"
        elif cell.reset.value(vector):
            following = "0"
        else:
            following = "-"
        rows.append(([str(vector[name]) for name in cell.inputs], "?", following))
    return rows


def primitives(expression, output):
    """Gate primitive lines that drive output with the value of expression."""
    lines, wires = [], []

    def drive(node, target):
        if isinstance(node, str):
            lines.append(f"buf ({target}, {node});")
            return
        operator, children = node
        gate = {"&": "and", "|": "or"}.get(operator)
        if operator == "!":
            inner = children[0]
            if isinstance(inner, str):
                lines.append(f"not ({target}, {inner});")
                return
            if inner[0] == "!":
                drive(inner[1][0], target)
                return
            gate, children = {"&": "nand", "|": "nor"}[inner[0]], inner[1]
        lines.append(f"{gate} ({', '.join([target] + [net(child) for child in children])});")

    def net(node):
        if isinstance(node, str):
            return node
        name = f"net{len(wires)}"
        wires.append(name)
        drive(node, name)
        return name

    drive(expression.tree, output)
    return wires, lines


# --- model text ---------------------------------------------------------------

def banner(name, description):
    return [f"// {RULE}", f"// {name:<32} {description}", f"// {RULE}"]


def source_name(path):
    """The Liberty path as written in headers, relative where it can be."""
    path = Path(path)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return path.name


def model(cell, ports, timing, library_name, source):
    udp = f"{cell.name}_state"
    lines = banner(f"{cell.name}.v", f"simulation model of {cell.name}")
    lines += [f"// Written by cellchar.verilog from library {library_name} in {source}.",
              "// Edits are lost when the model is written again.",
              "",
              "`timescale 1ns/1ps",
              ""]

    if cell.holds:
        width = max(len(name) for name in cell.inputs + ["IQ"])
        header = "  ".join(f"{name:<{width}}" for name in cell.inputs)
        lines += [f"primitive {udp} (IQ, {', '.join(cell.inputs)});",
                  "    output IQ;",
                  "    reg    IQ;",
                  f"    input  {', '.join(cell.inputs)};",
                  "",
                  "    table",
                  f"    // {header}  :  {'IQ':<{width}}  :  IQ+"]
        for inputs, state, following in udp_rows(cell):
            row = "  ".join(f"{value:<{width}}" for value in inputs)
            lines.append(f"       {row}  :  {state:<{width}}  :  {following};")
        lines += ["    endtable",
                  "endprimitive",
                  ""]

    outputs = [port for port in ports if port == cell.output]
    inputs = [port for port in ports if port != cell.output]
    lines += ["`celldefine",
              f"module {cell.name} ({', '.join(ports)});",
              "",
              f"    input  {', '.join(inputs)};",
              f"    output {', '.join(outputs)};",
              "",
              "    // function"]
    if cell.holds:
        lines += ["    wire IQ;",
                  "",
                  f"    {udp} state (IQ, {', '.join(cell.inputs)});",
                  f"    buf ({cell.output}, IQ);"]
    else:
        wires, gates = primitives(cell.function, cell.output)
        if wires:
            lines += [f"    wire {', '.join(wires)};", ""]
        lines += [f"    {gate}" for gate in gates]

    width = max(len(name) for name in timing) if timing else 0
    lines += ["",
              "    // timing at the middle of the Liberty delay tables",
              "    specify"]
    for name, (rise, fall) in timing.items():
        lines.append(f"        ({name:<{width}} => {cell.output}) = ({rise!r}, {fall!r});")
    lines += ["    endspecify",
              "",
              "endmodule",
              "`endcelldefine",
              ""]
    return "\n".join(lines)


# --- cells --------------------------------------------------------------------

def signal_ports(cell, cells):
    """Ports of the cell's .subckt line without the supplies."""
    path = Path(cells) / f"{cell.name}.spice"
    if not path.is_file():
        raise VerilogError(f"{cell.name}: no netlist {path}")
    ports = netlist.read(path).function_ports
    if sorted(ports) != sorted(cell.ports):
        raise VerilogError(f"{cell.name}: netlist ports {' '.join(ports)} differ from the function table "
                           f"ports {' '.join(cell.ports)}")
    return ports


def write(liberty, out, names=None, table=function.TABLE, cells=CELLS):
    """Write DIR/CELL.v for the named cells, or for every table cell the Liberty holds."""
    if not Path(liberty).is_file():
        raise VerilogError(f"no Liberty file {liberty}")
    library = read(liberty)
    functions = function.load(table)
    present = {group.name for group in library.subgroups("cell")}
    if names:
        for name in names:
            if name not in functions:
                raise VerilogError(f"{name}: not in the function table {table}")
            if name not in present:
                raise VerilogError(f"{name}: not in the Liberty file {liberty}")
    else:
        names = [name for name in functions if name in present]
        if not names:
            raise VerilogError(f"no cell of the function table {table} is in the Liberty file {liberty}")

    # every model is built before the first is written, so a failure leaves no partial set
    texts = {}
    for name in names:
        cell = functions[name]
        texts[name] = model(cell, signal_ports(cell, cells), delays(library, cell), library.name,
                            source_name(liberty))

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = out / f"{name}.v"
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cellchar.verilog",
                                     description="Write Verilog cell models with specify delays from a Liberty file.")
    parser.add_argument("--lib", required=True, help="Liberty file")
    parser.add_argument("--out", required=True, help="folder for CELL.v")
    parser.add_argument("--functions", default=function.TABLE, help="cell function table")
    parser.add_argument("--cells", default=CELLS, help="folder of cell netlists")
    parser.add_argument("names", nargs="*", metavar="CELL")
    options = parser.parse_args(argv)
    try:
        for path in write(options.lib, options.out, options.names, options.functions, options.cells):
            print(os.fspath(path))
    except (VerilogError, LibertyError, function.FunctionError, netlist.NetlistError) as error:
        print(f"cellchar.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
