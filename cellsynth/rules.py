# ==============================================================================
# rules.py                        rule table read from the kit's DRC decks
# ==============================================================================

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

GENERATOR = "cellsynth.rules (python3 -m cellsynth.rules)"
NOTE      = "Generated from the kit's KLayout DRC decks. Do not edit, run the generator again."

NEEDED = (
    "Act.a", "Act.b", "Act.c",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "M1.e",
    "NW.c", "NW.d", "NW.e",
    "pSD.c", "pSD.d", "pSD.i", "pSD.j",
    "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
    "V1.a", "V1.b", "V1.c", "V1.c1",
)

MAIN_DECK    = "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
MAXIMAL_DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
TECH_JSON    = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
DEFAULT_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

TOLERANCE = 1e-9


class RuleError(Exception):
    """A rule table that cannot be built or trusted."""


# --- patterns -----------------------------------------------------------------

INCLUDE_RE      = re.compile(r"^\s*#\s*%include\s+(\S+)\s*$")
READ_RE         = re.compile(r"^\s*(\w+)\s*=\s*drc_rules\[\s*'([^'\s]+)'\s*\]\.to_([fi])"
                             r"(?:\s*([*/+-])\s*(\d+(?:\.\d+)?))?\s*$")
RULE_COMMENT_RE = re.compile(r"^\s*#\s*Rule\s+([A-Za-z0-9_.]+)\s*:")
NAME_RE         = re.compile(r"""\.output\(\s*(['"])((?:(?!\1).)+)\1""")
INTERPOLATED_RE = re.compile(r"#\{(\w+)\}")
START_RE        = re.compile(r"^\s*(\w+_start_index)\s*=\s*(\d+)\s*$")
LOOP_VAR_RE     = re.compile(r"^\s*(\w+)\s*=\s*(?:(\w+_start_index)\s*\+\s*index|index\s*\+\s*(\w+_start_index))\s*$")
LOOP_LIST_RE    = re.compile(r"^\s*(\w+)(?:\.zip\([^)]*\))?\.each_with_index\b")
LIST_RE         = re.compile(r"^\s*(\w+)\s*=\s*\[([^\[\]]*)\]\s*$")
MAXIMAL_RE      = re.compile(r'\.output\(\s*"([^"]+)"\s*,\s*"((?:[^"\\]|\\.)*)"\s*\)')
NUMBER_RE       = re.compile(r"^\d+(?:\.\d+)?$")
LAMBDA_RE       = re.compile(r"^\s*->\s")
LITERAL_RE      = re.compile(r"(?<![\w.])(\d+\.\d+)\.um2?\b")


# --- kit paths ----------------------------------------------------------------

def kit_paths(kit):
    """Deck and JSON paths of a kit directory such as $PDK_ROOT/ihp-sg13g2."""
    kit = Path(kit)
    if not kit.is_dir():
        raise RuleError(f"kit directory not found: {kit}")
    return {
        "main_deck":    kit / MAIN_DECK,
        "maximal_deck": kit / MAXIMAL_DECK,
        "tech_json":    kit / TECH_JSON,
        "default_json": kit / DEFAULT_JSON,
    }


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"missing file: {path}")
    return path.read_text(encoding="utf-8").splitlines()


def relative(path, base):
    return Path(os.path.relpath(Path(path).resolve(), Path(base).resolve())).as_posix()


# --- JSON values --------------------------------------------------------------

def read_json_rules(path, klayout_dir):
    """Rules of one JSON file as key -> (value, source)."""
    lines = read_lines(path)
    try:
        data = json.loads("\n".join(lines))
    except json.JSONDecodeError as error:
        raise RuleError(f"{path}: not valid JSON ({error})") from error
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise RuleError(f"{path}: no drc_rules section")

    start = next((number for number, line in enumerate(lines) if '"drc_rules"' in line), None)
    rules = {}
    for key, value in data["drc_rules"].items():
        pattern = re.compile(r'^\s*"' + re.escape(key) + r'"\s*:')
        line = next((number for number in range(start, len(lines)) if pattern.match(lines[number])), None)
        if line is None:
            raise RuleError(f"{path}: key {key} not found on a line of its own")
        rules[key] = (value, f"{relative(path, klayout_dir)}:{line + 1}")
    return rules


def merge_json(tech_json, default_json, klayout_dir):
    """Merged JSON rules, default file winning, as the main deck's get_drc_values does."""
    default = read_json_rules(default_json, klayout_dir)
    if Path(tech_json).resolve() == Path(default_json).resolve():
        return dict(default)
    merged = read_json_rules(tech_json, klayout_dir)
    merged.update(default)
    return merged


# --- main deck ----------------------------------------------------------------

def included_files(main_deck):
    files = []
    for line in read_lines(main_deck):
        match = INCLUDE_RE.match(line)
        if match:
            files.append(Path(main_deck).parent / match.group(1))
    if not files:
        raise RuleError(f"{main_deck}: no '# %include' lines found")
    return files


def call_text(lines, index):
    """Text of the call opened on lines[index], joined until its brackets close."""
    text = ""
    depth = 0
    quote = None
    for line in lines[index:]:
        start = line.index(".output(") if not text else 0
        for character in line[start:]:
            text += character
            if quote:
                if character == quote:
                    quote = None
            elif character in "'\"":
                quote = character
            elif character == "(":
                depth += 1
            elif character == ")":
                depth -= 1
                if depth == 0:
                    return text
        text += " "
    return None


def expand_name(name, loops, rule_comment, where):
    variables = INTERPOLATED_RE.findall(name)
    if not variables:
        return [name]
    if len(variables) == 1 and variables[0] in loops:
        first, count = loops[variables[0]]
        return [name.replace("#{" + variables[0] + "}", str(number)) for number in range(first, first + count)]
    if rule_comment:
        return [rule_comment]
    raise RuleError(f"{where}: rule name {name} cannot be expanded")


def read_rule_file(path, merged, drc_dir):
    """Rules checked in one included rule file as name -> record."""
    lines = read_lines(path)
    file_name = relative(path, drc_dir)
    reads = {}
    pending = []
    starts = {}
    lists = {}
    loops = {}
    loop_count = None
    rule_comment = None
    found = {}

    for index, line in enumerate(lines):
        where = f"{file_name}:{index + 1}"
        stripped = line.strip()

        # numbered loops
        match = START_RE.match(line)
        if match:
            starts[match.group(1)] = int(match.group(2))
        match = LIST_RE.match(line)
        if match:
            lists[match.group(1)] = len([item for item in match.group(2).split(",") if item.strip()])
        match = LOOP_LIST_RE.match(line)
        if match and match.group(1) in lists:
            loop_count = lists[match.group(1)]
        match = LOOP_VAR_RE.match(line)
        if match and loop_count is not None:
            start = match.group(2) or match.group(3)
            if start in starts:
                loops[match.group(1)] = (starts[start], loop_count)
        match = RULE_COMMENT_RE.match(line)
        if match:
            rule_comment = match.group(1)

        # value reads
        if "drc_rules" in line and not stripped.startswith("#"):
            match = READ_RE.match(line)
            if not match:
                raise RuleError(f"{where}: cannot parse rule value line: {stripped}")
            variable, key, conversion, operator, _ = match.groups()
            if key not in merged:
                raise RuleError(f"{where}: key {key} is in neither JSON file")
            value, source = merged[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise RuleError(f"{where}: key {key} holds {value!r}, not a number ({source})")
            value = float(int(value)) if conversion == "i" else float(value)
            record = {"key": key, "value": value, "source": source, "read": where, "derived": bool(operator)}
            reads[variable] = record
            pending.append((variable, record))

        # checks
        if ".output(" in line and not stripped.startswith("#"):
            text = call_text(lines, index)
            match = NAME_RE.search(text or "")
            if text is None or not match:
                raise RuleError(f"{where}: cannot parse rule output line: {stripped}")
            message_variables = [name for name in INTERPOLATED_RE.findall(text[match.end():])
                                 if name.endswith("_value") and name in reads]
            message_variables = list(dict.fromkeys(message_variables))
            if len(message_variables) == 1:
                record = reads[message_variables[0]]
            elif message_variables:
                raise RuleError(f"{where}: more than one rule value in the check message")
            else:
                candidates = [record for variable, record in pending if variable.endswith("_value")]
                if len(candidates) > 1:
                    raise RuleError(f"{where}: more than one rule value read before this check")
                record = candidates[0] if candidates else None
            pending = []
            comment, rule_comment = rule_comment, None
            if record is None or record["derived"]:
                continue
            for name in expand_name(match.group(2), loops, comment, where):
                entry = dict(record, check=where)
                earlier = found.get(name)
                if earlier and abs(earlier["value"] - entry["value"]) > TOLERANCE:
                    raise RuleError(f"{name} checked with {earlier['value']} at {earlier['check']}"
                                    f" and with {entry['value']} at {where}")
                found.setdefault(name, entry)
    return found


def read_main_deck(main_deck, merged, drc_dir):
    rules = {}
    for path in included_files(main_deck):
        for name, entry in read_rule_file(path, merged, drc_dir).items():
            earlier = rules.get(name)
            if earlier and abs(earlier["value"] - entry["value"]) > TOLERANCE:
                raise RuleError(f"{name} checked with {earlier['value']} at {earlier['check']}"
                                f" and with {entry['value']} at {entry['check']}")
            rules.setdefault(name, entry)
    return rules


# --- maximal deck -------------------------------------------------------------

def read_maximal_deck(maximal_deck, drc_dir):
    """Rules of the maximal deck as name -> record, values taken from the check messages."""
    lines = read_lines(maximal_deck)
    file_name = relative(maximal_deck, drc_dir)
    rules = {}
    body_start = 0
    for index, line in enumerate(lines):
        if LAMBDA_RE.match(line):
            body_start = index
        if ".output(" not in line or line.strip().startswith("#"):
            continue
        where = f"{file_name}:{index + 1}"
        match = MAXIMAL_RE.search(line)
        if not match:
            raise RuleError(f"{where}: cannot parse rule output line: {line.strip()}")
        name, message = match.groups()
        if "=" not in message:
            continue
        text = message.rpartition("=")[2].strip()
        if not NUMBER_RE.match(text):
            raise RuleError(f"{where}: cannot parse rule value {text!r} of {name}")
        value = float(text)
        earlier = rules.get(name)
        if earlier and abs(earlier["value"] - value) > TOLERANCE:
            raise RuleError(f"{name} given as {earlier['value']} at {earlier['source']} and as {value} at {where}")
        literals = [float(number) for number in LITERAL_RE.findall("\n".join(lines[body_start:index + 1]))]
        rules.setdefault(name, {"value": value, "source": where, "literals": literals})
    return rules


# --- table --------------------------------------------------------------------

def build_table(kit=None, main_deck=None, maximal_deck=None, tech_json=None, default_json=None, needed=NEEDED):
    """Rule table from a kit directory or from explicit deck and JSON paths."""
    paths = kit_paths(kit) if kit is not None else {}
    main_deck    = Path(main_deck or paths.get("main_deck"))
    maximal_deck = Path(maximal_deck or paths.get("maximal_deck"))
    tech_json    = Path(tech_json or paths.get("tech_json"))
    default_json = Path(default_json or paths.get("default_json"))
    for path in (main_deck, maximal_deck, tech_json, default_json):
        if not path.is_file():
            raise RuleError(f"missing file: {path}")

    drc_dir = main_deck.parent
    klayout_dir = drc_dir.parent.parent
    merged = merge_json(tech_json, default_json, klayout_dir)
    main = read_main_deck(main_deck, merged, drc_dir)
    maximal = read_maximal_deck(maximal_deck, drc_dir)

    rules = {}
    disagreements = []
    for name in sorted(set(main) | set(maximal)):
        first, second = main.get(name), maximal.get(name)
        if first and second and abs(first["value"] - second["value"]) > TOLERANCE:
            if name in needed:
                raise RuleError(f"{name} disagrees between the decks: {first['value']} from {first['source']}"
                                f" (checked at {first['check']}) and {second['value']} from {second['source']}")
            disagreements.append({"rule": name,
                                  "main": {"value": first["value"], "source": first["source"]},
                                  "maximal": {"value": second["value"], "source": second["source"]}})
        if first:
            also = [first["check"]] + ([second["source"]] if second else [])
            rules[name] = {"value": first["value"], "source": first["source"], "also": also}
        else:
            rules[name] = {"value": second["value"], "source": second["source"], "also": []}

    # Check numbers of needed maximal rules
    # The maximal deck states each value twice, in the check and in its message. A needed rule whose
    # check holds numbers but none equal to the message value stops, because either may be the one applied.
    for name in needed:
        entry = maximal.get(name)
        if entry and entry["literals"] and not any(abs(number - entry["value"]) <= TOLERANCE
                                                   for number in entry["literals"]):
            raise RuleError(f"{name} at {entry['source']}: message value {entry['value']} is not among"
                            f" the check's numbers {entry['literals']}")

    missing = [name for name in needed if name not in rules]
    if missing:
        raise RuleError("needed rules defined in neither deck: " + " ".join(missing))
    return {"generator": GENERATOR, "note": NOTE, "rules": rules, "disagreements": disagreements}


def dump_table(table):
    return json.dumps(table, indent=2, sort_keys=True, ensure_ascii=False) + "\n"


# --- reading a table ----------------------------------------------------------

def load_table(path, needed=NEEDED):
    """Mapping of rule name to value in um from a generated rule table."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"missing rule table: {path}")
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except json.JSONDecodeError as error:
        raise RuleError(f"{path}: not valid JSON ({error})") from error
    entries = data.get("rules") if isinstance(data, dict) else None
    if not isinstance(entries, dict):
        raise RuleError(f"{path}: no rules section")

    table = {}
    for name, entry in entries.items():
        value = entry.get("value") if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"{path}: rule {name} has no numeric value ({value!r})")
        table[name] = float(value)

    missing = [name for name in needed if name not in table]
    if missing:
        raise RuleError(f"{path}: needed rules missing: " + " ".join(missing))
    return table


# --- command line -------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cellsynth.rules")
    parser.add_argument("--kit", required=True, help="kit directory, for example $PDK_ROOT/ihp-sg13g2")
    parser.add_argument("--out", required=True, help="rule table to write")
    options = parser.parse_args(arguments)
    try:
        table = build_table(kit=options.kit)
    except RuleError as error:
        print(f"cellsynth.rules: error: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(dump_table(table), encoding="utf-8")
    print(f"cellsynth.rules: {len(table['rules'])} rules, {len(table['disagreements'])} disagreements,"
          f" written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
