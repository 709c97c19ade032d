# ==============================================================================
# netlist.py                      reader for hand-written cell netlists
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS  = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
POWER   = "VDD"
GROUND  = "VSS"
SCALES  = {"u": 1.0, "n": 1e-3, "": 1e6}
NUMBER  = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)([unUN]?)$")


class NetlistError(Exception):
    """A cell netlist that cannot be used, with file and line."""


@dataclass(frozen=True)
class Device:
    name:   str
    kind:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    w:      float
    l:      float
    line:   int


@dataclass
class Cell:
    name:    str
    ports:   list
    devices: list
    path:    str = field(default="")

    @property
    def function_ports(self):
        """Ports other than the supplies, in port order."""
        return [port for port in self.ports if port not in (POWER, GROUND)]

    @property
    def inputs(self):
        """Function ports that only drive gates."""
        diffusion = {net for device in self.devices for net in (device.drain, device.source)}
        return [port for port in self.function_ports if port not in diffusion]

    @property
    def outputs(self):
        """Function ports that touch a drain or source."""
        inputs = set(self.inputs)
        return [port for port in self.function_ports if port not in inputs]


# --- logical lines ------------------------------------------------------------

def _logical_lines(text, where):
    """Join continuation lines into (first line, [(token, line)])."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}:{number}: continuation line with nothing to continue")
            lines[-1][1].extend((token, number) for token in stripped[1:].split())
            continue
        lines.append((number, [(token, number) for token in stripped.split()]))
    return lines


def _number(token, line, where):
    """Value of a w= or l= parameter in um."""
    key, _, text = token.partition("=")
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}:{line}: garbled number in '{token}'")
    value = round(float(match.group(1)) * SCALES[match.group(2).lower()], 6)
    if value <= 0:
        raise NetlistError(f"{where}:{line}: {key.lower()} must be positive in '{token}'")
    return value


# --- device lines -------------------------------------------------------------

def _device(tokens, where):
    name, first = tokens[0]
    nodes = [token for token, _ in tokens[1:] if "=" not in token]
    params = [(token, line) for token, line in tokens[1:] if "=" in token]

    model = nodes[-1].lower() if nodes else ""
    if model not in MODELS:
        raise NetlistError(f"{where}:{first}: {name} is an instance of '{nodes[-1] if nodes else ''}', "
                           f"not a kit MOS ({', '.join(sorted(MODELS))})")
    if len(nodes) != 5:
        raise NetlistError(f"{where}:{first}: {name} needs four nodes before {nodes[-1]}, "
                           f"found {len(nodes) - 1}")

    sizes = {}
    for token, line in params:
        key = token.split("=", 1)[0].lower()
        if key == "m":
            raise NetlistError(f"{where}:{line}: {name} has '{token}'; repeat the instance instead, "
                               "because ngspice can drop m= on a subcircuit")
        if key not in ("w", "l"):
            raise NetlistError(f"{where}:{line}: {name} has unsupported parameter '{token}'")
        if key in sizes:
            raise NetlistError(f"{where}:{line}: {name} gives {key}= twice")
        sizes[key] = _number(token, line, where)
    for key in ("w", "l"):
        if key not in sizes:
            raise NetlistError(f"{where}:{first}: {name} has no {key}= parameter")

    drain, gate, source, bulk = nodes[:4]
    kind = MODELS[model]
    supply = GROUND if kind == "nmos" else POWER
    if bulk != supply:
        raise NetlistError(f"{where}:{first}: {kind} {name} has bulk '{bulk}', must be {supply}")
    return Device(name, kind, drain, gate, source, bulk, sizes["w"], sizes["l"], first)


# --- cell ---------------------------------------------------------------------

def parse(text, where="<netlist>"):
    """Cell read from netlist text; where names the source in errors."""
    name, ports, subckt_line = None, [], 0
    last_line = max(1, len(text.splitlines()))
    devices, names, ended = [], {}, False

    for first, tokens in _logical_lines(text, where):
        keyword = tokens[0][0].lower()

        if ended:
            if keyword == ".end" and len(tokens) == 1:
                continue
            raise NetlistError(f"{where}:{first}: '{tokens[0][0]}' after .ends")

        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{where}:{first}: second .subckt (one cell per netlist)")
            if len(tokens) < 2:
                raise NetlistError(f"{where}:{first}: .subckt without a name")
            name, subckt_line = tokens[1][0], first
            ports = [token for token, _ in tokens[2:]]
            for token, line in tokens[2:]:
                if "=" in token:
                    raise NetlistError(f"{where}:{line}: parameter '{token}' on the .subckt line")
            repeated = sorted({port for port in ports if ports.count(port) > 1})
            if repeated:
                raise NetlistError(f"{where}:{first}: port {repeated[0]} listed twice")
            continue

        if keyword == ".ends":
            if name is None:
                raise NetlistError(f"{where}:{first}: .ends without .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1][0] != name):
                raise NetlistError(f"{where}:{first}: .ends does not match .subckt {name}")
            ended = True
            continue

        if name is None:
            raise NetlistError(f"{where}:{first}: missing .subckt before '{tokens[0][0]}'")
        if keyword[0] != "x":
            raise NetlistError(f"{where}:{first}: unknown device or statement '{tokens[0][0]}' "
                               "(only kit MOS subcircuit instances X... are allowed)")

        device = _device(tokens, where)
        if device.name.lower() in names:
            raise NetlistError(f"{where}:{first}: duplicate device name {device.name} "
                               f"(first at line {names[device.name.lower()]})")
        names[device.name.lower()] = first
        devices.append(device)

    # structure
    if name is None:
        raise NetlistError(f"{where}:{last_line}: missing .subckt")
    if not ended:
        raise NetlistError(f"{where}:{last_line}: missing .ends for .subckt {name} (opened at line {subckt_line})")
    if not devices:
        raise NetlistError(f"{where}:{subckt_line}: cell {name} has no devices")

    # ports
    for supply in (POWER, GROUND):
        if supply not in ports:
            raise NetlistError(f"{where}:{subckt_line}: missing port {supply} on .subckt {name}")
    touched = {net for device in devices
               for net in (device.drain, device.gate, device.source, device.bulk)}
    for port in ports:
        if port not in touched:
            raise NetlistError(f"{where}:{subckt_line}: missing port {port}: no device touches it")

    return Cell(name, ports, devices, where)


def read(path):
    """Cell read from a netlist file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}:0: cannot read netlist ({error.strerror})") from error
    return parse(text, str(path))
