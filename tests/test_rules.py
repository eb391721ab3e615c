import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from edder import rules

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "rules"
SMALL_DECK = CASES / "deck"

LAYOUT_RULES = """
    Act.a Act.b Act.c Act.d
    Gat.a Gat.b Gat.c Gat.d Gat.e
    Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f Cnt.g1 Cnt.g2
    M1.a M1.b M1.c M1.c1 M1.d
    V1.a V1.b V1.c V1.c1
    M2.a M2.b M2.c M2.c1 M2.d
    pSD.a pSD.b pSD.c pSD.d pSD.i pSD.j
    NW.a NW.b NW.c NW.d NW.e NW.f
""".split()


@pytest.fixture(scope="module")
def kit_deck():
    return rules.kit_deck()


@pytest.fixture(scope="module")
def kit_values(kit_deck):
    return rules.deck_values(kit_deck)


def copy_deck(source, tmp_path):
    target = tmp_path / "drc" / "rule_decks"
    shutil.copytree(Path(source) / "rule_decks", target)
    return target.parent


def edit(path, old, new):
    text = path.read_text(encoding="utf-8")
    assert text.count(old) == 1, f"{old!r} is not found exactly once in {path.name}"
    path.write_text(text.replace(old, new), encoding="utf-8")


# Table against the kit's deck

def test_table_matches_kit_deck(kit_values):
    mismatches = rules.compare(rules.load_table(), kit_values)
    for mismatch in mismatches:
        print(mismatch)
    assert not mismatches, "\n".join(mismatches)


def test_table_holds_every_layout_rule():
    missing = sorted(set(LAYOUT_RULES) - set(rules.load_table()))
    assert not missing, f"rules missing from the table: {', '.join(missing)}"


def test_shared_metal_keys_and_literals_are_both_read(kit_deck):
    sources = {}
    for statement in rules.deck_statements(kit_deck):
        sources.setdefault(statement.rule, []).append(statement.source)
    assert "beol/5_17_metaln.drc (Mn_a)" in sources["M5.a"]
    assert "sg13g2_tech_default.json (Mn_c)" in sources["M2.c"]
    assert "sg13g2_maximal.drc" in sources["M2.c"]
    assert "feol/5_1_nwell.drc (NW_b)" in sources["NW.b"]


def test_cli_passes_on_kit_deck(capsys):
    assert rules.main([]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output == [f"{len(rules.load_table())} rules match the deck"]


# Planted table faults

@pytest.mark.parametrize("case, value", [("below.toml", 0.175), ("above.toml", 0.185)])
def test_metal1_space_off_by_one_grid_step_fails(kit_values, case, value):
    table = rules.load_table(CASES / case)
    assert table["M1.b"] == value
    mismatches = rules.compare(table, kit_values)
    assert len(mismatches) == 1
    assert mismatches[0].startswith("M1.b:")
    assert "0.18" in mismatches[0]


def test_rule_missing_from_deck_fails(kit_values):
    mismatches = rules.compare(rules.load_table(CASES / "unknown.toml"), kit_values)
    assert [message.split(":")[0] for message in mismatches] == ["M1.z"]


@pytest.mark.parametrize("offset, matches", [(4e-7, True), (-4e-7, True), (2e-6, False), (-2e-6, False)])
def test_compare_rounds_to_micro(offset, matches):
    mismatches = rules.compare({"M1.b": 0.18 + offset}, {"M1.b": [0.18]})
    assert (not mismatches) == matches


@pytest.mark.parametrize("stated", [[0.18, 0.2], [0.2, 0.18]])
def test_any_disagreeing_deck_value_fails(stated):
    mismatches = rules.compare({"M1.b": 0.18}, {"M1.b": stated})
    assert len(mismatches) == 1 and mismatches[0].startswith("M1.b:")


def test_cli_reports_mismatch(capsys):
    assert rules.main(["--deck", str(SMALL_DECK), "--table", str(CASES / "below.toml")]) == 1
    output = capsys.readouterr().out
    assert "M1.b" in output and "M1.a" in output


@pytest.mark.parametrize("case, rule", [("negative.toml", "M1.b"), ("text.toml", "M1.b"), ("no_rules.toml", "[rules]")])
def test_bad_table_raises(case, rule):
    with pytest.raises(ValueError, match=rule.replace(".", r"\.").replace("[", r"\[").replace("]", r"\]")):
        rules.load_table(CASES / case)


def test_garbled_table_raises():
    with pytest.raises(ValueError, match="garbled.toml"):
        rules.load_table(CASES / "garbled.toml")


def test_missing_table_raises(tmp_path):
    with pytest.raises(rules.TableError, match="sg13g2.toml: no such file"):
        rules.load_table(tmp_path / "sg13g2.toml")


def test_used_rules_are_every_rule_the_generator_reads():
    source = "".join(path.read_text() for path in (REPOSITORY / "edder").glob("*.py"))
    read = set(re.findall(r"rules(?:_um)?\[\"([A-Za-z0-9.]+)\"\]", source))
    assert read and read == set(rules.USED)


@pytest.fixture
def without_psd_j(tmp_path):
    table = tmp_path / "sg13g2.toml"
    lines = rules.DEFAULT_TABLE.read_text().splitlines()
    table.write_text("\n".join(line for line in lines if not line.startswith('"pSD.j"')) + "\n")
    return table


def test_cli_fails_on_a_rule_the_generator_reads_and_the_table_lacks(without_psd_j, capsys):
    assert rules.main(["--table", str(without_psd_j)]) == 1
    output = capsys.readouterr().out
    assert "pSD.j: missing from" in output and "rules match the deck" not in output


def test_cells_stop_on_a_missing_rule_with_one_line(without_psd_j, tmp_path):
    out = tmp_path / "build"
    done = subprocess.run([sys.executable, "-m", "edder", "cells", "XOR2_1", "--rules", str(without_psd_j),
                           "--out", str(out)], cwd=REPOSITORY, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr == f"edder: {without_psd_j}: rule pSD.j is missing; the generator draws by it\n"
    assert not out.exists()


# Small hand-written deck

def test_small_deck_values():
    assert rules.deck_values(SMALL_DECK) == {
        "M1.b": [0.18],
        "M1.e": [0.22],
        "M2.a": [0.2],
        "M3.a": [0.2],
        "M2.c": [0.005],
        "M3.c": [0.005],
        "M2.d": [0.144],
        "Act.c": [0.23],
    }


def test_small_deck_sources_disagreeing_fail(tmp_path):
    deck = copy_deck(SMALL_DECK, tmp_path)
    edit(deck / "rule_decks" / "sg13g2_maximal.drc", "Via1 = 0.005", "Via1 = 0.01")
    values = rules.deck_values(deck)
    assert values["M2.c"] == [0.005, 0.01]
    assert [m.split(":")[0] for m in rules.compare({"M2.c": 0.005, "M3.c": 0.005}, values)] == ["M2.c"]


# Garbled or missing deck

def test_unparsed_literal_in_kit_deck_raises(kit_deck, tmp_path):
    deck = copy_deck(kit_deck, tmp_path)
    edit(deck / "rule_decks" / "sg13g2_maximal.drc", "enclosure of Via1 = 0.005", "enclosure of Via1 = 0.0O5")
    with pytest.raises(ValueError, match=r"M2\.c: .*sg13g2_maximal\.drc"):
        rules.deck_values(deck)


def test_garbled_json_value_raises(kit_deck, tmp_path):
    deck = copy_deck(kit_deck, tmp_path)
    edit(deck / "rule_decks" / "sg13g2_tech_default.json", '"M1_b": 0.18,', '"M1_b": "0.18 um",')
    with pytest.raises(ValueError, match=r"M1\.b: .*5_16_metal1\.drc"):
        rules.deck_values(deck)


def test_key_missing_from_json_raises(tmp_path):
    deck = copy_deck(SMALL_DECK, tmp_path)
    edit(deck / "rule_decks" / "sg13g2_tech_default.json", '"Mn_a": 0.2,', "")
    with pytest.raises(ValueError, match=r"M2\.a: .*beol/metal\.drc reads Mn_a"):
        rules.deck_values(deck)


def test_value_not_read_from_json_raises(tmp_path):
    deck = copy_deck(SMALL_DECK, tmp_path)
    edit(deck / "rule_decks" / "beol" / "metal.drc", "m1_b_value = drc_rules['M1_b'].to_f", "m1_b_value = 0.18")
    with pytest.raises(ValueError, match=r"M1\.b: m1_b_value in beol/metal\.drc"):
        rules.deck_values(deck)


def test_message_without_value_raises(tmp_path):
    deck = copy_deck(SMALL_DECK, tmp_path)
    edit(deck / "rule_decks" / "sg13g2_maximal.drc", "(µm²) = 0.144", "(µm²)")
    with pytest.raises(ValueError, match=r"M2\.d: .*sg13g2_maximal\.drc"):
        rules.deck_values(deck)


def test_unparsed_output_call_raises(tmp_path):
    deck = copy_deck(SMALL_DECK, tmp_path)
    edit(deck / "rule_decks" / "sg13g2_maximal.drc", '"Cont must be covered with Metal1"', "message")
    with pytest.raises(ValueError, match=r"sg13g2_maximal\.drc line 6: cannot parse the output call"):
        rules.deck_values(deck)


def test_missing_deck_folder_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        rules.deck_values(tmp_path / "nokit")


def test_missing_maximal_deck_raises(tmp_path):
    deck = copy_deck(SMALL_DECK, tmp_path)
    (deck / "rule_decks" / "sg13g2_maximal.drc").unlink()
    with pytest.raises(FileNotFoundError):
        rules.deck_values(deck)


def test_cli_fails_without_kit(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert rules.main([]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err
