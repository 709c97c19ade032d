# ==============================================================================
# layout.py                         device placement and cell assembly
# ==============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as db

from cellsynth import exact, pitches
from cellsynth.grid import M1, POLY, ContactSite, Grid, PinRequest, Shape, ShapeStore, Spacing, metal2_frame
from cellsynth.route import Router, RouteError, Terminal, fill_contacts, routed_nets

DBU = 0.001
GRID = 5
ROUTE_LAYERS = {"M1": "Metal1", "POLY": "GatPoly", "CONT": "Cont", "M2": "Metal2", "VIA1": "Via1"}


class LayoutError(Exception):
    pass


def nm(value):
    return int(round(value / DBU))


def snap_up(value, grid=GRID):
    return int(math.ceil(value / grid)) * grid


def clip(box, frame):
    left, bottom = max(box[0], frame[0]), max(box[1], frame[1])
    right, top = min(box[2], frame[2]), min(box[3], frame[3])
    return (left, bottom, right, top) if left < right and bottom < top else None


def to_box(shape, dx=0, dy=0):
    """A klayout DBox or DPolygon as an integer box, moved by dx, dy."""
    box = shape.bbox() if hasattr(shape, "bbox") else shape
    return (nm(box.left) + dx, nm(box.bottom) + dy, nm(box.right) + dx, nm(box.top) + dy)


@dataclass
class Cellview:
    name: str
    width: int
    height: int
    sites: int
    shapes: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    metal2_nets: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    route_attempts: int = 0
    method: str = ""
    contacts: dict = field(default_factory=dict)


# --- row geometry from the template -------------------------------------------

@dataclass
class Row:
    height: int
    site: int
    site_name: str
    layers: dict
    vss_rail: tuple
    vdd_rail: tuple
    ptap_activ: tuple
    ntap_activ: tuple
    ptap_psd: tuple
    pmos_psd: tuple
    psd_overhang: int
    nwell: tuple
    nwell_overhang: int
    tap_contact: int
    tap_pitch: int
    tap_offset: int


def row_from_template(template):
    rails, taps, wells, psd = template["rails"], template["taps"], template["nwell"], template["psd"]
    names = {"activ": "Activ", "gatpoly": "GatPoly", "cont": "Cont", "metal1": "Metal1", "metal1_pin": "Metal1.pin",
             "metal1_text": "Metal1.text", "via1": "Via1", "metal2": "Metal2", "psd": "pSD", "nwell": "NWell",
             "boundary": "Boundary"}
    layers = {names[role]: (entry["layer"], entry["datatype"]) for role, entry in template["layers"].items()
              if role in names}
    if psd["pmos"]["extension_left"] != psd["pmos"]["extension_right"]:
        raise LayoutError("template pSD overhang differs between the cell sides")
    if wells["extension_left"] != wells["extension_right"]:
        raise LayoutError("template NWell overhang differs between the cell sides")
    return Row(
        height=nm(template["cell"]["height"]),
        site=nm(template["cell"]["site"]["width"]),
        site_name=template["cell"]["site"]["name"],
        layers=layers,
        vss_rail=(nm(rails["VSS"]["bottom"]), nm(rails["VSS"]["top"])),
        vdd_rail=(nm(rails["VDD"]["bottom"]), nm(rails["VDD"]["top"])),
        ptap_activ=(nm(taps["ptap"]["activ_bottom"]), nm(taps["ptap"]["activ_top"])),
        ntap_activ=(nm(taps["ntap"]["activ_bottom"]), nm(taps["ntap"]["activ_top"])),
        ptap_psd=(nm(psd["ptap"]["bottom"]), nm(psd["ptap"]["top"])),
        pmos_psd=(nm(psd["pmos"]["bottom"]), nm(psd["pmos"]["top"])),
        psd_overhang=nm(psd["pmos"]["extension_left"]),
        nwell=(nm(wells["bottom"]), nm(wells["top"])),
        nwell_overhang=nm(wells["extension_left"]),
        tap_contact=nm(taps["ptap"]["cont_size"]),
        tap_pitch=nm(taps["ptap"]["cont_pitch_x"]),
        tap_offset=nm(taps["ptap"]["cont_offset_x"]),
    )


# --- device rows ----------------------------------------------------------------

def diffusion_limits(rules, row):
    """Lowest NMOS and highest PMOS Activ edge between the tap stripes, in nm."""
    endcap = nm(rules["M1.c1"])
    enclosure = nm(rules["Cnt.c"])
    poly_end = nm(rules["Gat.d"]) + nm(rules["Gat.c"])
    bottom = max(row.ptap_activ[1] + nm(rules["Act.b"]),
                 row.ptap_activ[1] + poly_end,
                 row.ptap_psd[1] + nm(rules["pSD.j"]),
                 row.vss_rail[1] + nm(rules["M1.b"]) + endcap - enclosure)
    top = min(row.ntap_activ[0] - nm(rules["Act.b"]),
              row.ntap_activ[0] - poly_end,
              row.pmos_psd[1] - nm(rules["pSD.i"]),
              row.vdd_rail[0] - nm(rules["M1.b"]) - endcap + enclosure)
    return snap_up(bottom), top // GRID * GRID


def widest_devices(rules, row):
    """Widest NMOS and PMOS, in nm, that keep NW.c, NW.d, pSD.c and pSD.d to the well and implant edges."""
    bottom, top = diffusion_limits(rules, row)
    nmos_top = min(row.nwell[0] - nm(rules["NW.d"]), row.pmos_psd[0] - nm(rules["pSD.d"]))
    pmos_bottom = max(row.nwell[0] + nm(rules["NW.c"]), row.pmos_psd[0] + nm(rules["pSD.c"]))
    return nmos_top - bottom, top - pmos_bottom


def device_problems(cell, rules, template):
    """Each device of a cell that the rule table cannot place, as 'NAME: reason'.

    A channel length must be at least Gat.a and a width at least the
    narrowest Activ that holds a straight contact (Cnt.a + 2 Cnt.c), because
    Magic draws narrower devices as dogbones whose contacts leave the
    junction pitch; both lie on the manufacturing grid, and a width fits its
    half of the row.
    """
    row = row_from_template(template)
    widest = dict(zip(("nmos", "pmos"), widest_devices(rules, row)))
    shortest = nm(rules["Gat.a"])
    narrowest = nm(pitches.straight_contact_width(rules))
    found = []
    for device in cell.devices:
        side = "pmos" if "pmos" in device.kind else "nmos"
        length, width = device.l / DBU, device.w / DBU
        if abs(length - round(length / GRID) * GRID) > 1e-6:
            found.append(f"{device.name}: length {device.l:g} um is off the {GRID} nm manufacturing grid")
        elif round(length) < shortest:
            found.append(f"{device.name}: length {device.l:g} um is under Gat.a ({rules['Gat.a']:g} um)")
        if abs(width - round(width / GRID) * GRID) > 1e-6:
            found.append(f"{device.name}: width {device.w:g} um is off the {GRID} nm manufacturing grid")
        elif round(width) < narrowest:
            found.append(f"{device.name}: width {device.w:g} um is under {narrowest * DBU:g} um, the narrowest "
                         "Activ that holds a straight contact (Cnt.a + 2 Cnt.c)")
        elif round(width) > widest[side]:
            found.append(f"{device.name}: width {device.w:g} um is over {widest[side] * DBU:g} um, the widest "
                         f"{side.upper()} its half of the row holds")
    return found


def check_devices(cell, rules, template):
    """Refuse a cell, before anything is drawn, when any device cannot be placed."""
    found = device_problems(cell, rules, template)
    if found:
        raise LayoutError(f"{cell.name}: devices the rule table cannot place: " + "; ".join(found))


# --- column placement ---------------------------------------------------------

def junction_pitch(kind, left_width, right_width, rules, length=None):
    """Gate to gate across one junction, in nm, for the longer gate length beside it (Gat.a when None)."""
    step = 0 if left_width == right_width else pitches.width_step_pitch(rules, length)
    if kind == "contact":
        value = max(pitches.contacted_pitch(rules, length), step)
    elif kind == "shared":
        value = max(pitches.uncontacted_pitch(rules, length), step)
    elif kind == "break":
        value = pitches.break_pitch(rules, length)
    elif kind == "end":
        value = pitches.contacted_pitch(rules, length)
    elif kind == "empty":
        value = pitches.uncontacted_pitch(rules, length)
    else:
        raise LayoutError(f"unknown junction kind {kind}")
    return snap_up(nm(value))


def edge_margin(kind, rules, length=None, psd_overhang=0):
    """Boundary to the first or last gate centre on one side, in nm.

    Activ at the end of a row keeps Act.b/2 from the boundary, for the
    neighbour's Activ, and pSD.c inside the pSD stripe, which reaches
    psd_overhang (nm) past the boundary.
    """
    if kind in ("end", "break"):
        activ = max(rules["Act.b"] / 2, rules["pSD.c"] - psd_overhang * DBU)
        value = activ + rules["Cnt.c"] + rules["Cnt.a"] / 2 + pitches.gate_to_contact(rules, length)
    else:
        gate = pitches.gate_length(rules, length)
        value = rules["Gat.b"] / 2 + max(pitches.poly_contact_pad(rules), gate) / 2
    return snap_up(nm(value))


def device_width(device):
    return None if device is None else device.w


def longest(*devices):
    """Longest channel length among devices, or None where there are none."""
    lengths = [device.l for device in devices if device is not None]
    return max(lengths) if lengths else None


def column_positions(order, rules, psd_overhang=0):
    """Gate centres of an order's columns and its extent, in nm; psd_overhang is the row's pSD past the boundary."""
    columns = order.columns
    sides = (("nmos", order.nmos), ("pmos", order.pmos))
    gates = []
    for index in range(len(columns)):
        if index == 0:
            margin = max(edge_margin(junctions[0].kind, rules, longest(getattr(columns[0], side)), psd_overhang)
                         for side, junctions in sides)
            gates.append(margin)
            continue
        step = 0
        for side, junctions in sides:
            left = getattr(columns[index - 1], side)
            right = getattr(columns[index], side)
            step = max(step, junction_pitch(junctions[index].kind, device_width(left), device_width(right), rules,
                                            longest(left, right)))
        gates.append(gates[-1] + step)
    last = len(columns)
    right_margin = max(edge_margin(junctions[last].kind, rules, longest(getattr(columns[-1], side)), psd_overhang)
                       for side, junctions in sides)
    return gates, gates[-1] + right_margin


# --- cell assembly ------------------------------------------------------------

class Assembler:
    def __init__(self, cell, order, geometries, rules, template):
        self.cell, self.order, self.geometries = cell, order, geometries
        self.rules, self.row = rules, row_from_template(template)
        self.shapes = []
        self.store = ShapeStore()
        self.terminals = {}
        self.device_frames = {}
        self.junctions = []
        self.sites = []
        self.passes = 0
        self.grids = None
        self.metal2 = True
        self.method = "negotiate"
        self.limit = exact.CONFLICTS

    def add(self, layer, box, net=None, kind="", gate=None, route=None):
        self.shapes.append((layer, box, net))
        if route:
            self.store.add(Shape(route, box, net, kind, gate))

    # --- rows and taps --------------------------------------------------------

    def draw_row(self, width):
        row = self.row
        self.add("Metal1", (0, row.vss_rail[0], width, row.vss_rail[1]), "VSS", "rail", route="M1")
        self.add("Metal1", (0, row.vdd_rail[0], width, row.vdd_rail[1]), "VDD", "rail", route="M1")
        self.add("Activ", (0, row.ptap_activ[0], width, row.ptap_activ[1]), route="ACTIV")
        self.add("Activ", (0, row.ntap_activ[0], width, row.ntap_activ[1]), route="ACTIV")
        overhang = row.psd_overhang
        self.add("pSD", (-overhang, row.ptap_psd[0], width + overhang, row.ptap_psd[1]))
        self.pmos_psd_box = (-overhang, row.pmos_psd[0], width + overhang, row.pmos_psd[1])
        self.nwell_box = (-row.nwell_overhang, row.nwell[0], width + row.nwell_overhang, row.nwell[1])
        self.add("pSD", self.pmos_psd_box)
        self.add("NWell", self.nwell_box)
        half = row.tap_contact // 2
        for centre_y in ((row.ptap_activ[0] + row.ptap_activ[1]) // 2, (row.ntap_activ[0] + row.ntap_activ[1]) // 2):
            x = row.tap_offset
            while x + half <= width:
                self.add("Cont", (x - half, centre_y - half, x + half, centre_y + half), route="CONT")
                x += row.tap_pitch
        self.add("Boundary", (0, 0, width, row.height))

    # --- devices --------------------------------------------------------------

    def diffusion_limits(self):
        return diffusion_limits(self.rules, self.row)

    def place_devices(self, gates):
        bottom, top = self.diffusion_limits()
        order, columns = self.order, self.order.columns
        for side, junctions in (("nmos", order.nmos), ("pmos", order.pmos)):
            for index, column in enumerate(columns):
                device = getattr(column, side)
                if device is None:
                    continue
                geometry = self.geometries[(device.kind, device.w, device.l)]
                width = nm(device.w)
                centre_y = bottom + width // 2 if side == "nmos" else top - width // 2
                self.place_device(side, index, device, geometry, gates[index], centre_y, junctions, gates)
            self.place_junction_contacts(side, junctions, gates, bottom, top)

    def junction_x(self, index, gates):
        return (gates[index - 1] + gates[index]) // 2

    def place_device(self, side, index, device, geometry, gate_x, centre_y, junctions, gates):
        activ = to_box(geometry.activ, gate_x, centre_y)
        gate_box = to_box(geometry.gate, gate_x, centre_y)
        left, right = activ[0], activ[2]
        # at a width step the wider diffusion reaches Act.c past its gate, beyond the junction centre
        reach = nm(self.rules["Act.c"])
        columns = self.order.columns
        if junctions[index].kind in ("contact", "shared"):
            left = self.junction_x(index, gates)
            neighbour = getattr(columns[index - 1], side)
            if neighbour is not None and neighbour.w < device.w:
                left = min(left, gate_box[0] - reach)
        if junctions[index + 1].kind in ("contact", "shared"):
            right = self.junction_x(index + 1, gates)
            neighbour = getattr(columns[index + 1], side)
            if neighbour is not None and neighbour.w < device.w:
                right = max(right, gate_box[2] + reach)
        span = (gate_box[0], gate_box[2], device.gate)
        self.add("Activ", (left, activ[1], right, activ[3]), gate=span, route="ACTIV")
        for shape in geometry.shapes.get("GatPoly", []):
            self.add("GatPoly", to_box(shape, gate_x, centre_y), device.gate, route="POLY")
        # Magic's implant and well reach past the cell edge, so they are clipped to the row's stripes
        for layer, stripe in (("pSD", self.pmos_psd_box), ("NWell", self.nwell_box)):
            for shape in geometry.shapes.get(layer, []):
                clipped = clip(to_box(shape, gate_x, centre_y), stripe)
                if clipped:
                    self.add(layer, clipped)
        self.device_frames[(side, index)] = (geometry, gate_x, centre_y)

    def place_junction_contacts(self, side, junctions, gates, bottom, top):
        """Contact sites of every contacted junction; the router chooses which carry a contact."""
        frames = self.device_frames
        columns = self.order.columns
        for index, junction in enumerate(junctions):
            if junction.kind in ("shared", "empty"):
                continue
            candidates = []
            if index > 0 and (side, index - 1) in frames:
                candidates.append((frames[(side, index - 1)], "right", getattr(columns[index - 1], side)))
            if index < len(columns) and (side, index) in frames:
                candidates.append((frames[(side, index)], "left", getattr(columns[index], side)))
            if junction.kind == "contact":
                # a shared junction keeps the narrower device's column, centred between the gates
                candidates.sort(key=lambda item: (item[2].w, item[1] != "right"))
                kept = candidates[:1]
                centre = self.junction_x(index, gates)
            else:
                kept = candidates
                centre = None
            for (geometry, gate_x, centre_y), column_side, device in kept:
                contacts = [to_box(box, gate_x, centre_y) for box in geometry.contacts[column_side]]
                x = (contacts[0][0] + contacts[0][2]) // 2 if centre is None else centre
                net = junction.right_net if column_side == "left" else junction.left_net
                number = len(self.junctions)
                self.junctions.append((side, index, column_side, net))
                for box in contacts:
                    self.sites.append(ContactSite(number, net, x, (box[1] + box[3]) // 2))

    # --- gate columns ---------------------------------------------------------

    def join_columns(self, gates):
        frames = self.device_frames
        for index, column in enumerate(self.order.columns):
            if column.nmos is None or column.pmos is None:
                continue
            lower = [to_box(shape, *frames[("nmos", index)][1:]) for shape in frames[("nmos", index)][0].shapes["GatPoly"]]
            upper = [to_box(shape, *frames[("pmos", index)][1:]) for shape in frames[("pmos", index)][0].shapes["GatPoly"]]
            top_of_lower = max(box[3] for box in lower)
            bottom_of_upper = min(box[1] for box in upper)
            # the narrower gate sets the join, so it never reaches past either gate's edge
            half = nm(min(column.nmos.l, column.pmos.l)) // 2
            self.add("GatPoly", (gates[index] - half, top_of_lower, gates[index] + half, bottom_of_upper),
                     column.gate, route="POLY")

    # --- routing --------------------------------------------------------------

    def spacing(self, width):
        rules, row = self.rules, self.row
        edge = nm(rules["M1.b"]) // 2
        spacing = Spacing(metal_width=nm(rules["M1.a"]), metal_space=nm(rules["M1.b"]),
                          metal_endcap=nm(rules["M1.c1"]), poly_width=nm(rules["Gat.a"]),
                          poly_space=nm(rules["Gat.b"]), poly_to_activ=nm(rules["Gat.d"]),
                          contact_size=nm(rules["Cnt.a"]), contact_space=nm(rules["Cnt.b"]),
                          poly_enclosure=nm(rules["Cnt.d"]), contact_to_activ=nm(rules["Cnt.e"]),
                          contact_to_gate=nm(rules["Cnt.f"]), left=edge, right=width - edge,
                          rail_space=nm(rules["M1.e"]),
                          metal2_width=nm(rules["M2.a"]), metal2_space=nm(rules["M2.b"]),
                          metal2_enclosure=nm(rules["M2.c"]), metal2_endcap=nm(rules["M2.c1"]),
                          via1_size=nm(rules["V1.a"]), via1_space=nm(rules["V1.b"]),
                          via1_enclosure=nm(rules["V1.c"]), via1_endcap=nm(rules["V1.c1"]))
        spacing.metal2_frame = metal2_frame(spacing, width, row.height, row.vss_rail[1] - row.vss_rail[0])
        return spacing

    def routing_grid(self, gates, width):
        """Lines at gate and contact centres, the gate contact jogs beside them, the rails and a half-track lattice."""
        rules, row = self.rules, self.row
        jog = nm(pitches.gate_contact_jog(rules))
        xs = {site.x + shift for site in self.sites for shift in (-jog, 0, jog)}
        for x, column in zip(gates, self.order.columns):
            gate_jog = nm(pitches.gate_contact_jog(rules, longest(column.nmos, column.pmos)))
            xs |= {x - gate_jog, x, x + gate_jog}
        edge = nm(rules["M1.b"]) // 2 + nm(rules["M1.a"]) // 2
        xs |= {edge, width - edge}
        xs = {x for x in xs if edge <= x <= width - edge}
        step = nm(pitches.track_pitch(rules)) // 2
        low = row.vss_rail[1] + nm(rules["M1.e"]) + nm(rules["M1.a"]) // 2
        high = row.vdd_rail[0] - nm(rules["M1.e"]) - nm(rules["M1.a"]) // 2
        ys = set(range(low, high + 1, step)) | {high}
        ys |= {(row.vss_rail[0] + row.vss_rail[1]) // 2, (row.vdd_rail[0] + row.vdd_rail[1]) // 2}
        ys |= set(self.via_windows())
        ys |= {site.y for site in self.sites}
        return sorted(xs), sorted(ys)

    def via_windows(self):
        """Lowest, middle and highest gate contact centre of every column between its diffusions."""
        rules = self.rules
        bottom, top = self.diffusion_limits()
        reach = nm(rules["Gat.d"]) + nm(rules["Cnt.a"]) // 2 + nm(rules["Cnt.d"])
        lines = []
        for column in self.order.columns:
            low = bottom + (nm(column.nmos.w) if column.nmos else 0) + reach
            high = top - (nm(column.pmos.w) if column.pmos else 0) - reach
            if low <= high:
                lines += [snap_up(low), (low + high) // 2 // GRID * GRID, high // GRID * GRID]
        return lines

    def build_terminals(self, grid, gates):
        terminals = {}
        for number, (side, index, column_side, net) in enumerate(self.junctions):
            terminals.setdefault(net, []).append(Terminal(net, grid.junction_nodes(number), "junction"))
        for index, column in enumerate(self.order.columns):
            boxes = [box for layer, box, net in self.shapes
                     if layer == "GatPoly" and net == column.gate and box[0] <= gates[index] <= box[2]]
            low, high = min(box[1] for box in boxes), max(box[3] for box in boxes)
            nodes = {(POLY, grid.x_index[gates[index]], iy) for iy, y in enumerate(grid.ys) if low <= y <= high}
            terminals.setdefault(column.gate, []).append(Terminal(column.gate, nodes, "gate"))
        # a net starts from its gate column, so junctions on both sides reach the poly on their own
        for net, group in terminals.items():
            group.sort(key=lambda terminal: terminal.name != "gate")
        for net, rail in (("VSS", self.row.vss_rail), ("VDD", self.row.vdd_rail)):
            if net in terminals:
                centre = (rail[0] + rail[1]) // 2
                nodes = {(M1, index, grid.y_index[centre]) for index in range(len(grid.xs))}
                terminals[net].insert(0, Terminal(net, nodes, "rail"))
        return terminals

    def make_grid(self, gates, width):
        xs, ys = self.routing_grid(gates, width)
        rules = self.rules
        across = nm(rules["V1.a"]) + 2 * nm(rules["V1.c"])
        along = nm(rules["V1.a"]) + 2 * nm(rules["V1.c1"])
        pins = {net: PinRequest(net, across, along) for net in self.cell.function_ports}
        nets = {site.net for site in self.sites} | {column.gate for column in self.order.columns} | set(pins)
        nets = sorted(nets, key=lambda net: (net not in ("VSS", "VDD"), net))
        offered = set(nets) - {"VSS", "VDD"} if self.metal2 is True else set(self.metal2 or ())
        # pins land on gate and contact lines, where the kit's cells put them
        lines = set(gates) | {site.x for site in self.sites}
        return Grid(xs, ys, self.spacing(width), self.store, nets, offered, self.sites, pins, lines)

    def route(self, gates, width):
        """Routed nets, found by the negotiated router or the exact model.

        A failure of the model carries its decision.  A grid is kept in
        grids, when given, for the next try of the same order and width.
        """
        key = (tuple(gates), width, self.metal2 if isinstance(self.metal2, bool) else frozenset(self.metal2))
        grid = self.grids.get(key) if self.grids is not None else None
        if grid is None:
            grid = self.make_grid(gates, width)
            if self.grids is not None:
                self.grids.clear()
                self.grids[key] = grid
        terminals = self.build_terminals(grid, gates)
        nets = sorted(grid.nets, key=lambda net: (-len(terminals.get(net, [])), net))
        area = AreaCheck(grid, self.rules, width)
        if self.method == "negotiate":
            router = Router(grid, terminals, area=area)
            try:
                routed = router.route(nets)
            finally:
                self.passes = router.passes_run
            use = {net: result.items for net, result in routed.items()}
            how = f"negotiated in {router.passes_run} passes"
        elif self.method == "model":
            decision = exact.decide(grid, nets, terminals, self.limit, area=area)
            self.passes = 0
            if decision.status != exact.ROUTED:
                error = RouteError(decision.text())
                error.decision = decision
                raise error
            use, how = decision.use, decision.text()
        else:
            raise LayoutError(f"unknown routing method {self.method}")
        self.method_text = how
        routed = routed_nets(grid, fill_contacts(grid, use))
        self.contacts = {number: [0, 0] for number in range(len(self.junctions))}
        for site in self.sites:
            self.contacts[site.junction][1] += 1
        for net, result in routed.items():
            for number in result.items:
                kind, first, _, _ = grid.items[number]
                if kind == "diffusion contact":
                    self.contacts[self.sites[first[1]].junction][0] += 1
        for net, result in routed.items():
            for shape in result.shapes:
                self.shapes.append((ROUTE_LAYERS[shape.layer], shape.box, net))
        return routed, self.passes

    def build(self, sites=None):
        gates, extent = column_positions(self.order, self.rules, self.row.psd_overhang)
        site = self.row.site
        narrowest = whole_sites(extent, site)
        sites = narrowest if sites is None else sites
        if sites < narrowest:
            raise LayoutError(f"{self.cell.name}: {sites} sites is under the {narrowest} its columns need")
        width = sites * site
        offset = (width - extent) // 2 // GRID * GRID
        gates = [gate + offset for gate in gates]
        self.draw_row(width)
        self.place_devices(gates)
        self.join_columns(gates)
        routed, attempts = self.route(gates, width)
        view = Cellview(self.cell.name, width, self.row.height, sites, self.shapes, route_attempts=attempts,
                        gates=gates, method=self.method_text,
                        contacts={self.junctions[number]: tuple(pair) for number, pair in self.contacts.items()})
        for net, result in routed.items():
            if result.pin is not None:
                view.pins[net] = result.pin
            if any(shape.layer == "M2" for shape in result.shapes):
                view.metal2_nets.append(net)
        view.metal2_nets.sort()
        view.pins["VSS"] = (0, self.row.vss_rail[0], width, self.row.vss_rail[1])
        view.pins["VDD"] = (0, self.row.vdd_rail[0], width, self.row.vdd_rail[1])
        return view


# --- least area ---------------------------------------------------------------

class AreaCheck:
    """Items of every Metal1 or Metal2 piece that stays under its least area after growing."""

    def __init__(self, grid, rules, width):
        self.grid = grid
        self.least = {"M1": int(round(rules["M1.d"] / DBU ** 2)), "M2": int(round(rules["M2.d"] / DBU ** 2))}
        self.space = {"M1": nm(rules["M1.b"]), "M2": nm(rules["M2.b"])}
        self.width = width

    def __call__(self, use):
        grid = self.grid
        found = {}
        for layer in ("M1", "M2"):
            shapes = [(layer, shape.box, net) for net, items in use.items() for number in items
                      for shape in grid.drawn_shapes(number, net) if shape.layer == layer]
            space = self.space[layer]
            for net, piece in small_pieces(shapes, layer, self.least[layer], space,
                                           (space // 2, self.width - space // 2)):
                for number in use[net]:
                    if any(shape.layer == layer and not piece.interacting(db.Region(db.Box(*shape.box))).is_empty()
                           for shape in grid.drawn_shapes(number, net)):
                        found.setdefault(net, set()).add(number)
        return found


def small_pieces(shapes, layer, least, space, frame):
    """(net, region) of every piece on layer under least after small pieces are grown and notches filled."""
    if not shapes:
        return []
    grown = grow_small_pieces(shapes, layer, least, space, frame)
    found = []
    regions = net_regions(grown, {layer: space})
    for (_, net), region in sorted(regions.items(), key=lambda entry: str(entry[0][1])):
        for polygon in region.merged().each():
            if polygon.area() < least:
                found.append((net, db.Region(polygon)))
    return found


def whole_sites(extent, site):
    """Fewest whole sites that hold extent."""
    return -(-extent // site)


def narrowest_sites(order, rules, template):
    """Fewest sites that hold an order's columns."""
    _, extent = column_positions(order, rules, row_from_template(template).psd_overhang)
    return whole_sites(extent, row_from_template(template).site)


def assemble(cell, order, geometries, rules, template, metal2=True, sites=None, method="negotiate",
             limit=exact.CONFLICTS, grids=None):
    """The cell drawn and routed at sites wide (default: the narrowest its columns allow)."""
    assembler = Assembler(cell, order, geometries, rules, template)
    assembler.metal2 = metal2
    assembler.method = method
    assembler.limit = limit
    assembler.grids = grids
    return assembler.build(sites)


# --- GDS output ---------------------------------------------------------------

def net_regions(shapes, spaces):
    """Each layer and net as a region, with gaps narrower than the layer's space rule filled.

    The router lets the wires of one net come closer than the space rule, so
    notches between them are filled here; shapes of different nets are never
    joined.
    """
    groups = {}
    for layer, box, net in shapes:
        groups.setdefault((layer, net), db.Region()).insert(db.Box(*box))
    for (layer, net), region in groups.items():
        region.merge()
        space = spaces.get(layer)
        if space and net is not None:
            half = (space - 1) // 2
            groups[(layer, net)] = region.sized(half).sized(-half)
    return groups


def close_notches(shapes, spaces, widths=None, name="cell"):
    """Each layer as a region, with gaps narrower than its space rule filled inside one net.

    Where widths gives a layer's width rule, (name, nm), every part of a net
    under it is widened (widen_narrow_parts) or refused with a LayoutError.
    """
    nets = net_regions(shapes, spaces)
    for (layer, net), region in list(nets.items()):
        if net is not None and (widths or {}).get(layer):
            others = db.Region()
            for (other_layer, other_net), other in nets.items():
                if other_layer == layer and other_net != net:
                    others.insert(other)
            rule, width = widths[layer]
            nets[(layer, net)] = widen_narrow_parts(region, width, others, spaces.get(layer, 0),
                                                    f"{name}: {layer} of net {net} is under {rule} "
                                                    f"({width * DBU:.3f} um)")
    regions = {}
    for (layer, net), region in nets.items():
        regions.setdefault(layer, db.Region()).insert(region)
    return regions


# a part under the width rule is filled out in at most this many rounds
WIDTH_ROUNDS = 4


def narrow_fill(pair, width):
    """Box that widens the part of a width edge pair: its bounding box, grown across to width on the grid."""
    box = pair.bbox()
    grow_x = max(0, width - box.width())
    grow_y = max(0, width - box.height())
    left = (box.left - (grow_x + 1) // 2) // GRID * GRID
    bottom = (box.bottom - (grow_y + 1) // 2) // GRID * GRID
    right = -(-(box.right + (grow_x + 1) // 2) // GRID) * GRID
    top = -(-(box.top + (grow_y + 1) // 2) // GRID) * GRID
    return db.Box(left, bottom, right, top)


def widen_narrow_parts(region, width, others, space, what):
    """A net's region with every part under width filled out to it, as the kit's deck measures width.

    A jog between two wires of one net, a stub between two vias or a trimmed
    end can leave a part of the merged net narrower than the rule even where
    every wire is drawn at full width.  Each such part gets the box of
    narrow_fill, which must stay inside the net's own extent and keep space
    from every other net; otherwise, or when a part is still narrow after
    WIDTH_ROUNDS rounds, the drawing is refused with the net, layer, rule and
    place, and the try fails as a clash would.
    """
    extent = region.bbox()
    for done in range(WIDTH_ROUNDS + 1):
        narrow = region.width_check(width, False, db.Metrics.Euclidian)
        if narrow.is_empty():
            return region
        if done == WIDTH_ROUNDS:
            break
        fills = db.Region()
        for pair in narrow.each():
            fill = narrow_fill(pair, width)
            place = where(pair.bbox())
            if not extent.contains(fill.p1) or not extent.contains(fill.p2):
                raise LayoutError(f"{what} at {place}, and widening it would leave the net's extent")
            if not clear_of(fill, others, space):
                raise LayoutError(f"{what} at {place}, and widening it would come within {space * DBU:.3f} um "
                                  "of another net")
            fills.insert(fill)
        region = (region + fills).merged()
    pair = next(narrow.each())
    raise LayoutError(f"{what} at {where(pair.bbox())} after {WIDTH_ROUNDS} rounds of widening")


def where(box):
    """Centre of a box in um, for messages."""
    return f"({(box.left + box.right) / 2 * DBU:.3f}, {(box.bottom + box.top) / 2 * DBU:.3f}) um"


def grow_small_pieces(shapes, layer, least, space, frame):
    """Widen each piece of one net on layer that is under the least area, along x, clear of other nets.

    A stacked contact and Via1 leaves a Metal1 pad on its own; it is widened
    in place, or to one side, within frame (left, right) and space from every
    other net.  Pieces that cannot grow are left for the area check.
    """
    nets = {}
    for shape_layer, box, net in shapes:
        if shape_layer == layer:
            nets.setdefault(net, db.Region()).insert(db.Box(*box))
    added = []
    for net, region in nets.items():
        others = db.Region()
        for other, other_region in nets.items():
            if other != net:
                others.insert(other_region)
        # growth already given to other nets counts as their metal
        for _, box, other in added:
            if other != net:
                others.insert(db.Box(*box))
        for polygon in region.merged().each():
            if polygon.area() >= least:
                continue
            for grown in growth_candidates(polygon.bbox(), least):
                if grown.left < frame[0] or grown.right > frame[1]:
                    continue
                if clear_of(grown, others, space):
                    added.append((layer, (grown.left, grown.bottom, grown.right, grown.top), net))
                    break
    return shapes + added


def clear_of(box, others, space):
    """Whether box keeps space from every shape in others, measured as the kit's deck measures it.

    The deck's space rules are Euclidean, so a corner diagonally across from
    another shape may come closer along x and y than space.
    """
    region = db.Region(box)
    if not region.interacting(others).is_empty():
        return False
    return region.separation_check(others, space, False, db.Metrics.Euclidian).is_empty()


def growth_candidates(box, least):
    """Boxes of at least the least area that hold box: wider along x first, then taller along y."""
    width = -(-(-(-least // box.height())) // GRID) * GRID
    extra = width - box.width()
    for left in (extra // 2 // GRID * GRID, 0, extra):
        yield db.Box(box.left - left, box.bottom, box.left - left + width, box.top)
    height = -(-(-(-least // box.width())) // GRID) * GRID
    extra = height - box.height()
    for below in (extra // 2 // GRID * GRID, 0, extra):
        yield db.Box(box.left, box.bottom - below, box.right, box.bottom - below + height)


def write_cell_gds(view, layers, path, rules):
    """Write a synthesised cell with notches filled, narrow parts widened and small pieces grown by the
    rule table's values.

    Fails when a Metal1 or Metal2 part cannot be widened to its width rule,
    or a piece stays under its least area.
    """
    spaces = {"Metal1": nm(rules["M1.b"]), "GatPoly": nm(rules["Gat.b"]), "Metal2": nm(rules["M2.b"])}
    areas = {"Metal1": int(round(rules["M1.d"] / DBU ** 2)), "Metal2": int(round(rules["M2.d"] / DBU ** 2))}
    widths = {"Metal1": ("M1.a", nm(rules["M1.a"])), "Metal2": ("M2.a", nm(rules["M2.a"]))}
    least = write_gds(view, layers, path, spaces, areas, widths)
    for layer, rule in (("Metal1", "M1.d"), ("Metal2", "M2.d")):
        if least.get(layer) is not None and least[layer] < rules[rule] - 1e-9:
            raise LayoutError(f"{view.name}: a {layer} piece of {least[layer]:.4f} um2 is under {rule}")


def write_gds(view, layers, path, spaces=None, areas=None, widths=None):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(view.name)
    shapes = list(view.shapes)
    frame = (0, view.width)
    for layer, least in (areas or {}).items():
        space = (spaces or {}).get(layer, 0)
        shapes = grow_small_pieces(shapes, layer, least, space, (frame[0] + space // 2, frame[1] - space // 2))
    regions = close_notches(shapes, spaces or {}, widths, view.name)
    for layer, region in regions.items():
        if layer not in layers:
            raise LayoutError(f"layer {layer} is not in the template")
        index = layout.layer(*layers[layer])
        top.shapes(index).insert(region.merged())
    pin_layer = layout.layer(*layers["Metal1.pin"])
    text_layer = layout.layer(*layers["Metal1.text"])
    for net, box in sorted(view.pins.items()):
        top.shapes(pin_layer).insert(db.Box(*box))
        centre = db.Trans(db.Vector((box[0] + box[2]) // 2, (box[1] + box[3]) // 2))
        top.shapes(text_layer).insert(db.Text(net, centre))
    layout.write(str(path))
    return {layer: least_area(regions[layer]) for layer in ("Metal1", "Metal2") if layer in regions}


def least_area(region):
    """Area in um2 of the smallest merged piece of a region, or None when it is empty."""
    areas = [polygon.area() for polygon in region.merged().each()]
    return min(areas) * DBU ** 2 if areas else None
