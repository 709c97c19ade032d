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


def place_and_route(cell, candidates, geometries, rule_table, row, metal2="crossing"):
    """The first candidate order that routes, and the failures before it.

    With metal2 "crossing", Metal2 is offered first only to the nets that join
    both rows, on the best few orders, and then to every net on every order.
    With metal2 "none", every order is tried on poly and Metal1 alone.
    """
    failures = []
    if metal2 == "none":
        attempts = [(rank, arrangement, False) for rank, arrangement in enumerate(candidates)]
    else:
        attempts = [(rank, arrangement, crossing_nets(arrangement))
                    for rank, arrangement in enumerate(candidates[:ORDERS_WITH_FEW_METAL2])]
        attempts += [(rank, arrangement, True) for rank, arrangement in enumerate(candidates)]
    for rank, arrangement, metal2 in attempts:
        try:
            view = layout.assemble(cell, arrangement, geometries, rule_table, row, metal2=metal2)
            return rank, arrangement, view, failures
        except layout.RouteError as error:
            if isinstance(metal2, bool):
                offered = "every net" if metal2 else "no net"
            else:
                offered = " ".join(sorted(metal2)) or "no net"
            failures.append(f"order {rank}, Metal2 for {offered}: {error}")
    raise layout.RouteError(f"{cell.name}: none of {len(candidates)} orders routes; "
                            + " | ".join(failures[-3:]))


def build_cell(name, rule_table, row, out, cells_folder, metal2="crossing"):
    started = time.monotonic()
    cell = netlist.read(cells_folder / f"{name}.spice")
    candidates = order.ranked_orders(cell, ORDERS_TRIED)
    ordered = time.monotonic()

    specs = sorted({devices.DeviceSpec(device.kind, device.w, device.l) for device in cell.devices},
                   key=lambda spec: (spec.kind, spec.w, spec.l))
    drawn = devices.draw_devices(specs, pitches.magic_overrides(rule_table), out / "devices" / name)
    geometries = {(spec.kind, spec.w, spec.l): geometry for spec, geometry in drawn.items()}
    rank, arrangement, view, failures = place_and_route(cell, candidates, geometries, rule_table, row, metal2)

    layers = layout.row_from_template(row).layers
    gds_path = out / "gds" / f"{name}.gds"
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write_cell_gds(view, layers, gds_path, rule_table)
    lef.write_lef(gds_path, cell, layers, row["cell"]["site"]["name"], out / "lef" / f"{name}.lef")

    finished = time.monotonic()
    record = {
        "cell": name,
        "sites": view.sites,
        "width_um": view.width * layout.DBU,
        "columns": len(arrangement.columns),
        "order": [column.gate for column in arrangement.columns],
        "order_rank": rank,
        "orders_failed": failures,
        "devices": len(cell.devices),
        "order_seconds": round(ordered - started, 2),
        "synthesis_seconds": round(finished - started, 2),
        "route_attempts": view.route_attempts,
        "metal2": view.metal2_reasons,
    }
    report = out / "reports" / f"{name}.json"
    report.parent.mkdir(parents=True, exist_ok=True)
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
