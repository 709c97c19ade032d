# ==============================================================================
# test_rules.py                   tests of the rule table reader
# ==============================================================================

import json
import os
from pathlib import Path

import pytest

from cellsynth import rules
from cellsynth.rules import RuleError

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "rules"
MINIKIT   = CASES / "minikit"
DRC       = MINIKIT / "libs.tech" / "klayout" / "tech" / "drc"
DECKS     = DRC / "rule_decks"
TABLE     = ROOT / "tech" / "sg13g2_rules.json"
SMALL_SET = ("Cnt.a", "Cnt.b", "Cnt.f", "M2.a")


def real_kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, the kit cannot be read"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    assert kit.is_dir(), f"kit not found: {kit}"
    return kit


def line_of(path, text):
    return next(number for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1)
                if text in line)


def small(**paths):
    arguments = {"kit": MINIKIT, "needed": SMALL_SET}
    arguments.update(paths)
    return rules.build_table(**arguments)


# --- the real kit -------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_table():
    return rules.build_table(kit=real_kit())


def test_cnt_f_read_with_its_deck_line(kit_table):
    entry = kit_table["rules"]["Cnt.f"]
    assert entry["value"] == 0.11
    file_name, line = entry["source"].rsplit(":", 1)
    assert file_name == "rule_decks/sg13g2_maximal.drc"
    text = (real_kit() / "libs.tech/klayout/tech/drc" / file_name).read_text(encoding="utf-8").splitlines()
    assert 'output("Cnt.f"' in text[int(line) - 1]
    assert text[int(line) - 1].rstrip().endswith('= 0.11")')


def test_main_deck_value_comes_from_merged_json(kit_table):
    entry = kit_table["rules"]["Cnt.a"]
    assert entry["value"] == 0.16
    assert entry["source"].startswith("tech/drc/rule_decks/sg13g2_tech_default.json:")
    assert entry["also"][0].startswith("rule_decks/feol/5_14_cont.drc:")


def test_every_needed_rule_found(kit_table):
    assert all(name in kit_table["rules"] for name in rules.NEEDED)


def test_committed_table_is_fresh(kit_table):
    assert TABLE.read_text(encoding="utf-8") == rules.dump_table(kit_table), \
        "tech/sg13g2_rules.json is stale, run python3 -m cellsynth.rules"


def test_wrong_kit_fails(capsys):
    assert rules.main(["--kit", "/nonexistent/nokit", "--out", os.devnull]) == 1
    assert "kit directory not found: /nonexistent/nokit" in capsys.readouterr().err


# --- the small test kit -------------------------------------------------------

def test_small_kit_reads_both_decks():
    table = small()["rules"]
    assert table["Cnt.a"]["value"] == 0.16
    check = line_of(DECKS / "feol" / "5_14_cont.drc", "output('Cnt.b'")
    maximal = line_of(DECKS / "sg13g2_maximal.drc", 'output("Cnt.b"')
    assert table["Cnt.b"]["also"] == [f"rule_decks/feol/5_14_cont.drc:{check}",
                                      f"rule_decks/sg13g2_maximal.drc:{maximal}"]
    assert table["M2.a"]["value"] == 0.2 and table["M3.a"]["value"] == 0.2
    assert "M4.a" not in table
    assert "Cnt.g" not in table


def test_needed_disagreement_stops():
    with pytest.raises(RuleError) as caught:
        small(maximal_deck=DECKS / "maximal_cnt_a_disagree.drc")
    message = str(caught.value)
    assert "Cnt.a" in message and "0.16" in message and "0.17" in message
    assert "sg13g2_tech_default.json:3" in message
    line = line_of(DECKS / "maximal_cnt_a_disagree.drc", 'output("Cnt.a"')
    assert f"maximal_cnt_a_disagree.drc:{line}" in message


def test_other_disagreement_is_recorded():
    table = small(maximal_deck=DECKS / "maximal_cnt_a_disagree.drc", needed=("Cnt.f",))
    assert [entry["rule"] for entry in table["disagreements"]] == ["Cnt.a"]
    assert table["disagreements"][0]["maximal"]["value"] == 0.17


@pytest.mark.parametrize("tech, default, expected", [
    ("merge_low.json",  "merge_high.json", 0.2),
    ("merge_high.json", "merge_low.json",  0.16),
])
def test_json_merge_default_wins(tech, default, expected):
    table = small(tech_json=CASES / tech, default_json=CASES / default)["rules"]
    assert table["Cnt.a"]["value"] == expected
    assert table["Cnt.a"]["source"].endswith(f"{default}:3")


def test_garbled_rule_file_line_fails():
    line = line_of(DECKS / "feol" / "garbled_cont.drc", "drc_rules")
    with pytest.raises(RuleError, match=rf"garbled_cont\.drc:{line}: cannot parse rule value line"):
        small(main_deck=DRC / "ihp-sg13g2_garbled.drc", needed=())


def test_garbled_maximal_value_fails():
    line = line_of(DECKS / "maximal_garbled.drc", "output(")
    with pytest.raises(RuleError, match=rf"maximal_garbled\.drc:{line}: cannot parse rule value '0\.1l'"):
        small(maximal_deck=DECKS / "maximal_garbled.drc")


def test_maximal_message_differing_from_check_fails():
    with pytest.raises(RuleError, match=r"Cnt\.f .*0\.12 is not among .*0\.11"):
        small(maximal_deck=DECKS / "maximal_message_edited.drc")


def test_missing_deck_fails():
    with pytest.raises(RuleError, match=r"missing file: .*no_such_maximal\.drc"):
        small(maximal_deck=DECKS / "no_such_maximal.drc")


def test_missing_included_file_fails():
    with pytest.raises(RuleError, match=r"missing file: .*absent\.drc"):
        small(main_deck=DRC / "ihp-sg13g2_absent.drc")


def test_missing_json_fails():
    with pytest.raises(RuleError, match=r"missing file: .*no_such\.json"):
        small(default_json=CASES / "no_such.json")


def test_missing_needed_rule_fails():
    with pytest.raises(RuleError, match=r"neither deck: Gat\.c$"):
        small(needed=SMALL_SET + ("Gat.c",))


# --- loading a table ----------------------------------------------------------

def write_copy(tmp_path, change):
    data = json.loads(TABLE.read_text(encoding="utf-8"))
    change(data["rules"])
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(data), encoding="utf-8")
    return path


def test_load_table_reads_values():
    assert rules.load_table(TABLE)["Cnt.f"] == 0.11


def test_load_table_missing_needed_rule_fails(tmp_path):
    path = write_copy(tmp_path, lambda entries: entries.pop("Gat.d"))
    with pytest.raises(RuleError, match=r"needed rules missing: Gat\.d"):
        rules.load_table(path)


def test_load_table_non_number_fails(tmp_path):
    path = write_copy(tmp_path, lambda entries: entries["Cnt.a"].update(value="0.16"))
    with pytest.raises(RuleError, match=r"rule Cnt\.a has no numeric value"):
        rules.load_table(path)


def test_load_table_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match=r"missing rule table"):
        rules.load_table(tmp_path / "absent.json")
