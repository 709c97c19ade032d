# ==============================================================================
# function.py                       cell function table and its derived sets
# ==============================================================================

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from cellsynth import netlist

TABLE = Path(__file__).resolve().parent.parent / "cells" / "functions.toml"

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|()]))")


class FunctionError(ValueError):
    pass


# --- expressions --------------------------------------------------------------

class Expression:
    """A Boolean expression over named inputs, with ! & | and parentheses."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokenise(text)
        self.position = 0
        self.tree = self._parse_or()
        if self.position != len(self.tokens):
            raise FunctionError(f"unexpected '{self.tokens[self.position]}' in '{text}'")

    def _tokenise(self, text):
        tokens = []
        position = 0
        while position < len(text):
            if text[position:].strip() == "":
                break
            match = TOKEN.match(text, position)
            if not match:
                raise FunctionError(f"cannot read '{text[position:]}' in '{text}'")
            tokens.append(match.group(1) or match.group(2))
            position = match.end()
        if not tokens:
            raise FunctionError("empty expression")
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self, expected=None):
        token = self._peek()
        if token is None or (expected and token != expected):
            raise FunctionError(f"expected '{expected or 'a term'}' in '{self.text}'")
        self.position += 1
        return token

    def _parse_or(self):
        terms = [self._parse_and()]
        while self._peek() == "|":
            self._take("|")
            terms.append(self._parse_and())
        return ("|", terms) if len(terms) > 1 else terms[0]

    def _parse_and(self):
        factors = [self._parse_not()]
        while self._peek() == "&":
            self._take("&")
            factors.append(self._parse_not())
        return ("&", factors) if len(factors) > 1 else factors[0]

    def _parse_not(self):
        if self._peek() == "!":
            self._take("!")
            return ("!", [self._parse_not()])
        if self._peek() == "(":
            self._take("(")
            inner = self._parse_or()
            self._take(")")
            return inner
        token = self._take()
        if token in "!&|()":
            raise FunctionError(f"expected a name, found '{token}' in '{self.text}'")
        return token

    def names(self, node=None):
        node = self.tree if node is None else node
        if isinstance(node, str):
            return {node}
        return set().union(*(self.names(child) for child in node[1]))

    def value(self, inputs, node=None):
        node = self.tree if node is None else node
        if isinstance(node, str):
            return bool(inputs[node])
        operator, children = node
        if operator == "!":
            return not self.value(inputs, children[0])
        if operator == "&":
            return all(self.value(inputs, child) for child in children)
        return any(self.value(inputs, child) for child in children)

    def liberty(self):
        """The expression in Liberty, with ! * + and parentheses where an operator changes."""
        return self._written(self.tree, {"!": "!", "&": " * ", "|": " + "})

    def verilog(self):
        """The expression in Verilog, with ~ & | and parentheses where an operator changes."""
        return self._written(self.tree, {"!": "~", "&": " & ", "|": " | "})

    def _written(self, node, symbols):
        if isinstance(node, str):
            return node
        operator, children = node
        if operator == "!":
            inner = self._written(children[0], symbols)
            return symbols["!"] + (inner if isinstance(children[0], str) else f"({inner})")
        parts = [self._written(child, symbols) if isinstance(child, str) or child[0] in ("!", operator)
                 else f"({self._written(child, symbols)})" for child in children]
        return symbols[operator].join(parts)


# --- cells --------------------------------------------------------------------

@dataclass
class Arc:
    pin: str
    output_edge: str          # "rise" or "fall" of the output
    input_edge: str           # "rise" or "fall" of the pin
    side_states: list         # dicts of the other inputs, each lets the pin move the output
    start_state: int          # output level before the edge


class Cell:
    def __init__(self, name, entry, where=None):
        self.name = name
        where = where or (lambda key: name)
        try:
            self.inputs = entry["inputs"].split()
            self.output = entry["output"]
        except KeyError as missing:
            raise FunctionError(f"{where(None)}: {name}: no '{missing.args[0]}' in the function table") from None
        self.holds = "set" in entry or "reset" in entry
        if self.holds:
            if "set" not in entry or "reset" not in entry or "function" in entry:
                raise FunctionError(f"{where(None)}: {name}: a threshold gate needs 'set' and 'reset' and no 'function'")
            self.set = self._expression(entry, "set", where)
            self.reset = self._expression(entry, "reset", where)
            used = self.set.names() | self.reset.names()
        else:
            if "function" not in entry:
                raise FunctionError(f"{where(None)}: {name}: neither 'function' nor 'set' and 'reset'")
            self.function = self._expression(entry, "function", where)
            used = self.function.names()
        unknown = used - set(self.inputs)
        if unknown:
            raise FunctionError(f"{where('inputs')}: {name}: unknown input {', '.join(sorted(unknown))}")
        if self.holds:
            for vector in self.vectors():
                if self.set.value(vector) and self.reset.value(vector):
                    raise FunctionError(f"{where('set')}: {name}: set and reset both true at {self.describe(vector)}")
        self.override, self.inactive, self.forced = self._override(entry, where)

    def _expression(self, entry, key, where):
        try:
            return Expression(entry[key])
        except FunctionError as error:
            raise FunctionError(f"{where(key)}: {self.name}: {error}") from None

    def _override(self, entry, where):
        """Pin that forces the output from any state, its inactive level and the level it forces."""
        if "override" not in entry and "inactive" not in entry:
            return None, None, None
        pin, inactive = entry.get("override"), entry.get("inactive")
        if not self.holds:
            raise FunctionError(f"{where('override')}: {self.name}: only a threshold gate takes an override pin")
        if pin not in self.inputs:
            raise FunctionError(f"{where('override')}: {self.name}: override '{pin}' is not an input")
        if inactive not in (0, 1) or isinstance(inactive, bool):
            raise FunctionError(f"{where('inactive')}: {self.name}: inactive level must be 0 or 1")
        forced = set()
        for vector in self.vectors():
            if vector[pin] != inactive:
                forced |= {self.next_state(vector, state) for state in (0, 1)}
        if len(forced) != 1:
            raise FunctionError(f"{where('override')}: {self.name}: {pin} at {1 - inactive} does not force one level")
        return pin, inactive, forced.pop()

    @property
    def ports(self):
        return self.inputs + [self.output]

    def vectors(self):
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, values))

    def origin(self, level):
        """Every input at level, the override pin at its inactive level: NULL for 0, DATA for 1."""
        vector = dict.fromkeys(self.inputs, level)
        if self.override:
            vector[self.override] = self.inactive
        return vector

    @staticmethod
    def describe(vector):
        return " ".join(f"{name}={value}" for name, value in vector.items())

    def next_state(self, vector, state):
        """Output after the inputs settle at vector, from the output level state."""
        if not self.holds:
            return int(self.function.value(vector))
        if self.set.value(vector):
            return 1
        if self.reset.value(vector):
            return 0
        return state

    # --- threshold gates ----------------------------------------------------------

    def partial_data(self):
        """Input sets that are neither NULL nor DATA, entered from NULL: the output must stay 0."""
        return [vector for vector in self.vectors()
                if any(vector.values()) and not self.set.value(vector) and not self.reset.value(vector)]

    def partial_null(self):
        """Input sets that are neither DATA nor NULL, entered from DATA: the output must stay 1."""
        return [vector for vector in self.vectors()
                if not all(vector.values()) and not self.set.value(vector) and not self.reset.value(vector)]

    def statetable_rows(self):
        """One Liberty statetable row per input vector: L, H or N (hold)."""
        rows = []
        for vector in self.vectors():
            levels = " ".join("H" if vector[name] else "L" for name in self.inputs)
            if self.set.value(vector):
                rows.append(f"{levels} : - : H")
            elif self.reset.value(vector):
                rows.append(f"{levels} : - : L")
            else:
                rows.append(f"{levels} : - : N")
        return rows

    # --- arcs ---------------------------------------------------------------------

    def arcs(self):
        """Every pin and output edge with the side states that let the pin move the output.

        A threshold gate starts from NULL for a rising output and from DATA for
        a falling one, so the held level is the one meant; an override pin
        stands at its inactive level in both origins, and its own arcs start
        from both held levels.
        """
        found = {}
        for pin in self.inputs:
            others = [name for name in self.inputs if name != pin]
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                for before in (0, 1):
                    for start in (0, 1):
                        if self.holds:
                            state = self.next_state(self.origin(start), start)
                            if state != start:
                                continue
                        else:
                            state = None
                        vector = dict(side, **{pin: before})
                        state = self.next_state(vector, state)
                        if self.holds and state != start:
                            continue
                        after = self.next_state(dict(side, **{pin: 1 - before}), state)
                        if after == state:
                            continue
                        key = (pin, "rise" if after else "fall", "rise" if before == 0 else "fall")
                        arc = found.setdefault(key, Arc(pin, key[1], key[2], [], state))
                        if side not in arc.side_states:
                            arc.side_states.append(side)
        return [found[key] for key in sorted(found)]

    def timing_sense(self, pin):
        edges = {(arc.input_edge, arc.output_edge) for arc in self.arcs() if arc.pin == pin}
        if edges <= {("rise", "rise"), ("fall", "fall")}:
            return "positive_unate"
        if edges <= {("rise", "fall"), ("fall", "rise")}:
            return "negative_unate"
        return "non_unate"


def locations(text):
    """Line of every key of the table, by (cell, key); (cell, None) is the cell's header."""
    lines, section = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        header = re.match(r"\s*\[\s*([^\]\s]+)\s*\]", line)
        if header:
            section = header.group(1)
            lines[section, None] = number
            continue
        key = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=", line)
        if key and section is not None:
            lines[section, key.group(1)] = number
    return lines


def check_ports(cell, netlists, where):
    """Every port of the table's cell stands on the .subckt line of its netlist."""
    path = Path(netlists) / f"{cell.name}.spice"
    if not path.is_file():
        raise FunctionError(f"{where(None)}: {cell.name}: no netlist {path}")
    try:
        subckt = netlist.read(path)
    except netlist.NetlistError as error:
        raise FunctionError(f"{where(None)}: {cell.name}: {error}") from None
    if subckt.name != cell.name:
        raise FunctionError(f"{where(None)}: {cell.name}: {path} holds .subckt {subckt.name}")
    ports = subckt.ports
    for key, names in (("inputs", cell.inputs), ("output", [cell.output])):
        missing = [name for name in names if name not in ports]
        if missing:
            raise FunctionError(f"{where(key)}: {cell.name}: {', '.join(missing)} not a port of {path}")


def load(path=TABLE, netlists=None):
    """Every cell of the table; with netlists, each cell's ports are checked against its .subckt line.

    The project's own table is always checked against cells/, where it lives.
    """
    path = Path(path)
    if not path.is_file():
        raise FunctionError(f"no function table at {path}")
    if netlists is None and path.resolve() == TABLE:
        netlists = TABLE.parent
    text = path.read_text()
    try:
        entries = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FunctionError(f"{path}: {error}") from None
    lines = locations(text)
    cells = {}
    for name, entry in entries.items():
        def where(key, name=name):
            return f"{path}:{lines.get((name, key), lines.get((name, None), 1))}"
        if not isinstance(entry, dict):
            raise FunctionError(f"{where(None)}: {name} is not a table")
        cells[name] = Cell(name, entry, where)
        if netlists is not None:
            check_ports(cells[name], netlists, where)
    return cells


def cell(name, path=TABLE):
    cells = load(path)
    if name not in cells:
        raise FunctionError(f"{name}: not in the function table {path}")
    return cells[name]
