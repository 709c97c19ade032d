# ==============================================================================
# test_survey.py                    survey inputs, table comparison and misses
# ==============================================================================

import json
import shutil
from pathlib import Path

import pytest

from cellsynth import netlist, survey

ROOT = Path(__file__).resolve().parent.parent
CORPUS = ROOT / "tests" / "cases" / "corpus"


def attempt(sites, order, method, result, metal2=(), reason=""):
    return {"sites": sites, "order": order, "method": method, "metal2": list(metal2), "result": result,
            "reason": reason or result}


def record(cell="nand2_x1", result="routed", sites=4, narrowest=4, metal2=(), tries=None, seconds=0.5):
    tries = tries if tries is not None else [attempt(narrowest, 0, "negotiate", "routed")]
    entry = {"cell": cell, "source": "corpus", "result": result, "devices": 4, "columns": 2,
             "narrowest_sites": narrowest, "tries": tries, "synthesis_seconds": seconds}
    if result == "routed":
        entry.update({"sites": sites, "metal2_nets": list(metal2),
                      "metal2_proofs": {net: f"proof of {net}" for net in metal2}})
    else:
        entry["reason"] = "nand2_x1: none of 2 orders routes at 4 to 6 sites"
    return entry


def corpus_copy(tmp_path, names):
    folder = tmp_path / "corpus"
    folder.mkdir()
    for name in names:
        shutil.copy(CORPUS / f"{name}.spice", folder)
    (folder / "corpus.txt").write_text("# list\n" + "\n".join(names) + "\n")
    return folder


# --- inputs -------------------------------------------------------------------

def test_corpus_list_reads_every_netlist():
    paths = survey.read_corpus(CORPUS / "corpus.txt")
    assert len(paths) == 23 and all(path.is_file() for path in paths)


def test_missing_corpus_netlist_fails_with_file_and_line(tmp_path):
    folder = corpus_copy(tmp_path, ["inv_x1", "nand2_x1"])
    (folder / "nand2_x1.spice").unlink()
    with pytest.raises(survey.SurveyError, match=r"corpus\.txt:3: no netlist .*nand2_x1\.spice"):
        survey.read_corpus(folder / "corpus.txt")


def test_garbled_corpus_netlist_fails_with_file_and_line(tmp_path):
    folder = corpus_copy(tmp_path, ["inv_x1"])
    path = folder / "inv_x1.spice"
    path.write_text(path.read_text().replace("w=0.74u", "w=0.7q4u"))
    library = tmp_path / "cells"
    library.mkdir()
    with pytest.raises(netlist.NetlistError, match=r"inv_x1\.spice:5: garbled number"):
        survey.collect(folder / "corpus.txt", library)


def test_unlisted_and_twice_listed_netlists_fail(tmp_path):
    folder = corpus_copy(tmp_path, ["inv_x1"])
    shutil.copy(CORPUS / "nor2_x1.spice", folder)
    with pytest.raises(survey.SurveyError, match="not in the list: nor2_x1"):
        survey.read_corpus(folder / "corpus.txt")
    (folder / "corpus.txt").write_text("inv_x1\nnor2_x1\ninv_x1\n")
    with pytest.raises(survey.SurveyError, match=r"corpus\.txt:3: inv_x1 listed twice"):
        survey.read_corpus(folder / "corpus.txt")


def test_missing_or_empty_list_fails(tmp_path):
    with pytest.raises(survey.SurveyError, match="cannot read corpus list"):
        survey.read_corpus(tmp_path / "corpus.txt")
    (tmp_path / "corpus.txt").write_text("# nothing\n")
    with pytest.raises(survey.SurveyError, match="names no cell"):
        survey.read_corpus(tmp_path / "corpus.txt")


def test_survey_command_fails_on_a_missing_netlist(tmp_path, capsys):
    folder = corpus_copy(tmp_path, ["inv_x1", "nand2_x1"])
    (folder / "inv_x1.spice").unlink()
    status = survey.main(["--corpus", str(folder / "corpus.txt"), "--library", str(ROOT / "cells"),
                          "--out", str(tmp_path / "out"), "--table", str(tmp_path / "survey.md"),
                          "--pending", str(ROOT / "signoff" / "pending"), "--signoff", str(tmp_path / "survey.toml"),
                          "--limits", "signoff/gates.limits.toml"])
    assert status == 1
    assert "corpus.txt:2: no netlist" in capsys.readouterr().err


# --- misses -------------------------------------------------------------------

def test_one_site_wider_is_a_miss_and_the_narrowest_is_not():
    assert survey.misses(record(sites=4, narrowest=4)) == []
    assert survey.misses(record(sites=5, narrowest=4)) == ["1 site(s) wider than its columns allow"]


def test_metal2_and_failure_are_misses():
    assert survey.misses(record(metal2=["Y"])) == ["uses Metal2"]
    assert survey.misses(record(result="failed")) == ["does not route"]


def test_reason_is_the_last_failed_negotiation_on_poly_and_metal1_at_the_narrowest_width():
    tries = [attempt(4, 0, "negotiate", "failed", reason="first"),
             attempt(4, 1, "negotiate", "failed", reason="second"),
             attempt(4, 0, "model", "infeasible", reason="third"),
             attempt(4, 0, "negotiate", "failed", ["Y"], reason="fourth"),
             attempt(5, 0, "negotiate", "routed")]
    assert survey.reason(record(sites=5, narrowest=4, tries=tries)) == "second"
    # with no negotiation at that width the model's finding stands
    assert survey.reason(record(sites=5, narrowest=4, tries=tries[2:])) == "third"
    assert survey.reason(record()) == ""


def test_tries_are_grouped_in_order():
    tries = [attempt(8, rank, "negotiate", "failed") for rank in range(3)] + [attempt(8, 0, "model", "infeasible")] \
        + [attempt(8, 0, "negotiate", "failed", ["Y"]), attempt(8, 0, "model", "infeasible", ["Y"])] \
        + [attempt(8, 0, "negotiate", "routed", ["Y", "z"]), attempt(9, 0, "negotiate", "routed")]
    assert survey.tries_text(tries) == ("8 negotiated 3, 8 model 1, 8 negotiated Metal2 Y 1, 8 model Metal2 Y 1, "
                                        "8 negotiated Metal2 Y+z 1, 9 negotiated 1")


def test_undecided_tries_are_listed_and_no_other():
    tries = [attempt(8, 1, "model", "undecided"), attempt(8, 0, "model", "infeasible"),
             attempt(8, 0, "model", "undecided", ["Y"])]
    assert survey.undecided_text(tries) == "8 sites order 1 model; 8 sites order 0 model Metal2 Y"
    assert survey.undecided_text(tries[1:2]) == "none"


def test_each_metal2_net_carries_its_finding():
    assert survey.metal2_text(record(metal2=["Y", "z"])) == "Y (proof of Y); z (proof of z)"
    assert survey.metal2_text(record()) == "none"
    bare = record(metal2=["Y"])
    del bare["metal2_proofs"]
    with pytest.raises(survey.SurveyError, match="nand2_x1: Metal2 on Y with no finding"):
        survey.metal2_text(bare)


# --- table comparison ---------------------------------------------------------

def test_time_alone_is_no_difference():
    old = survey.table([record(seconds=0.5)], 2, 10, "tree")
    new = survey.table([record(seconds=9.5)], 8, 99, "other")
    assert survey.differences(old, new, "old") == []


def test_width_difference_is_found_in_either_direction():
    narrow = survey.table([record(sites=4)], 2, 10, "tree")
    wide = survey.table([record(sites=5)], 2, 10, "tree")
    assert len(survey.differences(narrow, wide, "old")) == 1
    assert len(survey.differences(wide, narrow, "old")) == 1


def test_a_dropped_row_is_a_difference():
    both = survey.table([record(), record(cell="inv_x1")], 2, 10, "tree")
    one = survey.table([record()], 2, 10, "tree")
    assert len(survey.differences(both, one, "old")) == 1


def test_garbled_table_fails_with_its_line():
    text = survey.table([record()], 2, 10, "tree").replace("| corpus | 4 |", "| corpus |")
    with pytest.raises(survey.SurveyError, match=r"old:\d+: not a survey row"):
        survey.differences(text, text, "old")
    with pytest.raises(survey.SurveyError, match="no survey table header"):
        survey.differences("nothing here\n", text, "old")


# --- pending rows -------------------------------------------------------------

def test_pending_rows_must_match_the_misses_both_ways(tmp_path):
    records = [record(), record(cell="aoi21_x1", metal2=["Y"])]
    assert survey.pending_mismatch(records, {}) == (["aoi21_x1"], [])
    assert survey.pending_mismatch(records, {"aoi21_x1": 1, "nand2_x1": 2}) == ([], ["nand2_x1"])
    assert survey.pending_mismatch(records, {"aoi21_x1": 1, "gone_x1": 3}) == ([], ["gone_x1"])
    pending = tmp_path / "pending"
    pending.write_text("# x\nblueprint:survey:aoi21_x1   uses Metal2\nblueprint:survey:aoi21_x1   again\n")
    with pytest.raises(survey.SurveyError, match="pending:3: blueprint:survey:aoi21_x1 given twice"):
        survey.pending_rows(pending)


def test_committed_table_and_pending_list_agree():
    rows = survey.table_rows((ROOT / "doc" / "survey.md").read_text(), "doc/survey.md")
    header = survey.HEADER
    missing = {row[0] for row in rows
               if row[header.index("width (sites)")] != row[header.index("narrowest (sites)")]
               or row[header.index("Metal2 nets and proofs")] != "none"}
    assert set(survey.pending_rows(ROOT / "signoff" / "pending")) == missing
    names = {row[0] for row in rows}
    assert {path.stem for path in CORPUS.glob("*.spice")} | {path.stem for path in (ROOT / "cells").glob("*.spice")} \
        == names


# --- sign-off of the corpus gates ---------------------------------------------

def report(tmp_path, drc=None, lvs=None, abutment=None):
    """A sign-off report with one item a cell, passing unless told otherwise."""
    cells = ["inv_x1", "nand2_x1"]
    drc = drc if drc is not None else [{"name": cell, "status": "pass", "text": "no violation"} for cell in cells]
    lvs = lvs if lvs is not None else [{"name": cell, "status": "pass", "text": "match"} for cell in cells]
    abutment = abutment if abutment is not None else [{"name": "rows_3.78um", "status": "pass", "text": "none"}]
    checks = [["drc", {"status": "pass", "items": drc}], ["lvs", {"status": "pass", "items": lvs}],
              ["abutment", {"status": "pass", "items": abutment, "notes": ["500 of 969 junctions laid"]}]]
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "partial", "checks": checks}))
    return path, cells


def test_signoff_report_gives_each_cells_failing_items(tmp_path):
    drc = [{"name": "inv_x1", "status": "pass", "text": "no violation"},
           {"name": "nand2_x1/Cnt.f", "status": "fail", "text": "KLayout: 12 of 'Cnt.f'"}]
    path, cells = report(tmp_path, drc=drc)
    found, notes = survey.read_signoff(path, cells)
    assert found["inv_x1"] == {"drc": [], "lvs": [], "abutment": []}
    assert found["nand2_x1"]["drc"] == [("nand2_x1/Cnt.f", "KLayout: 12 of 'Cnt.f'")]
    assert notes == ["500 of 969 junctions laid"]
    assert survey.signoff_text(found["nand2_x1"]["drc"]) == "fail: nand2_x1/Cnt.f (KLayout: 12 of 'Cnt.f')"
    assert survey.signoff_text([]) == "pass"


def test_failing_abutment_goes_to_the_cells_its_text_names(tmp_path):
    abutment = [{"name": "rows_3.78um", "status": "fail", "text": "M1.b between nand2_x1 and nand2_x1"}]
    path, cells = report(tmp_path, abutment=abutment)
    found, _ = survey.read_signoff(path, cells)
    assert found["inv_x1"]["abutment"] == [] and len(found["nand2_x1"]["abutment"]) == 1
    abutment[0]["text"] = "M1.b in row 3"
    path, cells = report(tmp_path, abutment=abutment)
    found, _ = survey.read_signoff(path, cells)
    assert all(len(found[cell]["abutment"]) == 1 for cell in cells)


def test_cell_without_its_drc_item_fails_the_survey(tmp_path):
    path, cells = report(tmp_path, drc=[{"name": "inv_x1", "status": "pass", "text": "no violation"}])
    with pytest.raises(survey.SurveyError, match="no drc item for nand2_x1"):
        survey.read_signoff(path, cells)


def test_missing_garbled_or_partial_report_fails_the_survey(tmp_path):
    with pytest.raises(survey.SurveyError, match="cannot read the sign-off report"):
        survey.read_signoff(tmp_path / "none.json", ["inv_x1"])
    (tmp_path / "bad.json").write_text('{"checks": [["drc", ')
    with pytest.raises(survey.SurveyError, match="not a sign-off report"):
        survey.read_signoff(tmp_path / "bad.json", ["inv_x1"])
    path, cells = report(tmp_path)
    data = json.loads(path.read_text())
    data["checks"] = data["checks"][:2]
    path.write_text(json.dumps(data))
    with pytest.raises(survey.SurveyError, match="no abutment section"):
        survey.read_signoff(path, cells)
    path, cells = report(tmp_path, lvs=[{"name": "inv_x1"}])
    with pytest.raises(survey.SurveyError, match="garbled lvs item"):
        survey.read_signoff(path, cells)


def test_failing_items_and_their_pending_rows_must_match_both_ways():
    failing = record()
    failing["signoff"] = {"drc": [("nand2_x1/Cnt.f", "x")], "lvs": [], "abutment": []}
    clean = record(cell="inv_x1")
    clean["signoff"] = {"drc": [], "lvs": [], "abutment": []}
    records = [failing, clean]
    assert survey.signoff_mismatch(records, set()) == (["survey:drc:nand2_x1/Cnt.f"], [])
    assert survey.signoff_mismatch(records, {"survey:drc:nand2_x1/*"}) == ([], [])
    assert survey.signoff_mismatch(records, {"survey:drc:nand2_x1/Cnt.f", "survey:lvs:inv_x1"}) == \
        ([], ["survey:lvs:inv_x1"])


def test_configuration_lists_every_corpus_gate_with_its_ports_and_no_library_cell(monkeypatch):
    monkeypatch.chdir(ROOT)
    entries = survey.collect(Path("tests/cases/corpus/corpus.txt"), Path("cells"))
    text = survey.signoff_config(entries, "signoff/gates.limits.toml")
    assert 'include = "signoff/gates.limits.toml"' in text
    assert text.count("[[cell]]") == len(survey.read_corpus(CORPUS / "corpus.txt"))
    assert 'name  = "oai21_l150_x1"\nports = "A1 A2 B1 Y VDD VSS"' in text
    assert "th22_x1" not in text
    assert (ROOT / "signoff" / "survey.toml").read_text() == text


# --- library reports read from the library build ------------------------------

RULES = ROOT / "tech" / "sg13g2_rules.json"
TEMPLATE = ROOT / "tech" / "row_template.json"


def library_entry(name="th22_x1"):
    return (name, "library", ROOT / "cells" / f"{name}.spice")


def built_report(folder, **changes):
    """A library report with the digests of the committed netlist, rule table and template."""
    inputs = {"netlist": survey.digest(ROOT / "cells" / "th22_x1.spice"), "rules": survey.digest(RULES),
              "template": survey.digest(TEMPLATE)}
    inputs.update(changes)
    (folder / "reports").mkdir(exist_ok=True)
    (folder / "reports" / "th22_x1.json").write_text(json.dumps(
        {**record(cell="th22_x1"), "source": "none", "synthesis_seconds": 17.1, "inputs": inputs}))


def test_library_report_is_read_from_the_library_build_and_no_corpus_gate_is(tmp_path, monkeypatch):
    built_report(tmp_path)
    built = []
    monkeypatch.setattr(survey, "build_one", lambda entry, *args: built.append(entry[0]) or record(cell=entry[0]))
    records = survey.build_all([("nand2_x1", "corpus", CORPUS / "nand2_x1.spice"), library_entry()],
                               tmp_path / "out", RULES, TEMPLATE, 2, built=tmp_path)
    assert built == ["nand2_x1"]
    assert [(entry["cell"], entry["source"]) for entry in records] == [("nand2_x1", "corpus"), ("th22_x1", "library")]
    assert records[1]["wall_seconds"] == 17.1
    text = survey.table(records, 2, 1.0, "abc", read="build")
    assert "built 1 corpus netlists and read the reports of 1 library netlists from the library build in build" in text


@pytest.mark.parametrize("content, message", [
    (None, "no report of library cell th22_x1"),
    ("{garbled", "not a synthesis report: Expecting"),
    (json.dumps({"cell": "th23_x1", "result": "routed"}), "not a synthesis report of th22_x1"),
    (json.dumps({"cell": "th22_x1", "result": "maybe"}), "not a synthesis report of th22_x1"),
])
def test_missing_garbled_or_foreign_library_report_stops_the_survey_with_its_file(tmp_path, content, message):
    (tmp_path / "reports").mkdir()
    if content is not None:
        (tmp_path / "reports" / "th22_x1.json").write_text(content)
    with pytest.raises(survey.SurveyError, match=message) as caught:
        survey.read_built(library_entry(), tmp_path, RULES, TEMPLATE)
    assert str(tmp_path / "reports" / "th22_x1.json") in str(caught.value)


@pytest.mark.parametrize("role", ["netlist", "rules", "template"])
def test_report_built_from_other_inputs_is_stale_and_stops_the_survey(tmp_path, role):
    built_report(tmp_path, **{role: "0" * 64})
    with pytest.raises(survey.SurveyError, match=f"stale report of th22_x1: it was built from another {role}"):
        survey.read_built(library_entry(), tmp_path, RULES, TEMPLATE)


def test_report_without_digests_stops_the_survey(tmp_path):
    built_report(tmp_path)
    path = tmp_path / "reports" / "th22_x1.json"
    report = json.loads(path.read_text())
    del report["inputs"]
    path.write_text(json.dumps(report))
    with pytest.raises(survey.SurveyError, match="no digests"):
        survey.read_built(library_entry(), tmp_path, RULES, TEMPLATE)
    built_report(tmp_path)
    assert survey.read_built(library_entry(), tmp_path, RULES, TEMPLATE)["source"] == "library"
