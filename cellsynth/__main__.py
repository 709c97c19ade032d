# ==============================================================================
# __main__.py                       command line of the cell synthesiser
# ==============================================================================

import argparse
import json
import sys
import time
from pathlib import Path

from cellsynth import devices, exact, layout, lef, netlist, order, pitches, rules, template
from cellsynth.survey import digest


ORDERS_TRIED = 12
METAL2_ROUNDS = 4
METAL2_ORDERS = 2
EXTRA_SITES = 2
# tries that take one Metal2 net back onto poly and Metal1 after a route with two or more
RELEASE_TRIES = 8
# the Metal2 offer of the last step at a width, as a try's report names it
EVERY_NET = ("every signal net",)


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


def signal_nets(cell):
    nets = {net for device in cell.devices for net in (device.gate, device.drain, device.source)}
    return nets - {order.POWER, order.GROUND}


def next_metal2_net(cell, arrangement, offered, clashes):
    """The next net to offer Metal2: a crossing net, then the net with the most clashing moves in the
    last failed negotiation, then any other signal net; each group by name where it ties."""
    signals = signal_nets(cell) - set(offered)
    crossing = sorted(crossing_nets(arrangement) & signals)
    if crossing:
        return crossing[0]
    clashing = sorted((-count, net) for net, count in clashes.items() if net in signals)
    if clashing:
        return clashing[0][1]
    return min(signals) if signals else None


def clash_counts(error):
    """Clashing items of each net in a failed negotiation."""
    return {net: len(items) for net, items in getattr(error, "clashing", {}).items()}


def release_metal2(view, attempt, tries=RELEASE_TRIES):
    """Metal2 nets taken back onto poly and Metal1 one at a time, by name, while a try routes.

    attempt(offered) routes the same order and width with Metal2 offered to
    the nets named, and returns (view, decision, passes).  Each net that
    stays on Metal2 carries the try that failed without it.  A route with
    one Metal2 net is kept as it is: poly and Metal1 alone failed before
    Metal2 was offered.  A net that failed once is not tried again after
    another net is released.  Returns the view kept and the tries left.
    """
    current = view
    if len(current.metal2_nets) < 2:
        return current, tries
    sent = dict(view.metal2_proofs)
    failed = {}
    progress = True
    while progress and tries > 0:
        progress = False
        for net in sorted(current.metal2_nets):
            if net in failed or tries <= 0 or len(current.metal2_nets) < 2:
                continue
            others = [other for other in sorted(current.metal2_nets) if other != net]
            tries -= 1
            routed, _, passes = attempt(others)
            if routed is None:
                failed[net] = (f"not found in {passes} passes on poly and Metal1 with Metal2 kept for "
                               f"{' '.join(others)}")
                continue
            current, progress = routed, True
            break
    current.metal2_proofs = {net: failed.get(net, sent.get(net, "")) for net in current.metal2_nets}
    return current, tries


def place_and_route(cell, candidates, geometries, rule_table, row, metal2="offered", extra=EXTRA_SITES,
                    finish=None, limit=exact.CONFLICTS):
    """The first try that routes, its rank and width, and every try before it.

    From the least width over all orders up to extra sites more, each width
    is tried in four steps: the negotiated router on every order whose
    columns fit, on poly and Metal1; the exact model on each of them; then,
    on the best METAL2_ORDERS of them, Metal2 offered one more net in each
    of up to METAL2_ROUNDS rounds; last, the negotiated router on every
    order that fits with Metal2 offered to every signal net at once.  A
    round tries the negotiated router on every such order before the model
    runs on any.  Each net on Metal2
    carries the finding that sent it there: the model's proof, or the
    passes and conflicts spent without a route.  finish(view) writes the
    routed view and may refuse it with a LayoutError, which counts as a
    failed try.  A route with two or more Metal2 nets is then released net
    by net (release_metal2).
    """
    widths = [layout.narrowest_sites(arrangement, rule_table, row) for arrangement in candidates]
    tries = []
    clashes = {}
    grids = {}

    def attempt(sites, rank, offered, method):
        record = {"sites": sites, "order": rank, "metal2": list(offered), "method": method}
        started = time.monotonic()
        metal2 = True if offered == EVERY_NET else set(offered) if offered else False
        try:
            view = layout.assemble(cell, candidates[rank], geometries, rule_table, row,
                                   metal2=metal2, sites=sites, method=method,
                                   limit=limit, grids=grids.setdefault(rank, {}))
            if finish is not None:
                finish(view)
        except (layout.RouteError, layout.LayoutError) as error:
            decision = getattr(error, "decision", None)
            record.update(result=decision.status if decision else "failed", reason=str(error),
                          seconds=round(time.monotonic() - started, 2))
            if decision is not None:
                record.update(work=round(decision.work, 3), conflicts=decision.conflicts, terms=decision.terms)
            else:
                record["passes"] = getattr(error, "passes", 0)
            tries.append(record)
            clashes[rank] = clash_counts(error) if method == "negotiate" else clashes.get(rank, {})
            return None, decision, record.get("passes", 0)
        record.update(result="routed", reason=view.method, seconds=round(time.monotonic() - started, 2))
        tries.append(record)
        return view, None, getattr(view, "route_attempts", 0)

    def why(passes, decision):
        """The finding that sends one more net to Metal2 at an order."""
        if decision is None:
            return f"not found in {passes} passes, and the exact model's route was refused when written"
        if decision.status == exact.INFEASIBLE:
            return decision.text()
        if decision.terms > exact.TERMS:
            return (f"not found in {passes} passes on grid {decision.grid}, with no exact decision because its "
                    f"model would hold {decision.terms} pair terms, over the limit of {exact.TERMS}")
        return f"not found in {passes} passes and {decision.conflicts} conflicts on grid {decision.grid}"

    def release(view, sites, rank):
        """The view with its Metal2 nets taken back onto poly and Metal1 one at a time where that routes."""
        kept, left = release_metal2(view, lambda offered: attempt(sites, rank, offered, "negotiate"), RELEASE_TRIES)
        # a refused try may have written over the layout kept
        if left < RELEASE_TRIES and finish is not None:
            finish(kept)
        return kept

    least = min(widths) if widths else None
    for sites in range(least, least + extra + 1) if widths else ():
        fitting = [rank for rank, width in enumerate(widths) if width <= sites]
        passes = {}
        for rank in fitting:
            view, _, passes[rank] = attempt(sites, rank, (), "negotiate")
            if view is not None:
                return rank, candidates[rank], view, tries, least

        findings = {}
        for rank in fitting:
            view, decision, _ = attempt(sites, rank, (), "model")
            if view is not None:
                return rank, candidates[rank], view, tries, least
            findings[rank] = why(passes[rank], decision)
        if metal2 == "none":
            continue

        # Metal2 in rounds: one more net on each order, negotiated first on all of them
        offers = {rank: ([], {}) for rank in sorted(findings)[:METAL2_ORDERS]}
        for _ in range(METAL2_ROUNDS):
            for rank in list(offers):
                offered, sent = offers[rank]
                net = next_metal2_net(cell, candidates[rank], offered, clashes.get(rank, {}))
                if net is None:
                    del offers[rank]
                    continue
                offered.append(net)
                sent[net] = findings[rank]
            for rank in offers:
                offered, sent = offers[rank]
                view, _, passes[rank] = attempt(sites, rank, offered, "negotiate")
                if view is not None:
                    view.metal2_proofs = {net: sent[net] for net in view.metal2_nets}
                    return rank, candidates[rank], release(view, sites, rank), tries, least
            for rank in list(offers):
                offered, sent = offers[rank]
                view, decision, _ = attempt(sites, rank, offered, "model")
                if view is not None:
                    view.metal2_proofs = {net: sent[net] for net in view.metal2_nets}
                    return rank, candidates[rank], release(view, sites, rank), tries, least
                findings[rank] = why(passes[rank], decision)

        # last step at this width: every signal net offered Metal2 at once, on every order that fits
        for rank in fitting:
            view, _, _ = attempt(sites, rank, EVERY_NET, "negotiate")
            if view is not None:
                view.metal2_proofs = {net: f"offered with every signal net once {METAL2_ROUNDS} rounds of one more "
                                           "net each found no route" for net in view.metal2_nets}
                return rank, candidates[rank], release(view, sites, rank), tries, least

    tried = sorted({record["sites"] for record in tries})
    span = f"{tried[0]} to {tried[-1]} sites" if len(tried) > 1 else f"{tried[0]} sites" if tried else "no width"
    last = tries[-1]["reason"] if tries else "no try"
    error = layout.RouteError(f"{cell.name}: none of {len(candidates)} orders routes at {span} "
                              f"({len(tries)} tries); last: {last}")
    error.tries = tries
    error.narrowest = least
    raise error


def build_cell(name, rule_table, row, out, cells_folder, metal2="offered", extra=EXTRA_SITES, limit=exact.CONFLICTS,
               sources=None):
    """Synthesise one cell into out; its report is written whether it routes or not.

    sources maps "rules" and "template" to the files the tables were read
    from; the report keeps their digests and the netlist's.
    """
    started = time.monotonic()
    report = out / "reports" / f"{name}.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    if report.exists():
        report.unlink()
    cell = netlist.read(cells_folder / f"{name}.spice")
    layout.check_devices(cell, rule_table, row)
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

    inputs = {"netlist": digest(cells_folder / f"{name}.spice")}
    inputs.update({role: digest(path) for role, path in sorted((sources or {}).items())})
    record = {"cell": name, "inputs": inputs, "devices": len(cell.devices), "columns": len(candidates[0].columns),
              "orders": len(candidates), "order_seconds": round(ordered - started, 2)}
    try:
        rank, arrangement, view, tries, narrowest = place_and_route(
            cell, candidates, geometries, rule_table, row, metal2, extra, limit=limit,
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
        "metal2_proofs": getattr(view, "metal2_proofs", {}),
        "routed_by": view.method,
        "conflict_limit": limit,
        "work_limit": exact.WORK,
        "ortools": exact.version(),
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
    build.add_argument("--metal2", choices=("offered", "none"), default="offered",
                       help="offer Metal2 net by net where poly and Metal1 are proved to have no route (default), "
                            "or never")
    build.add_argument("--conflicts", type=int, default=exact.CONFLICTS,
                       help=f"conflict limit of each exact model run (default {exact.CONFLICTS})")
    build.add_argument("names", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        rule_table = rules.load_table(Path(arguments.rules))
    except rules.RuleError as error:
        print(f"cellsynth: FAILED: {error}", file=sys.stderr)
        return 1
    row = template.load_template(Path(arguments.template))
    failed = False
    for name in arguments.names:
        try:
            record = build_cell(name, rule_table, row, Path(arguments.out), Path(arguments.cells), arguments.metal2,
                                limit=arguments.conflicts,
                                sources={"rules": arguments.rules, "template": arguments.template})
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
