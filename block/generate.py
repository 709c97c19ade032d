# ==============================================================================
# generate.py                       routed block of a stage, for ORFS
# ==============================================================================
#
# Writes the Verilog, SDC and ORFS config.mk of one stage's block from the
# stage's cell list.  Stage 1 is a Muller pipeline of th22_x1 C-elements
# with a completion tree, beside the kit's nand2, inverter and buffer.  From
# stage 2 the block is the mapped register ring (--ring, the netlist that
# cellchar.circuits map writes), with its ports kept.  Every cell of the list
# that the pipeline or ring does not use is hung twice on its signals, with
# its output buffered to a port; an override pin (RST, SET) comes from a port
# of its own name, which for RST is the ring's reset.  The SDC breaks every
# loop at a stated arc (Architecture, section 6.3), and a loop left unbroken
# stops the generator.
#
#   python3 block/generate.py --stage central --out build/block/central
#   python3 block/generate.py --stage sequential --ring build/circuits/register_ring_mapped.v \
#       --out build/block/sequential

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cellchar import circuits, function, liberty  # noqa: E402
from cellsynth import netlist  # noqa: E402

PIPELINE_CELL = "th22_x1"
STAGES = 6
KIT_CELLS = {"nand2": "sg13g2_nand2_1", "inv": "sg13g2_inv_1", "buf": "sg13g2_buf_1"}
# output pins of the kit's combinational cells, for the loop check
KIT_OUTPUTS = {"X", "Y"}
# the ring's names (circuits/register_ring.v): register 0's gates, and the
# data and request inputs of every register gate
RING_FIRST = "u_r0_"
RING_DATA, RING_REQUEST = "A", "B"
KIT_LEF = "$(PLATFORM_DIR)/lef/sg13g2_stdcell.lef"
# core side: utilisation over the summed cell area, never under the least side
UTILISATION = 0.25
# The platform's pdn.tcl puts its first TopMetal1 and TopMetal2 straps 13.6 um
# into the core, and PDN-0185 asked for 40 um of strap width past that offset
# (53.6 um) on a 52.92 um core; the row snapping of the core's corner takes up
# to one row more, so the least side is 60 um.
LEAST_CORE_SIDE = 60.0
CORE_MARGIN = 17.5
ROW_HEIGHT = 3.78
SITE_WIDTH = 0.48
LIBRARY = "blueprint_gates"
CORNERS = {"TYP": "typ_1p20V_25C", "SLOW": "slow_1p08V_125C"}
FILL_CELLS = "sg13g2_fill_1 sg13g2_fill_2"


class BlockError(Exception):
    pass


# --- inputs -------------------------------------------------------------------

def stage_cells(stage_file):
    """Cell list of a stage configuration."""
    try:
        return liberty.configured_cells(stage_file)
    except liberty.LibertyError as error:
        raise BlockError(str(error)) from None


def read_cells(names, folder, pipeline=True):
    """Netlist of every listed cell; an unknown cell stops the generator with its name."""
    cells = {}
    for name in names:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise BlockError(f"unknown cell {name}: no netlist {path}")
        cells[name] = netlist.read(path)
    if pipeline and PIPELINE_CELL not in cells:
        raise BlockError(f"the stage lists no {PIPELINE_CELL}, which the pipeline is made of")
    return cells


class Ring:
    """Ports, wires and instances of the mapped ring."""

    def __init__(self, name, inputs, outputs, wires, instances):
        self.name, self.inputs, self.outputs = name, inputs, outputs
        self.wires, self.instances = wires, instances


def read_ring(path):
    """The mapped ring: one flat module of scalar ports, wires and cell instances, nothing else."""
    try:
        text = circuits.strip_comments(Path(path).read_text())
    except OSError as error:
        raise BlockError(f"missing mapped ring {path} ({error.strerror})") from error
    modules = re.findall(r"^\s*module\s+(\w+)\s*\((.*?)\)\s*;(.*?)^\s*endmodule\b", text, re.M | re.S)
    if len(modules) != 1:
        raise BlockError(f"{path}: {len(modules)} modules, the mapped ring is one flat module")
    name, _, body = modules[0]
    declared = {"input": [], "output": [], "wire": []}
    instances = circuits.instances(body)
    rest = circuits.INSTANCE.sub("", body)
    for statement in (part.strip() for part in rest.split(";")):
        if not statement:
            continue
        words = statement.split(None, 1)
        if words[0] not in declared or len(words) != 2 or "[" in words[1]:
            raise BlockError(f"{path}: cannot read '{statement[:60]}' (only scalar ports, wires and cells)")
        declared[words[0]] += [net.strip() for net in words[1].split(",")]
    if not instances:
        raise BlockError(f"{path}: no cell instance")
    ports = set(declared["input"]) | set(declared["output"])
    wires = [net for net in dict.fromkeys(declared["wire"]) if net not in ports]
    return Ring(name, declared["input"], declared["output"], wires, instances)


def lef_area(path):
    """Area in um2 from the SIZE line of a one-macro LEF."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"missing LEF {path} ({error.strerror})") from error
    found = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not found:
        raise BlockError(f"{path}: no SIZE line")
    return float(found.group(1)) * float(found.group(2))


# --- netlist ------------------------------------------------------------------

class Netlist:
    """Instances of the block, by name, with their pin connections."""

    def __init__(self, name):
        self.name = name
        self.inputs, self.outputs, self.wires = [], [], []
        self.instances = []

    def add(self, cell, name, pins):
        self.instances.append((cell, name, pins))

    def wire(self, name):
        self.wires.append(name)
        return name

    def verilog(self, header):
        ports = self.inputs + self.outputs
        lines = header + [f"module {self.name} ({', '.join(ports)});"]
        lines += [f"  input {name};" for name in self.inputs]
        lines += [f"  output {name};" for name in self.outputs]
        lines += [f"  wire {name};" for name in self.wires]
        lines.append("")
        for cell, name, pins in self.instances:
            joined = ", ".join(f".{pin}({net})" for pin, net in pins.items())
            lines.append(f"  {cell} {name} ({joined});")
        lines += ["", "endmodule", ""]
        return "\n".join(lines)


def pipeline(block, cells):
    """Muller pipeline of STAGES C-elements and its completion tree; returns the stage outputs."""
    cell = cells[PIPELINE_CELL]
    first, second = cell.inputs[:2]
    output = cell.outputs[0]
    block.inputs += ["req", "en", "ack"]
    block.outputs += ["out", "done", "req_ack"]
    gated = block.wire("req_gated_n")
    block.add(KIT_CELLS["nand2"], "u_gate", {"A": "req", "B": "en", "Y": gated})
    start = block.wire("req_gated")
    block.add(KIT_CELLS["inv"], "u_gate_inv", {"A": gated, "Y": start})
    stage = [block.wire(f"c{index}") for index in range(STAGES)]
    back = [block.wire(f"c{index}_n") for index in range(1, STAGES)] + [block.wire("ack_n")]
    for index in range(1, STAGES):
        block.add(KIT_CELLS["inv"], f"u_back{index}", {"A": stage[index], "Y": back[index - 1]})
    block.add(KIT_CELLS["inv"], "u_back_ack", {"A": "ack", "Y": back[-1]})
    broken = []
    for index in range(STAGES):
        ahead = start if index == 0 else stage[index - 1]
        name = f"u_c{index}"
        block.add(PIPELINE_CELL, name, {first: ahead, second: back[index], output: stage[index]})
        broken.append((name, second, output))
    # completion tree over the stage outputs
    level, number = list(stage), 0
    while len(level) > 1:
        joined = []
        for index in range(0, len(level) - 1, 2):
            net = block.wire(f"t{number}")
            block.add(PIPELINE_CELL, f"u_t{number}", {first: level[index], second: level[index + 1], output: net})
            joined.append(net)
            number += 1
        if len(level) % 2:
            joined.append(level[-1])
        level = joined
    block.add(KIT_CELLS["buf"], "u_done", {"A": level[0], "X": "done"})
    block.add(KIT_CELLS["buf"], "u_out", {"A": stage[-1], "X": "out"})
    block.add(KIT_CELLS["buf"], "u_req_ack", {"A": back[0], "X": "req_ack"})
    return stage, broken


def override_pins(names, table=function.TABLE):
    """Override pin of each listed cell that the function table gives one."""
    cells = function.load(table)
    return {name: cells[name].override for name in names if name in cells and cells[name].override}


def hang(block, cells, stage, overrides, used=(PIPELINE_CELL,)):
    """Every cell not used yet, used twice on the given signals, each output buffered to a port.

    An override pin is driven from a block input of its own name, so that the
    block can be reset and the pin is never tied to a data signal.
    """
    turn = 0
    for name in sorted(cells):
        if name in used:
            continue
        cell = cells[name]
        for copy in range(2):
            pins = {}
            for port in cell.inputs:
                if port == overrides.get(name):
                    pins[port] = port.lower()
                    if port.lower() not in block.inputs:
                        block.inputs.append(port.lower())
                    continue
                pins[port] = stage[turn % len(stage)]
                turn += 1
            for port in cell.outputs:
                net = block.wire(f"{name}_{copy}_{port}")
                pins[port] = net
                block.outputs.append(f"{name}_{copy}_{port}_q")
                block.add(KIT_CELLS["buf"], f"u_{name}_{copy}_{port}_q", {"A": net, "X": f"{name}_{copy}_{port}_q"})
            block.add(name, f"u_{name}_{copy}", pins)


def build_netlist(stage_name, cells, overrides=None):
    block = Netlist(f"block_{stage_name}")
    stage, broken = pipeline(block, cells)
    hang(block, cells, stage, overrides or {})
    return block, broken


def ring_netlist(stage_name, cells, ring, overrides=None):
    """The mapped ring with its ports, and every listed cell it does not use hung on its signals.

    Each backward loop (a register, the completion of the next, the register)
    is broken at the request input of every register gate, and the forward
    loop through the four registers at the data input of register 0's gates.
    """
    block = Netlist(f"ring_{stage_name}")
    block.inputs += ring.inputs
    block.outputs += ring.outputs
    block.wires += ring.wires
    table = function.load()
    broken = []
    for cell, name, pins in ring.instances:
        if not cell.startswith("sg13g2_") and cell not in cells:
            raise BlockError(f"the ring uses {cell} ({name}), which the stage does not list")
        block.add(cell, name, pins)
        if cell in table and table[cell].override:
            output = table[cell].output
            broken.append((name, RING_REQUEST, output))
            if name.startswith(RING_FIRST):
                broken.append((name, RING_DATA, output))
    if not any(name.startswith(RING_FIRST) for name, _, _ in broken):
        raise BlockError(f"the ring has no register gate named {RING_FIRST}*, where its forward loop is broken")
    used = {cell for cell, _, _ in ring.instances}
    hang(block, cells, ring.outputs + ring.wires, overrides or {}, used)
    return block, broken


def outputs_of(cell, cells):
    """Output pins of a library or kit cell."""
    if cell in cells:
        return set(cells[cell].outputs)
    if cell.startswith("sg13g2_"):
        return KIT_OUTPUTS
    raise BlockError(f"no pins known for cell {cell}")


def loop(block, cells, broken):
    """One loop of nets left after the broken arcs, or None."""
    return circuits.loop(block.instances, lambda cell: outputs_of(cell, cells),
                         {(name, pin) for name, pin, _ in broken})


# --- constraints and configuration --------------------------------------------

PIPELINE_LOOPS = "each pipeline loop passes through the acknowledge input of a stage"
RING_LOOPS = "loops: the request input of every register gate, the data input of register 0's gates"


def sdc(block, broken, header, why):
    lines = header + [f"current_design {block.name}", "",
                      "# no clock: a virtual one times the ports",
                      "create_clock -name vclk -period 20",
                      "set_input_delay 0 -clock vclk [all_inputs]",
                      "set_output_delay 0 -clock vclk [all_outputs]", "",
                      f"# {why}"]
    for name, pin, output in broken:
        lines.append(f"set_disable_timing -from {pin} -to {output} [get_cells {name}]")
    return "\n".join(lines) + "\n"


def modelled(path):
    """Cell names of a Liberty file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"missing Liberty {path} ({error.strerror})") from error
    return set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, re.MULTILINE))


def stub_library(cells, areas, header):
    """Liberty with the area and pins of cells that have no characterised model yet, and nothing else.

    The flow needs every instance in a Liberty file; a stub cell carries no
    timing, power or function, so the block's timing through it is not
    analysed.
    """
    lines = header + ["library (blueprint_gates_stubs) {", "  delay_model : table_lookup;",
                      "  capacitive_load_unit (1,pf);", '  time_unit : "1ns";', '  voltage_unit : "1V";',
                      '  current_unit : "1uA";', '  leakage_power_unit : "1pW";', "  nom_process : 1;",
                      "  nom_temperature : 25;", "  nom_voltage : 1.2;"]
    for name, cell in sorted(cells.items()):
        lines += [f"  cell ({name}) {{", f"    area : {areas[name]:.4f};"]
        for port in cell.function_ports:
            direction = "input" if port in cell.inputs else "output"
            lines += [f"    pin ({port}) {{", f"      direction : {direction};", "    }"]
        lines.append("  }")
    lines += ["}", ""]
    return "\n".join(lines)


def core_side(area):
    """Core side in um: area over the utilisation, never under the least side, in whole rows."""
    side = max(math.sqrt(area / UTILISATION), LEAST_CORE_SIDE)
    return math.ceil(side / ROW_HEIGHT) * ROW_HEIGHT


def config(block, names, paths, side, header):
    """ORFS config.mk of the block; every path is absolute."""
    die = 2 * CORE_MARGIN + side
    lines = header + [
        f"export DESIGN_NAME     = {block.name}",
        f"export DESIGN_NICKNAME = {block.name}",
        "export PLATFORM        = ihp-sg13g2",
        "",
        "# --- sources " + "-" * 66,
        "",
        f"export VERILOG_FILES = {paths['verilog']}",
        f"export SDC_FILE      = {paths['sdc']}",
        "",
        "# --- library cells " + "-" * 60,
        "",
        "export ADDITIONAL_LEFS = " + " ".join(str(paths['lef'] / f"{name}.lef") for name in names),
        "export ADDITIONAL_GDS  = " + " ".join(str(paths['gds'] / f"{name}.gds") for name in names),
    ]
    for key, corner in CORNERS.items():
        libraries = [paths["lib"] / f"{LIBRARY}_{corner}.lib"] + ([paths["stubs"]] if paths.get("stubs") else [])
        lines.append(f"export ADDITIONAL_{key}_LIBS = {' '.join(str(path) for path in libraries)}")
    lines += [
        "",
        "# --- floorplan and placement " + "-" * 50,
        "",
        f"export DIE_AREA  = 0 0 {die:.2f} {die:.2f}",
        f"export CORE_AREA = {CORE_MARGIN} {CORE_MARGIN} {CORE_MARGIN + side:.2f} {CORE_MARGIN + side:.2f}",
        "export PLACE_DENSITY     = 0.45",
        "export GPL_TIMING_DRIVEN = 0",
        f"export FILL_CELLS        = {FILL_CELLS}",
        "",
        "# --- runs " + "-" * 69,
        "",
        "export OR_SEED   = 1",
        "export NUM_CORES = $(shell nproc)",
        "",
    ]
    return "\n".join(lines)


def generate(stage_name, stage_file, cells_folder, views, out, ring=None):
    """Write the block's Verilog, SDC and config.mk into out; returns the config path."""
    names = stage_cells(stage_file)
    cells = read_cells(names, cells_folder, pipeline=ring is None)
    views = Path(views).resolve()
    paths = {"lef": views / "lef", "gds": views / "gds", "lib": views / "lib"}
    for name in names:
        for kind in ("lef", "gds"):
            if not (paths[kind] / f"{name}.{kind}").is_file():
                raise BlockError(f"missing {kind.upper()} of {name}: {paths[kind] / (name + '.' + kind)}")
    for corner in CORNERS.values():
        if not (paths["lib"] / f"{LIBRARY}_{corner}.lib").is_file():
            raise BlockError(f"missing Liberty {paths['lib'] / (LIBRARY + '_' + corner + '.lib')}")
    if ring is None:
        block, broken = build_netlist(stage_name, cells, override_pins(names))
        why = PIPELINE_LOOPS
    else:
        block, broken = ring_netlist(stage_name, cells, read_ring(ring), override_pins(names))
        why = RING_LOOPS
    left = loop(block, cells, broken)
    if left:
        raise BlockError(f"a loop is left unbroken in {block.name}: {' -> '.join(left)}")
    areas = {name: lef_area(paths["lef"] / f"{name}.lef") for name in names}
    area = sum(areas[cell] for cell, _, _ in block.instances if cell in cells)
    # kit cells taken at the size of the kit's buffer, 1.92 x 3.78 um, the largest of the three
    area += sum(1.92 * ROW_HEIGHT for cell, _, _ in block.instances if cell not in cells)
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    paths.update(verilog=out / f"{block.name}.v", sdc=out / "constraint.sdc")
    banner = "=" * 78
    generated = f"generated by block/generate.py from the stage's cell list ({stage_file})"
    if ring is not None:
        generated += f" and the mapped ring ({ring})"
    paths["verilog"].write_text(block.verilog([f"// {banner}", f"// {block.name}.v", f"// {generated}",
                                               f"// {banner}", ""]))
    header = [f"# {banner}", "# constraint.sdc", f"# {generated}", f"# {banner}", ""]
    paths["sdc"].write_text(sdc(block, broken, header, why))
    known = set.intersection(*(modelled(paths["lib"] / f"{LIBRARY}_{corner}.lib") for corner in CORNERS.values()))
    stubs = {name: cells[name] for name in names if name not in known}
    if stubs:
        paths["stubs"] = out / "stubs.lib"
        paths["stubs"].write_text(stub_library(stubs, areas, [f"/* {banner}", "   stubs.lib", f"   {generated};",
                                                              "   area and pins only, for cells with no model yet",
                                                              f"   {banner} */", ""]))
    path = out / "config.mk"
    path.write_text(config(block, names, paths, core_side(area),
                           [f"# {banner}", "# config.mk", f"# {generated}", f"# {banner}", ""]))
    return path, block


def main(argv=None):
    parser = argparse.ArgumentParser(prog="block/generate.py")
    parser.add_argument("--stage", required=True)
    parser.add_argument("--stage-file", help="default signoff/stage-STAGE.toml")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--views", default="build", help="folder with lef/, gds/ and lib/ of the cells")
    parser.add_argument("--ring", help="mapped register ring; without it the block is the pipeline")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    stage_file = arguments.stage_file or f"signoff/stage-{arguments.stage}.toml"
    try:
        path, block = generate(arguments.stage, stage_file, arguments.cells, arguments.views, arguments.out,
                               arguments.ring)
    except (BlockError, netlist.NetlistError, function.FunctionError) as error:
        print(f"block: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"block: {path} ({len(block.instances)} instances)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
