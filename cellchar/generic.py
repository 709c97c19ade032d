# ==============================================================================
# generic.py                        generic NCL gates and their techmap
# ==============================================================================
#
# Writes one behavioural Verilog module for each gate of the function table,
# named as the gate without its drive (th22r_x1 gives th22r), and the Yosys
# techmap that turns each generic module into the library cell of its name.
# A threshold gate's set and reset functions come from the table; between the
# two it holds.  Each generic gate has a DELAY parameter, 1 ns, so that a
# closed ring advances in time when it is simulated.
#
#   python3 -m cellchar.generic --out circuits/ncl_generic.v --techmap studies/techmap_cells.v

import argparse
import re
import sys
from pathlib import Path

from cellchar import function

RULE  = "=" * 77
DRIVE = re.compile(r"_x\d+$")


class GenericError(Exception):
    """A generic gate that cannot be written."""


# --- names --------------------------------------------------------------------

def generic_name(cell):
    """Generic module name of a library cell: the cell's name without its drive."""
    if not DRIVE.search(cell):
        raise GenericError(f"{cell}: a library cell name ends in its drive (_x1)")
    return DRIVE.sub("", cell)


def gates(cells, names=None):
    """Generic name to table cell, for every gate or for the names given, in table order.

    The first drive of a gate in the table stands for it.  A name that no gate
    of the table has stops the generator with that name.
    """
    found = {}
    for cell in cells.values():
        found.setdefault(generic_name(cell.name), cell)
    if names is None:
        return found
    missing = [name for name in names if name not in found]
    if missing:
        raise GenericError(f"no gate of the function table is named {', '.join(missing)}")
    return {name: found[name] for name in names}


# --- writers ------------------------------------------------------------------

def header(name, text, comment="//"):
    return [f"{comment} {RULE}", f"{comment} {name}{' ' * max(1, 33 - len(name))}{text}", f"{comment} {RULE}"]


def module(name, cell):
    """Behavioural module of one gate."""
    inputs = ", ".join(f"input {pin}" for pin in cell.inputs)
    lines = [f"module {name} #(parameter DELAY = 1) ({inputs}, output reg {cell.output});"]
    if cell.holds:
        lines += [f"    wire set   = {cell.set.verilog()};",
                  f"    wire reset = {cell.reset.verilog()};",
                  "    always @(set or reset)",
                  f"        if (set === 1'b1)        {cell.output} <= #DELAY 1'b1;",
                  f"        else if (reset === 1'b1) {cell.output} <= #DELAY 1'b0;"]
    else:
        lines += [f"    always @*",
                  f"        {cell.output} <= #DELAY {cell.function.verilog()};"]
    lines.append("endmodule")
    return lines


def modules(cells, source):
    lines = header("ncl_generic.v", "generic NCL gates")
    lines += [f"// Written by cellchar.generic from the function table ({source}).",
              "// Edits are lost when the file is written again.",
              "// A threshold gate's output is X from time zero until set or reset is 1,",
              "// and holds while both are 0.", "", "`timescale 1ns/1ps", ""]
    for name, cell in cells.items():
        kind = "threshold gate" if cell.holds else "gate"
        lines.append(f"// {name}: {kind} of {cell.name}")
        lines += module(name, cell) + [""]
    return "\n".join(lines)


def techmap(cells, source):
    lines = header("techmap_cells.v", "generic NCL gates to library cells")
    lines += [f"// Written by cellchar.generic from the function table ({source}).",
              "// Edits are lost when the file is written again.", ""]
    for name, cell in cells.items():
        ports = cell.inputs + [cell.output]
        joined = ", ".join(f".{pin}({pin})" for pin in ports)
        lines += [f"module {name} #(parameter DELAY = 1) ({', '.join(f'input {pin}' for pin in cell.inputs)}, "
                  f"output {cell.output});",
                  f"    {cell.name} _TECHMAP_REPLACE_ ({joined});",
                  "endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cellchar.generic")
    parser.add_argument("--table", default=str(function.TABLE), help="cell function table")
    parser.add_argument("--out", required=True, help="generic gate modules to write")
    parser.add_argument("--techmap", required=True, help="Yosys techmap to write")
    parser.add_argument("names", nargs="*", help="generic gates to write (default: every gate of the table)")
    arguments = parser.parse_args(argv)
    try:
        cells = gates(function.load(Path(arguments.table)), arguments.names or None)
    except (function.FunctionError, GenericError) as error:
        print(f"cellchar.generic: {error}", file=sys.stderr)
        return 1
    source = "cells/functions.toml" if Path(arguments.table).resolve() == function.TABLE else arguments.table
    Path(arguments.out).write_text(modules(cells, source))
    Path(arguments.techmap).write_text(techmap(cells, source))
    print(f"cellchar.generic: {len(cells)} gates in {arguments.out} and {arguments.techmap}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
