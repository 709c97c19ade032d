# ==============================================================================
# __main__.py                       command line of the cell synthesiser
# ==============================================================================

import argparse
import json
import sys
import time
from pathlib import Path

from cellsynth import devices, layout, lef, netlist, order, pitches, rules, template


def build_cell(name, rule_table, row, out, cells_folder):
    started = time.monotonic()
    cell = netlist.read(cells_folder / f"{name}.spice")
    arrangement = order.order_cell(cell)
    ordered = time.monotonic()

    specs = sorted({devices.DeviceSpec(device.kind, device.w, device.l) for device in cell.devices},
                   key=lambda spec: (spec.kind, spec.w, spec.l))
    drawn = devices.draw_devices(specs, pitches.magic_overrides(rule_table), out / "devices" / name)
    geometries = {(spec.kind, spec.w, spec.l): geometry for spec, geometry in drawn.items()}
    view = layout.assemble(cell, arrangement, geometries, rule_table, row)

    layers = layout.row_from_template(row).layers
    gds_path = out / "gds" / f"{name}.gds"
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    least = layout.write_gds(view, layers, gds_path)
    if least is not None and least * layout.DBU ** 2 < rule_table["M1.d"] - 1e-9:
        raise layout.LayoutError(f"{name}: a Metal1 piece of {least * layout.DBU ** 2:.4f} um2 is under M1.d")
    lef.write_lef(gds_path, cell, layers, row["cell"]["site"]["name"], out / "lef" / f"{name}.lef")

    finished = time.monotonic()
    record = {
        "cell": name,
        "sites": view.sites,
        "width_um": view.width * layout.DBU,
        "columns": len(arrangement.columns),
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
    build.add_argument("names", nargs="+")
    arguments = parser.parse_args(argv)

    rule_table = rules.load_table(Path(arguments.rules))
    row = template.load_template(Path(arguments.template))
    failed = False
    for name in arguments.names:
        try:
            record = build_cell(name, rule_table, row, Path(arguments.out), Path(arguments.cells))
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
