# ==============================================================================
# liberty_parser.py                 reader for Liberty timing libraries
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<string>"(?:[^"\\\n]|\\[^\n]|\\[ \t\r]*\n)*")
  | (?P<mark>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
""", re.S | re.X)

JOIN = re.compile(r"\\[ \t\r]*\n")


class LibertyError(Exception):
    """A Liberty file that cannot be read, with file and line."""


@dataclass
class Token:
    kind:  str
    text:  str
    line:  int
    fresh: bool           # first token on its line, after any backslash joins


@dataclass
class Attribute:
    name:  str
    value: object         # str for a simple attribute, list of str for a complex one
    line:  int

    @property
    def complex(self):
        return isinstance(self.value, list)


@dataclass
class Group:
    kind:       str
    args:       list
    line:       int
    where:      str
    attributes: list = field(default_factory=list)
    groups:     list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def __str__(self):
        return f"{self.kind} ({', '.join(self.args)})"

    def error(self, line, message):
        return LibertyError(f"{self.where}:{line}: {message}")

    def find(self, name):
        """Every attribute of that name, in file order."""
        return [attribute for attribute in self.attributes if attribute.name == name]

    def value(self, name):
        """Value of a simple attribute, or None."""
        found = [attribute for attribute in self.find(name) if not attribute.complex]
        return found[-1].value if found else None

    def subgroups(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def only(self, kind, name=None):
        """The one group of that kind and name, None if there is none."""
        found = self.subgroups(kind, name)
        if len(found) > 1:
            label = f"{kind} ({name})" if name is not None else kind
            raise self.error(found[1].line, f"second {label} in {self} (first at line {found[0].line})")
        return found[0] if found else None


# --- numbers ------------------------------------------------------------------

def numbers(group, attribute):
    """Rows of floats from a complex attribute such as index_1 or values."""
    rows = []
    for text in attribute.value:
        row = []
        for item in text.split(","):
            try:
                row.append(float(item))
            except ValueError:
                raise group.error(attribute.line,
                                  f"garbled number '{item.strip()}' in {attribute.name} of {group}") from None
        rows.append(row)
    return rows


# --- tokens -------------------------------------------------------------------

def _tokens(text, where):
    tokens = []
    position, line, fresh = 0, 1, True
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:].split("\n", 1)[0]
            if rest.startswith("/*"):
                raise LibertyError(f"{where}:{line}: unterminated comment")
            if rest.startswith('"'):
                raise LibertyError(f"{where}:{line}: unterminated string {rest.strip()}")
            raise LibertyError(f"{where}:{line}: cannot read '{rest.strip()}'")
        kind, chunk = match.lastgroup, match.group()
        if kind == "string":
            tokens.append(Token("string", JOIN.sub("", chunk[1:-1]), line, fresh))
            fresh = False
        elif kind in ("mark", "word"):
            tokens.append(Token(kind, chunk, line, fresh))
            fresh = False
        elif kind == "newline" or (kind == "comment" and "\n" in chunk):
            fresh = True
        line += chunk.count("\n")
        position = match.end()
    return tokens, line


# --- statements ---------------------------------------------------------------

class _Reader:
    def __init__(self, text, where):
        self.where = where
        self.lines = text.splitlines()
        self.tokens, self.last_line = _tokens(text, where)
        self.position = 0

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else None

    def is_mark(self, token, text):
        return token is not None and token.kind == "mark" and token.text == text

    def fail(self, line, message=None):
        if message is None:
            source = self.lines[line - 1].strip() if line <= len(self.lines) else ""
            message = f"cannot read '{source}'"
        return LibertyError(f"{self.where}:{line}: {message}")

    def end_statement(self, first):
        """A statement ends with ';', or without it at a line end or a closing brace."""
        token = self.peek()
        if self.is_mark(token, ";"):
            self.position += 1
        elif token is not None and not token.fresh and not self.is_mark(token, "}"):
            raise self.fail(first.line)

    def simple(self, name):
        parts = []
        while True:
            token = self.peek()
            if token is None or (parts and token.fresh) or self.is_mark(token, ";") or self.is_mark(token, "}"):
                break
            if token.kind == "mark":
                raise self.fail(token.line)
            parts.append(token.text)
            self.position += 1
        if not parts:
            raise self.fail(name.line, f"attribute {name.text} has no value")
        self.end_statement(name)
        return Attribute(name.text, " ".join(parts), name.line)

    def arguments(self, name):
        args, parts = [], []
        while True:
            token = self.peek()
            if token is None:
                raise self.fail(name.line, f"'(' after {name.text} is not closed")
            self.position += 1
            if self.is_mark(token, ")") or self.is_mark(token, ","):
                if parts:
                    args.append(" ".join(parts))
                elif self.is_mark(token, ",") or args:
                    raise self.fail(token.line, f"empty argument of {name.text}")
                if self.is_mark(token, ")"):
                    return args
                parts = []
            elif token.kind in ("word", "string") or self.is_mark(token, ":"):
                # bus ranges such as D[0:3] come apart at the colon
                if parts and (token.text == ":" or parts[-1].endswith(":")):
                    parts[-1] += token.text
                else:
                    parts.append(token.text)
            else:
                raise self.fail(token.line)

    def read(self):
        root = Group("", [], 1, self.where)
        stack = [root]
        while self.position < len(self.tokens):
            token = self.peek()
            if self.is_mark(token, "}"):
                if len(stack) == 1:
                    raise self.fail(token.line, "unmatched '}'")
                stack.pop()
                self.position += 1
                if self.is_mark(self.peek(), ";"):
                    self.position += 1
                continue
            if token.kind != "word":
                raise self.fail(token.line)
            following = self.peek(1)
            self.position += 2
            if self.is_mark(following, ":"):
                stack[-1].attributes.append(self.simple(token))
            elif self.is_mark(following, "("):
                args = self.arguments(token)
                if self.is_mark(self.peek(), "{"):
                    self.position += 1
                    group = Group(token.text, args, token.line, self.where)
                    stack[-1].groups.append(group)
                    stack.append(group)
                else:
                    self.end_statement(token)
                    stack[-1].attributes.append(Attribute(token.text, args, token.line))
            else:
                raise self.fail(token.line)
        if len(stack) > 1:
            raise self.fail(stack[-1].line, f"{stack[-1]} is not closed by the end of the file "
                                            f"(line {self.last_line})")
        return root


# --- files --------------------------------------------------------------------

def parse(text, where="<liberty>"):
    """The library group of Liberty text; where names the source in errors."""
    root = _Reader(text, where).read()
    if root.attributes:
        raise root.error(root.attributes[0].line, f"attribute {root.attributes[0].name} outside the library")
    libraries = root.subgroups("library")
    if len(root.groups) != 1 or len(libraries) != 1:
        stray = next((group for group in root.groups if group.kind != "library"), None)
        line = stray.line if stray else (root.groups[1].line if len(root.groups) > 1 else 1)
        raise root.error(line, "a Liberty file must hold exactly one library group")
    return libraries[0]


def read(path):
    """The library group of a Liberty file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read Liberty file ({error.__class__.__name__})") from None
    return parse(text, str(path))
