"""Design rule table of the cell generator, and its comparison with the kit's KLayout DRC deck."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

from .topology import read_toml, shown

REPOSITORY = Path(__file__).resolve().parent.parent
DEFAULT_TABLE = REPOSITORY / "rules" / "sg13g2.toml"
KIT_DECK = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "drc"
RULE_JSON = "sg13g2_tech_default.json"
MAXIMAL_DECK = "sg13g2_maximal.drc"
DIGITS = 6

OUTPUT_START = re.compile(r"\boutput\(\s*[\"']")
OUTPUT_CALL = re.compile(
    r"\boutput\(\s*(?P<q1>[\"'])(?P<name>[^\"'\n]*)(?P=q1)\s*,\s*(?P<q2>[\"'])(?P<message>(?:\\.|(?!(?P=q2))[^\\])*)(?P=q2)\s*\)"
)
INTERPOLATION = re.compile(r"#\{(\w+)\}")
JSON_READ = re.compile(r"drc_rules\[(?P<q>[\"'])(?P<key>\w+)(?P=q)\]\.to_[fi]")
NUMBER = re.compile(r"\d+(?:\.\d+)?|\.\d+")
RULE_KEY = re.compile(r"(?P<family>[A-Za-z][A-Za-z0-9]*)_(?P<item>[a-z][0-9]*[A-Za-z]?)")


# every rule that the sizing and the layout read; the table must hold each
USED = frozenset("""
    Act.a Act.b Act.c
    Gat.a Gat.b Gat.c Gat.d
    Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f
    M1.a M1.b M1.c1 M1.d
    V1.a V1.b V1.c V1.c1
    M2.a M2.b M2.c M2.c1
    pSD.c pSD.c1 pSD.d1 pSD.i pSD.j
    NW.c NW.d
""".split())


class Statement(NamedTuple):
    rule: str
    value: float
    source: str


class DeckError(ValueError):
    pass


class TableError(ValueError):
    pass


# Rule table

def load_table(path=None) -> dict[str, float]:
    path = Path(path) if path is not None else DEFAULT_TABLE
    document = read_toml(path, TableError)

    rules = document.get("rules")
    if not isinstance(rules, dict) or not rules:
        raise TableError(f"{shown(path)}: no [rules] table")

    table = {}
    for name, value in rules.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TableError(f"{shown(path)}: {name}: value {value!r} is not a number")
        if not math.isfinite(value) or value < 0:
            raise TableError(f"{shown(path)}: {name}: value {value!r} is not a finite non-negative number")
        table[name] = float(value)
    return table


def missing_used(table) -> list[str]:
    """Rules that the generator reads and the table lacks."""
    return sorted(USED - set(table))


def load_for_layout(path=None) -> dict[str, float]:
    """The rule table, stopping on the first rule that the generator reads and the table lacks."""
    table = load_table(path)
    gaps = missing_used(table)
    if gaps:
        where = shown(Path(path) if path is not None else DEFAULT_TABLE)
        raise TableError(f"{where}: rule {gaps[0]} is missing; the generator draws by it"
                         + (f" (and by {', '.join(gaps[1:])})" if gaps[1:] else ""))
    return table


# Deck reading

def _rule_decks(deck_dir) -> Path:
    deck_dir = Path(deck_dir)
    if (deck_dir / "rule_decks").is_dir():
        return deck_dir / "rule_decks"
    if (deck_dir / RULE_JSON).is_file():
        return deck_dir
    raise FileNotFoundError(f"no KLayout rule deck in {deck_dir}")


def _line(text, position):
    return text.count("\n", 0, position) + 1


def _last(pattern, text, end, flags=re.M):
    found = None
    for match in re.finditer(pattern, text[:end], flags):
        found = match
    return found


def _loop_numbers(text, position, variable, rule, source):
    """Numbers a loop variable such as met_no takes, or None when it is not a counted loop."""
    assignment = _last(
        rf"^\s*{variable}\s*=\s*(?:index\s*\+\s*(?P<a>\w+)|(?P<b>\w+)\s*\+\s*index)\s*$", text, position
    )
    if assignment is None:
        return None

    start_name = assignment.group("a") or assignment.group("b")
    start = _last(rf"^\s*{start_name}\s*=\s*(\d+)\s*$", text, assignment.start())
    loop = _last(r"(\w+)(?:\.zip\([^)]*\))?\.each_with_index\b", text, assignment.start(), 0)
    if start is None or loop is None:
        raise DeckError(f"{rule}: cannot find the range of {variable} in {source}")
    items = _last(rf"^\s*{loop.group(1)}\s*=\s*\[(.*?)\]", text, loop.start(), re.M | re.S)
    if items is None:
        raise DeckError(f"{rule}: cannot find the list {loop.group(1)} in {source}")

    count = len([item for item in items.group(1).split(",") if item.strip()])
    first = int(start.group(1))
    return range(first, first + count)


def _expand(name, text, position, source):
    variables = set(INTERPOLATION.findall(name))
    if len(variables) != 1:
        return [name]
    variable = variables.pop()
    numbers = _loop_numbers(text, position, variable, name, source)
    if numbers is None:
        return [name]
    return [name.replace(f"#{{{variable}}}", str(number)) for number in numbers]


def _json_number(rules, key, rule, source, json_path):
    if key not in rules:
        raise DeckError(f"{rule}: {source} reads {key}, which {json_path.name} lacks")
    value = rules[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DeckError(f"{rule}: {key} = {value!r} in {json_path.name} (read by {source}) is not a number")
    return float(value)


def _literal_value(rule, message, source):
    """Value after the last '=' of a message, None for a message that states no value."""
    if "=" not in message:
        if message.lstrip().startswith(("Min.", "Max.")):
            raise DeckError(f"{rule}: message in {source} has no value: {message!r}")
        return None
    tail = message.rsplit("=", 1)[1].strip()
    if not NUMBER.fullmatch(tail):
        raise DeckError(f"{rule}: cannot parse the value {tail!r} in {source}")
    return float(tail)


def _outputs(text, source):
    for start in OUTPUT_START.finditer(text):
        call = OUTPUT_CALL.match(text, start.start())
        if call is None:
            raise DeckError(f"{source} line {_line(text, start.start())}: cannot parse the output call")
        yield call


def deck_statements(deck_dir) -> list[Statement]:
    decks = _rule_decks(deck_dir)
    json_path = decks / RULE_JSON
    if not (decks / MAXIMAL_DECK).is_file():
        raise FileNotFoundError(f"no {MAXIMAL_DECK} in {decks}")

    document = json.loads(json_path.read_text(encoding="utf-8"))
    rules = document.get("drc_rules") if isinstance(document, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise DeckError(f"{json_path.name} holds no drc_rules table")

    statements = []
    families = {}

    # Output messages
    for path in sorted(decks.rglob("*.drc")):
        source = path.relative_to(decks).as_posix()
        text = path.read_text(encoding="utf-8")
        for call in _outputs(text, source):
            message = call.group("message")
            names = _expand(call.group("name"), text, call.start(), source)

            interpolated = INTERPOLATION.findall(message)
            if not interpolated:
                value = _literal_value(names[0], message, source)
                if value is not None:
                    statements += [Statement(name, value, source) for name in names]
                continue

            for variable in dict.fromkeys(v for v in interpolated if v.endswith("_value")):
                assignment = _last(rf"^\s*{variable}\s*=\s*(.*?)\s*$", text, call.start())
                read = JSON_READ.fullmatch(assignment.group(1)) if assignment else None
                if read is None:
                    raise DeckError(f"{names[0]}: {variable} in {source} is not read from {RULE_JSON}")
                key = read.group("key")
                value = _json_number(rules, key, names[0], source, json_path)
                statements += [Statement(name, value, f"{source} ({key})") for name in names]

                # Metal2..5 share Mn_* keys, so learn the rule names behind a shared key.
                family, _, item = key.partition("_")
                if len(names) > 1 and all(name.endswith("." + item) for name in names):
                    families[family] = [name[: -len(item) - 1] for name in names]

    # Rule table keys not read by any output
    for key, value in rules.items():
        match = RULE_KEY.fullmatch(key)
        # The kit's table holds text placeholders (LBE_h is "No value"), so only numbers count here.
        if match is None or isinstance(value, bool) or not isinstance(value, (int, float)):
            continue
        prefixes = families.get(match.group("family"), [match.group("family")])
        statements += [Statement(f"{prefix}.{match.group('item')}", float(value), f"{RULE_JSON} ({key})")
                       for prefix in prefixes]

    return statements


def deck_values(deck_dir) -> dict[str, list[float]]:
    values = {}
    for statement in deck_statements(deck_dir):
        found = values.setdefault(statement.rule, [])
        if all(round(value, DIGITS) != round(statement.value, DIGITS) for value in found):
            found.append(statement.value)
    return {rule: sorted(found) for rule, found in values.items()}


# Comparison

def compare(table, deck) -> list[str]:
    mismatches = []
    for rule in sorted(table):
        wanted = round(table[rule], DIGITS)
        stated = deck.get(rule, [])
        if not stated:
            mismatches.append(f"{rule}: {table[rule]:g} in the table, not stated by the deck")
        elif any(round(value, DIGITS) != wanted for value in stated):
            listed = ", ".join(f"{value:g}" for value in stated)
            mismatches.append(f"{rule}: {table[rule]:g} in the table, deck states {listed}")
    return mismatches


def kit_deck() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set")
    return Path(root) / KIT_DECK


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m edder.rules", description=__doc__)
    parser.add_argument("--deck", type=Path, help="KLayout DRC folder (default: the kit's, under $PDK_ROOT)")
    parser.add_argument("--table", type=Path, help="rule table (default: rules/sg13g2.toml)")
    arguments = parser.parse_args(argv)

    try:
        table = load_table(arguments.table)
        deck = deck_values(arguments.deck or kit_deck())
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    mismatches = compare(table, deck)
    where = shown(arguments.table or DEFAULT_TABLE)
    mismatches += [f"{rule}: missing from {where}; the generator draws by it" for rule in missing_used(table)]
    for mismatch in mismatches:
        print(mismatch)
    if mismatches:
        return 1
    print(f"{len(table)} rules match the deck")
    return 0


if __name__ == "__main__":
    sys.exit(main())
