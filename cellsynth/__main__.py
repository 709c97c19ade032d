# ==============================================================================
# __main__.py                       command line of the cell synthesiser
# ==============================================================================

import argparse
import json
import sys
import time
from pathlib import Path

from cellsynth import devices, layout, lef, netlist, order, pitches, rules, template


ORDERS_TRIED = 12
ORDERS_WITH_FEW_METAL2 = 4
EXTRA_SITES = 2

# Metal2 settings in the order they are tried at one width
METAL2_STEPS = {"none": ("none",), "crossing": ("none", "crossing", "every")}


def crossing_nets(arrangement):
    """Signal nets with a contacted junction in both rows: the nets that must cross the row's middle."""
    sides = []
    for row in (arrangement.nmos, arrangement.pmos):
        nets = set()
        for junction in row:
            if junction.kind in ("contact", "end", "break"):
                nets |= {junction.left_net, junction.right_net}
        sides.append(nets - {None, order.POWER, order.GROUND})
    return sides[0] & sides[1]


def attempt_plan(widths, metal2="crossing", extra=EXTRA_SITES):
    """Tries as (sites, rank, setting), given each ranked order's narrowest width in sites.

    From the least width over all orders up to extra sites more, each width is
    tried on poly and Metal1 alone, then with Metal2 for the nets that cross
    the row's middle (on the best few orders), then with Metal2 for every net.
    At each step only the orders whose columns fit the width are tried, best
    rank first.
    """
    if not widths:
        return []
    least = min(widths)
    plan = []
    for sites in range(least, least + extra + 1):
        fitting = [rank for rank, width in enumerate(widths) if width <= sites]
        for setting in METAL2_STEPS[metal2]:
            ranks = fitting[:ORDERS_WITH_FEW_METAL2] if setting == "crossing" else fitting
            plan += [(sites, rank, setting) for rank in ranks]
    return plan


def offered_metal2(setting, arrangement):
    """Router argument for a Metal2 setting: False, True or the set of crossing nets."""
    if setting == "none":
        return False
    if setting == "every":
        return True
    return crossing_nets(arrangement)


def place_and_route(cell, candidates, geometries, rule_table, row, metal2="crossing", extra=EXTRA_SITES,
                    finish=None):
    """The first try that routes, its rank and width, and every try before it.

    Each try is a record of sites, order rank, Metal2 setting, the nets
    offered Metal2 and the outcome.  finish(view) writes the routed view and
    may refuse it with a LayoutError, which counts as a failed try.  When
    none routes, the error names the widths tried.
    """
    widths = [layout.narrowest_sites(arrangement, rule_table, row) for arrangement in candidates]
    tries = []
    for sites, rank, setting in attempt_plan(widths, metal2, extra):
        arrangement = candidates[rank]
        offered = offered_metal2(setting, arrangement)
        if setting == "crossing" and not offered:
            continue
        record = {"sites": sites, "order": rank, "metal2": setting,
                  "offered": sorted(offered) if isinstance(offered, set) else setting}
        try:
            view = layout.assemble(cell, arrangement, geometries, rule_table, row, metal2=offered, sites=sites)
            if finish is not None:
                finish(view)
        except (layout.RouteError, layout.LayoutError) as error:
            record["result"] = str(error)
            tries.append(record)
            continue
        record["result"] = "routed"
        tries.append(record)
        return rank, arrangement, view, tries, min(widths)
    tried = sorted({record["sites"] for record in tries})
    span = f"{tried[0]} to {tried[-1]} sites" if len(tried) > 1 else f"{tried[0]} sites" if tried else "no width"
    last = tries[-1]["result"] if tries else "no try"
    error = layout.RouteError(f"{cell.name}: none of {len(candidates)} orders routes at {span} "
                              f"({len(tries)} tries); last: {last}")
    error.tries = tries
    error.narrowest = min(widths) if widths else None
    raise error


def build_cell(name, rule_table, row, out, cells_folder, metal2="crossing", extra=EXTRA_SITES):
    """Synthesise one cell into out; its report is written whether it routes or not."""
    started = time.monotonic()
    report = out / "reports" / f"{name}.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    if report.exists():
        report.unlink()
    cell = netlist.read(cells_folder / f"{name}.spice")
    candidates = order.ranked_orders(cell, ORDERS_TRIED)
    ordered = time.monotonic()

    specs = sorted({devices.DeviceSpec(device.kind, device.w, device.l) for device in cell.devices},
                   key=lambda spec: (spec.kind, spec.w, spec.l))
    drawn = devices.draw_devices(specs, pitches.magic_overrides(rule_table), out / "devices" / name)
    geometries = {(spec.kind, spec.w, spec.l): geometry for spec, geometry in drawn.items()}
    layers = layout.row_from_template(row).layers
    gds_path = out / "gds" / f"{name}.gds"
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    if gds_path.exists():
        gds_path.unlink()

    record = {"cell": name, "devices": len(cell.devices), "columns": len(candidates[0].columns),
              "orders": len(candidates), "order_seconds": round(ordered - started, 2)}
    try:
        rank, arrangement, view, tries, narrowest = place_and_route(
            cell, candidates, geometries, rule_table, row, metal2, extra,
            finish=lambda view: layout.write_cell_gds(view, layers, gds_path, rule_table))
    except layout.RouteError as error:
        # a try refused for its least area leaves its GDS behind
        if gds_path.exists():
            gds_path.unlink()
        record.update({"result": "failed", "reason": str(error), "narrowest_sites": error.narrowest,
                       "tries": error.tries, "synthesis_seconds": round(time.monotonic() - started, 2)})
        report.write_text(json.dumps(record, indent=2) + "\n")
        raise
    lef.write_lef(gds_path, cell, layers, row["cell"]["site"]["name"], out / "lef" / f"{name}.lef")

    record.update({
        "result": "routed",
        "sites": view.sites,
        "narrowest_sites": narrowest,
        "width_um": view.width * layout.DBU,
        "columns": len(arrangement.columns),
        "order": [column.gate for column in arrangement.columns],
        "gate_x_um": [round(x * layout.DBU, 3) for x in view.gates],
        "order_rank": rank,
        "metal2_nets": view.metal2_nets,
        "route_passes": view.route_attempts,
        "tries": tries,
        "synthesis_seconds": round(time.monotonic() - started, 2),
    })
    report.write_text(json.dumps(record, indent=2) + "\n")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cellsynth")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build")
    build.add_argument("--rules", default="tech/sg13g2_rules.json")
    build.add_argument("--template", default="tech/row_template.json")
    build.add_argument("--cells", default="cells")
    build.add_argument("--out", default="build")
    build.add_argument("--metal2", choices=("crossing", "none"), default="crossing",
                       help="offer Metal2 to the nets that must cross (default), or to no net")
    build.add_argument("names", nargs="+")
    arguments = parser.parse_args(argv)

    rule_table = rules.load_table(Path(arguments.rules))
    row = template.load_template(Path(arguments.template))
    failed = False
    for name in arguments.names:
        try:
            record = build_cell(name, rule_table, row, Path(arguments.out), Path(arguments.cells), arguments.metal2)
        except (layout.LayoutError, netlist.NetlistError, devices.DeviceError, lef.AbstractError,
                layout.RouteError) as error:
            print(f"{name}: FAILED: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name}: {record['sites']} sites ({record['width_um']:.2f} um), {record['devices']} devices, "
              f"{record['columns']} columns, order {record['order_seconds']} s, "
              f"synthesis {record['synthesis_seconds']} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
