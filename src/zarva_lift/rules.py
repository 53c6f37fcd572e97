import json
import math
import re
from pathlib import Path
from typing import NamedTuple


DECK_DIR = Path("libs.tech/klayout/tech/drc/rule_decks")
JSON_FILE = "sg13g2_tech_default.json"
MAXIMAL_FILE = "sg13g2_maximal.drc"

TOLERANCE = 0.001
# float noise, so that 0.211 - 0.21 counts as exactly 1 nm
EPSILON = 1e-9

UNITS = ("um", "um2", "count")

KIT_ROW = "kit"


class RuleError(KeyError):
    def __str__(self):
        return str(self.args[0]) if self.args else ""


class KitError(Exception):
    pass


class Rule(NamedTuple):
    value: object
    unit: object
    text: str


RULES = {
    # 5.1 NWell
    "NW.a": Rule(0.62, "um", "Min. NWell width"),
    "NW.b": Rule(0.62, "um", "Min. NWell space or notch (same net)"),
    "NW.b1": Rule(1.80, "um", "Min. PWell width between NWell regions (different net)"),
    "NW.c": Rule(0.31, "um", "Min. NWell enclosure of P+Activ not inside ThickGateOx"),
    "NW.c1": Rule(0.62, "um", "Min. NWell enclosure of P+Activ inside ThickGateOx"),
    "NW.d": Rule(0.31, "um", "Min. NWell space to external N+Activ not inside ThickGateOx"),
    "NW.d1": Rule(0.62, "um", "Min. NWell space to external N+Activ inside ThickGateOx"),
    "NW.e": Rule(0.24, "um", "Min. NWell enclosure of NWell tie in N+Activ not inside ThickGateOx"),
    "NW.e1": Rule(0.62, "um", "Min. NWell enclosure of NWell tie in N+Activ inside ThickGateOx"),
    "NW.f": Rule(0.24, "um", "Min. NWell space to substrate tie in P+Activ not inside ThickGateOx"),
    "NW.f1": Rule(0.62, "um", "Min. NWell space to substrate tie in P+Activ inside ThickGateOx"),
    # 5.5 Activ
    "Act.a": Rule(0.15, "um", "Min. Activ width"),
    "Act.b": Rule(0.21, "um", "Min. Activ space or notch"),
    "Act.c": Rule(0.23, "um", "Min. Activ drain/source extension"),
    "Act.d": Rule(0.122, "um2", "Min. Activ area"),
    # 5.7 ThickGateOx
    "TGO.a": Rule(0.27, "um", "Min. ThickGateOx extension over Activ"),
    "TGO.b": Rule(0.27, "um", "Min. ThickGateOx space to Activ outside thick gate oxide"),
    "TGO.c": Rule(0.34, "um", "Min. ThickGateOx extension over GatPoly over Activ"),
    "TGO.d": Rule(0.34, "um", "Min. ThickGateOx space to GatPoly over Activ outside thick gate oxide"),
    "TGO.e": Rule(0.86, "um", "Min. ThickGateOx space (merge if less)"),
    # 5.8 GatPoly
    "Gat.a": Rule(0.13, "um", "Min. GatPoly width"),
    "Gat.a1": Rule(0.13, "um", "Min. GatPoly width for channel length of 1.2 V NFET"),
    "Gat.a2": Rule(0.13, "um", "Min. GatPoly width for channel length of 1.2 V PFET"),
    "Gat.a3": Rule(0.45, "um", "Min. GatPoly width for channel length of 3.3 V NFET"),
    "Gat.a4": Rule(0.40, "um", "Min. GatPoly width for channel length of 3.3 V PFET"),
    "Gat.b": Rule(0.18, "um", "Min. GatPoly space or notch"),
    "Gat.b1": Rule(0.25, "um", "Min. space between unrelated 3.3 V GatPoly over Activ"),
    "Gat.c": Rule(0.18, "um", "Min. GatPoly extension over Activ (end cap)"),
    "Gat.d": Rule(0.07, "um", "Min. GatPoly space to Activ"),
    "Gat.e": Rule(0.09, "um2", "Min. GatPoly area"),
    "Gat.f": Rule(None, None, "45-degree and 90-degree angles for GatPoly on Activ are not allowed"),
    # 5.10 pSD
    "pSD.a": Rule(0.31, "um", "Min. pSD width"),
    "pSD.b": Rule(0.31, "um", "Min. pSD space or notch"),
    "pSD.c": Rule(0.18, "um", "Min. pSD enclosure of P+Activ in NWell"),
    "pSD.c1": Rule(0.03, "um", "Min. pSD enclosure of P+Activ in PWell"),
    "pSD.d": Rule(0.18, "um", "Min. pSD space to unrelated N+Activ in PWell"),
    "pSD.d1": Rule(0.03, "um", "Min. pSD space to N+Activ in NWell"),
    "pSD.i": Rule(0.30, "um", "Min. pSD enclosure of PFET gate not inside ThickGateOx"),
    "pSD.i1": Rule(0.40, "um", "Min. pSD enclosure of PFET gate inside ThickGateOx"),
    "pSD.j": Rule(0.30, "um", "Min. pSD space to NFET gate not inside ThickGateOx"),
    "pSD.j1": Rule(0.40, "um", "Min. pSD space to NFET gate inside ThickGateOx"),
    "pSD.k": Rule(0.25, "um2", "Min. pSD area"),
    "pSD.l": Rule(0.25, "um2", "Min. pSD enclosed area"),
    # 5.14 Cont
    "Cnt.a": Rule(0.16, "um", "Min. and max. Cont width"),
    "Cnt.b": Rule(0.18, "um", "Min. Cont space"),
    "Cnt.c": Rule(0.07, "um", "Min. Activ enclosure of Cont"),
    "Cnt.d": Rule(0.07, "um", "Min. GatPoly enclosure of Cont"),
    "Cnt.e": Rule(0.14, "um", "Min. Cont on GatPoly space to Activ"),
    "Cnt.f": Rule(0.11, "um", "Min. Cont on Activ space to GatPoly"),
    # 5.16 Metal1
    "M1.a": Rule(0.16, "um", "Min. Metal1 width"),
    "M1.b": Rule(0.18, "um", "Min. Metal1 space or notch"),
    "M1.c": Rule(0.0, "um", "Min. Metal1 enclosure of Cont"),
    "M1.c1": Rule(0.05, "um", "Min. Metal1 endcap enclosure of Cont"),
    "M1.d": Rule(0.09, "um2", "Min. Metal1 area"),
    "M1.e": Rule(0.22, "um", "Min. Metal1 space where one line is wider than 0.3 um over a parallel run of more than 1.0 um"),
    # 5.19 Via1
    "V1.a": Rule(0.19, "um", "Min. and max. Via1 width"),
    "V1.b": Rule(0.22, "um", "Min. Via1 space"),
    "V1.c": Rule(0.01, "um", "Min. Metal1 enclosure of Via1"),
    "V1.c1": Rule(0.05, "um", "Min. Metal1 endcap enclosure of Via1"),
    # 5.17 Metal2 (kit keys Mn_*)
    "M2.a": Rule(0.20, "um", "Min. Metal2 width"),
    "M2.b": Rule(0.21, "um", "Min. Metal2 space or notch"),
    "M2.c": Rule(0.005, "um", "Min. Metal2 enclosure of Via1"),
    "M2.c1": Rule(0.05, "um", "Min. Metal2 endcap enclosure of Via1"),
    "M2.d": Rule(0.144, "um2", "Min. Metal2 area"),
    # 7.2 Latch-up
    "LU.a": Rule(20.0, "um", "Max. space from P+Activ inside NWell to an nSD-NWell tie"),
    "LU.b": Rule(20.0, "um", "Max. space from N+Activ inside PWell to a pSD-PWell tie"),
}


def rule(name):
    entry = RULES.get(name)
    if entry is None:
        raise RuleError(f"rule {name!r} is not in the rule table")
    if entry[0] is None:
        raise RuleError(f"rule {name!r} is a flag rule and has no value")
    return float(entry[0])


NAME_RE = re.compile(r"[A-Za-z][A-Za-z0-9]*(\.[A-Za-z0-9_]+)+")
NUMBER_RE = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")
MAXIMAL_OUTPUT_RE = re.compile(r'\.output\(\s*"([^"\n]+)"\s*,\s*"([^"\n]*)"\s*\)')
ANY_OUTPUT_RE = re.compile(r"""\boutput\(\s*(['"])([^'"\n]+)\1""")


def json_keys(name):
    layer, _, rest = name.partition(".")
    rest = rest.replace(".", "_")
    keys = [f"{layer}_{rest}"]
    if re.fullmatch(r"M[2-5]", layer):
        keys.append(f"Mn_{rest}")
    elif re.fullmatch(r"V[2-4]", layer):
        keys.append(f"Vn_{rest}")
    return keys


def deck_value(text):
    """(value, problem) from the number after the last '=' of a description; a flag has neither."""
    if "=" not in text:
        return None, None
    tail = text.rsplit("=", 1)[1].strip()
    if not NUMBER_RE.fullmatch(tail):
        return None, f"text after the last '=' is {tail!r}, not a number"
    return float(tail), None


def read_text(path):
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"kit file unreadable: {path}: {error}") from None


def load_kit(kit_root):
    deck_dir = Path(kit_root) / DECK_DIR
    json_path = deck_dir / JSON_FILE
    maximal_path = deck_dir / MAXIMAL_FILE

    text = read_text(json_path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise KitError(f"kit file is not valid JSON: {json_path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise KitError(f'kit file has no "drc_rules" table: {json_path}')
    json_rules = data["drc_rules"]

    text = read_text(maximal_path)
    deck = {}
    named = {}
    for match in MAXIMAL_OUTPUT_RE.finditer(text):
        deck.setdefault(match.group(1), []).append(match.group(2))
        named.setdefault(match.group(1), []).append(MAXIMAL_FILE)
    # a call the pattern misses could hide a value, so every .output( must parse
    calls = [m.start() for m in re.finditer(r"\.output\(", text)]
    parsed = {m.start() for m in MAXIMAL_OUTPUT_RE.finditer(text)}
    for start in calls:
        if start not in parsed:
            line = text.count("\n", 0, start) + 1
            snippet = text[start:].split("\n", 1)[0]
            raise KitError(f"cannot parse {maximal_path} line {line}: {snippet}")
    if not deck:
        raise KitError(f"kit file has no .output rules: {maximal_path}")

    # the other decks take their values from the JSON and only name their rules
    for path in sorted(deck_dir.rglob("*.drc")):
        if path == maximal_path:
            continue
        text = read_text(path)
        for match in ANY_OUTPUT_RE.finditer(text):
            named.setdefault(match.group(2), []).append(str(path.relative_to(deck_dir)))

    return {"json": json_rules, "deck": deck, "named": named}


def table_problem(name, entry):
    if not isinstance(name, str) or not NAME_RE.fullmatch(name):
        return f"bad table entry: name {name!r} is not a kit rule name such as Gat.a3"
    if not isinstance(entry, tuple) or len(entry) != 3:
        return f"bad table entry: {entry!r} is not a (value, unit, text) entry"
    value, unit, text = entry
    if not isinstance(text, str) or not text.strip():
        return "bad table entry: no description"
    if value is None:
        if unit is not None:
            return f"bad table entry: flag rule with unit {unit!r}"
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return f"bad table entry: value {value!r} is not a number"
    if not math.isfinite(value):
        return f"bad table entry: value {value!r} is not finite"
    if value < 0:
        return f"bad table entry: value {value!r} is negative"
    if unit not in UNITS:
        return f"bad table entry: unit {unit!r} is not one of {', '.join(UNITS)}"
    if unit == "count" and value != int(value):
        return f"bad table entry: count {value!r} is not a whole number"
    return None


def kit_values(name, kit):
    found = []
    problems = []
    for key in json_keys(name):
        if key not in kit["json"]:
            continue
        value = kit["json"][key]
        source = f"json {key}"
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            problems.append(f"cannot parse {source} = {value!r}")
        else:
            found.append((source, float(value)))
    for text in kit["deck"].get(name, []):
        value, problem = deck_value(text)
        if problem:
            problems.append(f"cannot parse maximal deck value: {problem}")
        elif value is None:
            problems.append(f"maximal deck gives no value: {text!r}")
        else:
            found.append(("deck", value))
    return found, problems


def check_entry(name, entry, kit):
    problem = table_problem(name, entry)
    if problem:
        shown = entry[0] if isinstance(entry, tuple) and entry else entry
        return (name, shown, None, f"FAIL: {problem}")
    value = entry[0]

    if value is None:
        sources = sorted(set(kit["named"].get(name, [])))
        found, _ = kit_values(name, kit)
        if found:
            given = ", ".join(f"{source} {number:g}" for source, number in found)
            return (name, None, given, "FAIL: flag rule in the table but the kit gives a value")
        if not sources:
            return (name, None, None, "FAIL: rule the kit lacks (no rule deck names it)")
        return (name, None, "named in " + ", ".join(sources), "pass")

    found, problems = kit_values(name, kit)
    shown = ", ".join(f"{source} {number:g}" for source, number in found) or None
    if not found and not problems:
        return (name, value, None, "FAIL: rule the kit lacks")
    reasons = list(problems)
    for source, number in found:
        if abs(number - value) > TOLERANCE + EPSILON:
            reasons.append(f"{source} {number:g} differs from table {value:g} by {abs(number - value) * 1000:.3g} nm")
    if reasons:
        return (name, value, shown, "FAIL: " + "; ".join(reasons))
    return (name, value, shown, "pass")


def check(kit_root, table=None):
    """(rows, ok), a row being (name, table value, kit value, verdict).

    An unreadable kit gives one FAIL row named KIT_ROW.
    """
    if table is None:
        table = RULES
    try:
        kit = load_kit(kit_root)
    except KitError as error:
        return [(KIT_ROW, None, None, f"FAIL: {error}")], False
    if not isinstance(table, dict) or not table:
        return [("table", None, None, "FAIL: the rule table is empty or not a dict")], False
    rows = [check_entry(name, entry, kit) for name, entry in table.items()]
    ok = all(row[3] == "pass" for row in rows)
    return rows, ok


def format_rows(rows):
    if len(rows) == 1 and rows[0][0] == KIT_ROW:
        return f"rules check {rows[0][3]}"

    def shown(value):
        if value is None:
            return "-"
        if isinstance(value, float):
            return f"{value:g}"
        return str(value)

    width = max([len(str(row[0])) for row in rows] + [4])
    table_width = max([len(shown(row[1])) for row in rows] + [5])
    kit_width = max([len(shown(row[2])) for row in rows] + [3])
    lines = [f"{'rule':<{width}}  {'table':>{table_width}}  {'kit':<{kit_width}}  verdict"]
    for name, value, kit, verdict in rows:
        lines.append(f"{str(name):<{width}}  {shown(value):>{table_width}}  {shown(kit):<{kit_width}}  {verdict}")
    failed = [str(row[0]) for row in rows if row[3] != "pass"]
    if failed:
        lines.append(f"rules check FAIL: {len(failed)} of {len(rows)} rules differ: {', '.join(failed)}")
    elif not rows:
        lines.append("rules check FAIL: the table is empty")
    else:
        lines.append(f"rules check pass: {len(rows)} rules match the kit")
    return "\n".join(lines)
