import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from zarva_lift import rules
from zarva_lift.rules import RULES, Rule, RuleError, check, format_rows

CASES = Path(__file__).parent / "cases" / "rules"

# The names the drawing code calls.
REQUIRED = """
NW.a NW.b NW.b1 NW.c NW.c1 NW.d NW.d1 NW.e NW.e1 NW.f NW.f1 Act.a Act.b Act.c Act.d
TGO.a TGO.b TGO.c TGO.d TGO.e Gat.a1 Gat.a2 Gat.a3 Gat.a4 Gat.b Gat.b1 Gat.c Gat.d
Gat.e Gat.f pSD.a pSD.b pSD.c pSD.c1 pSD.d pSD.d1 pSD.i pSD.i1 pSD.j pSD.j1 pSD.k pSD.l
Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f M1.a M1.b M1.c M1.c1 M1.d V1.a V1.b V1.c V1.c1
M2.a M2.b M2.c M2.c1 M2.d LU.a LU.b
""".split()


@pytest.fixture
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; the rule checks cannot run"
    path = Path(root) / "ihp-sg13g2"
    assert (path / rules.DECK_DIR).is_dir(), f"kit rule decks missing under {path}"
    return path


@pytest.fixture
def kit_copy(kit, tmp_path):
    """The kit's two value files copied into tmp_path/ihp-sg13g2."""
    root = tmp_path / "ihp-sg13g2"
    deck_dir = root / rules.DECK_DIR
    deck_dir.mkdir(parents=True)
    for name in (rules.JSON_FILE, rules.MAXIMAL_FILE):
        shutil.copyfile(kit / rules.DECK_DIR / name, deck_dir / name)
    return root


def set_json(root, key, value):
    path = root / rules.DECK_DIR / rules.JSON_FILE
    data = json.loads(path.read_text())
    assert key in data["drc_rules"], key
    data["drc_rules"][key] = value
    path.write_text(json.dumps(data))


def set_deck_line(root, name, line):
    """Replace the maximal deck line that outputs rule name."""
    path = root / rules.DECK_DIR / rules.MAXIMAL_FILE
    lines = path.read_text(encoding="utf-8").split("\n")
    hits = [i for i, text in enumerate(lines) if f'.output("{name}",' in text]
    assert len(hits) == 1, hits
    lines[hits[0]] = line.rstrip("\n")
    path.write_text("\n".join(lines), encoding="utf-8")


def row(root, name, entry=None):
    table = {name: entry if entry is not None else RULES[name]}
    rows, ok = check(root, table)
    assert len(rows) == 1, rows
    assert ok == (rows[0][3] == "pass")
    return rows[0]


def test_table_has_required_names():
    missing = [name for name in REQUIRED if name not in RULES]
    assert not missing


def test_rule_api():
    assert rules.rule("Gat.a3") == pytest.approx(0.45)
    assert rules.rule("M2.a") == pytest.approx(0.20)
    with pytest.raises(RuleError, match="Gat.zz.*not in the rule table"):
        rules.rule("Gat.zz")
    with pytest.raises(RuleError, match="Gat.f.*flag rule"):
        rules.rule("Gat.f")


def test_json_rule(kit_copy):
    name, value, kit_value, verdict = row(kit_copy, "Act.b")
    assert verdict == "pass"
    assert kit_value == "json Act_b 0.21"
    set_json(kit_copy, "Act_b", 0.25)
    assert row(kit_copy, "Act.b")[3].startswith("FAIL: json Act_b 0.25 differs")


def test_metal2_rule_reads_mn_key(kit_copy):
    assert row(kit_copy, "M2.a")[2:] == ("json Mn_a 0.2", "pass")
    set_json(kit_copy, "Mn_a", 0.3)
    assert "json Mn_a 0.3 differs" in row(kit_copy, "M2.a")[3]


def test_maximal_deck_rule(kit_copy):
    assert row(kit_copy, "Gat.a3")[2:] == ("json Gat_a3 0.45, deck 0.45", "pass")
    # The JSON still says 0.45; only the deck changes, and the row fails.
    set_deck_line(kit_copy, "Gat.a3", 'end.().output("Gat.a3", "Min. GatPoly width (3.3 V NFET, see Gat.a) = 0.50")')
    verdict = row(kit_copy, "Gat.a3")[3]
    assert verdict.startswith("FAIL: deck 0.5 differs")
    assert "json" not in verdict


def test_deck_value_after_parentheses(kit):
    # pSD.e has a long parenthesised note before its final "= 0.30".
    assert row(kit, "pSD.e", Rule(0.30, "um", "Min. pSD overlap of Activ for abutted tie"))[2:] == (
        "json pSD_e 0.3, deck 0.3",
        "pass",
    )
    assert rules.deck_value("Min. width (merge if a = 0.1 or less.) = 0.30") == (0.30, None)
    assert rules.deck_value("Cont must be covered with Metal1") == (None, None)


def test_deck_only_rule(kit_copy):
    # M2.c1 has no Mn_c1 in the JSON; the maximal deck is its only source.
    assert row(kit_copy, "M2.c1")[2:] == ("deck 0.05", "pass")


def test_flag_rule(kit_copy):
    assert row(kit_copy, "Gat.f")[2:] == ("named in sg13g2_maximal.drc", "pass")
    assert row(kit_copy, "Gat.zz", Rule(None, None, "made-up flag"))[3] == "FAIL: rule the kit lacks (no rule deck names it)"
    assert row(kit_copy, "Act.b", Rule(None, None, "Act.b as a flag"))[3] == "FAIL: flag rule in the table but the kit gives a value"


@pytest.mark.parametrize(
    "name, offset, passes",
    [
        ("Act.b", +0.001, True),
        ("Act.b", -0.001, True),
        ("Act.b", +0.00101, False),
        ("Act.b", -0.00101, False),
        ("Gat.a3", +0.001, True),
        ("Gat.a3", -0.001, True),
        ("Gat.a3", +0.00101, False),
        ("Gat.a3", -0.00101, False),
    ],
)
def test_one_nm_tolerance(kit, name, offset, passes):
    value, unit, text = RULES[name]
    verdict = row(kit, name, Rule(value + offset, unit, text))[3]
    assert (verdict == "pass") == passes, verdict


@pytest.mark.parametrize(
    "entry, reason",
    [
        (Rule("wide", "um", "Min. Activ space"), "value 'wide' is not a number"),
        (Rule(-0.21, "um", "Min. Activ space"), "value -0.21 is negative"),
        (Rule(float("nan"), "um", "Min. Activ space"), "value nan is not finite"),
        (Rule(0.21, "mm", "Min. Activ space"), "unit 'mm' is not one of"),
        (Rule(0.21, "um", ""), "no description"),
        (0.21, "is not a (value, unit, text) entry"),
    ],
)
def test_garbled_table(kit, entry, reason):
    table = {"Act.a": RULES["Act.a"], "Act.b": entry}
    rows, ok = check(kit, table)
    assert not ok
    assert rows[0][3] == "pass"
    assert rows[1][3].startswith("FAIL: bad table entry: ")
    assert reason in rows[1][3]
    assert re.search(r"^Act\.b .*FAIL: bad table entry", format_rows(rows), re.M)


@pytest.mark.parametrize("missing", [rules.JSON_FILE, rules.MAXIMAL_FILE])
def test_missing_kit_file(kit_copy, missing):
    path = kit_copy / rules.DECK_DIR / missing
    path.unlink()
    rows, ok = check(kit_copy)
    assert not ok
    assert rows == [(rules.KIT_ROW, None, None, f"FAIL: kit file missing: {path}")]
    assert format_rows(rows) == f"rules check FAIL: kit file missing: {path}"


def test_garbled_json(kit_copy):
    path = kit_copy / rules.DECK_DIR / rules.JSON_FILE
    shutil.copyfile(CASES / "garbled.json", path)
    rows, ok = check(kit_copy)
    assert not ok
    assert len(rows) == 1
    assert rows[0][3].startswith(f"FAIL: kit file is not valid JSON: {path}")
    with pytest.raises(rules.KitError, match="not valid JSON"):
        rules.load_kit(kit_copy)


def test_kit_value_cannot_be_parsed(kit_copy):
    line = (CASES / "gat_a3_unparsed.drc").read_text()
    set_deck_line(kit_copy, "Gat.a3", line)
    verdict = row(kit_copy, "Gat.a3")[3]
    assert verdict == "FAIL: cannot parse maximal deck value: text after the last '=' is '0.4S', not a number"
    set_json(kit_copy, "Act_b", "No value")
    assert row(kit_copy, "Act.b")[3] == "FAIL: cannot parse json Act_b = 'No value'"


def test_deck_call_cannot_be_parsed(kit_copy):
    line = (CASES / "unparsed_call.drc").read_text()
    set_deck_line(kit_copy, "Gat.a3", line)
    rows, ok = check(kit_copy)
    assert not ok
    assert len(rows) == 1
    assert "cannot parse" in rows[0][3] and "output(rule_name" in rows[0][3]


def test_rule_the_kit_lacks(kit):
    verdict = row(kit, "Gat.zz", Rule(0.1, "um", "made-up rule"))[3]
    assert verdict == "FAIL: rule the kit lacks"


def test_real_kit_passes(kit):
    rows, ok = check(kit)
    failed = [r for r in rows if r[3] != "pass"]
    assert ok and not failed, failed
    assert [r[0] for r in rows] == list(RULES)
    text = format_rows(rows)
    assert text.splitlines()[-1] == f"rules check pass: {len(RULES)} rules match the kit"


def zarva_lift():
    path = shutil.which("zarva-lift")
    assert path, "console command zarva-lift is not installed"
    return path


def test_cli_real_kit(kit):
    done = subprocess.run([zarva_lift(), "rules", "check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "rules check pass" in done.stdout


def test_cli_nokit():
    done = subprocess.run([zarva_lift(), "rules", "check", "--kit", "nokit"], capture_output=True, text=True)
    assert done.returncode == 1
    output = (done.stdout + done.stderr).strip().splitlines()
    assert len(output) == 1 and "nokit" in output[0], output


def test_cli_missing_kit_file(kit_copy):
    path = kit_copy / rules.DECK_DIR / rules.JSON_FILE
    path.unlink()
    env = dict(os.environ, PDK_ROOT=str(kit_copy.parent))
    done = subprocess.run([zarva_lift(), "rules", "check"], capture_output=True, text=True, env=env)
    assert done.returncode == 1
    assert done.stdout.strip().splitlines() == [f"rules check FAIL: kit file missing: {path}"]
