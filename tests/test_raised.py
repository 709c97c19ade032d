# ==============================================================================
# test_raised.py                    raised-spacing judgement on made-up runs
# ==============================================================================

import json
from pathlib import Path

import klayout.db as db
import pytest

from cellsynth import raised

ROOT = Path(__file__).resolve().parent.parent


def gds(folder, name, width):
    """A GDS with one cell whose boundary is width nm wide."""
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*raised.BOUNDARY)).insert(db.Box(0, 0, width, 3780))
    layout.write(str(folder / f"{name}.gds"))


def report(path, failing=None, drop=None):
    checks = []
    for check in raised.CHECKS:
        if check == drop:
            continue
        status = "fail" if check == failing else "pass"
        checks.append([check, {"status": status, "items": [{"name": "th22_x1", "status": status, "text": "x"}]}])
    path.write_text(json.dumps({"checks": checks}))
    return path


def runs(tmp_path, normal, wider):
    """Normal and raised builds of th22_x1 and aoi222_x1 with the given widths in nm."""
    for name, before, after in (("th22_x1", normal[0], wider[0]), ("aoi222_x1", normal[1], wider[1])):
        gds(tmp_path / "normal", name, before)
        gds(tmp_path / "raised", name, after)
    return tmp_path / "normal", tmp_path / "raised"


CELLS = ["th22_x1", "aoi222_x1"]


def test_clean_and_wider_passes(tmp_path):
    normal, wider = runs(tmp_path, (3840, 4320), (4320, 4320))
    problems, widths = raised.judge(report(tmp_path / "r.json"), normal, wider, CELLS)
    assert problems == [] and widths["th22_x1"] == (3840, 4320)


def test_drc_failure_fails(tmp_path):
    normal, wider = runs(tmp_path, (3840, 4320), (4320, 4320))
    problems, _ = raised.judge(report(tmp_path / "r.json", failing="drc"), normal, wider, CELLS)
    assert problems == ["drc th22_x1: x"]


def test_report_without_abutment_or_missing_fails(tmp_path):
    normal, wider = runs(tmp_path, (3840, 4320), (4320, 4320))
    with pytest.raises(raised.RaisedError, match="no abutment section"):
        raised.judge(report(tmp_path / "r.json", drop="abutment"), normal, wider, CELLS)
    with pytest.raises(raised.RaisedError, match="cannot read the sign-off report"):
        raised.judge(tmp_path / "none.json", normal, wider, CELLS)


def test_missing_gds_fails(tmp_path):
    normal, wider = runs(tmp_path, (3840, 4320), (4320, 4320))
    (wider / "aoi222_x1.gds").unlink()
    with pytest.raises(raised.RaisedError, match="no GDS .*aoi222_x1.gds"):
        raised.judge(report(tmp_path / "r.json"), normal, wider, CELLS)


def test_one_site_narrower_fails_and_none_wider_fails(tmp_path):
    normal, wider = runs(tmp_path, (3840, 4320), (4320, 3840))
    problems, _ = raised.judge(report(tmp_path / "r.json"), normal, wider, CELLS)
    assert problems == ["aoi222_x1 is narrower with the raised rule: 3840 against 4320 nm"]
    normal, wider = runs(tmp_path / "same", (3840, 4320), (3840, 4320))
    problems, _ = raised.judge(report(tmp_path / "r.json"), normal, wider, CELLS)
    assert problems == ["no cell got wider with the raised rule"]


def test_raised_table_moves_only_its_rule(tmp_path):
    out = tmp_path / "rules.json"
    assert raised.raise_rule(ROOT / "tech" / "sg13g2_rules.json", "Cnt.f", 0.1, out) == pytest.approx(0.21)
    before = json.loads((ROOT / "tech" / "sg13g2_rules.json").read_text())["rules"]
    after = json.loads(out.read_text())["rules"]
    changed = [name for name in before if before[name]["value"] != after[name]["value"]]
    assert changed == ["Cnt.f"]
    with pytest.raises(raised.RaisedError, match="no value of Nokit.a"):
        raised.raise_rule(ROOT / "tech" / "sg13g2_rules.json", "Nokit.a", 0.1, out)
    with pytest.raises(raised.RaisedError, match="step above 0"):
        raised.raise_rule(ROOT / "tech" / "sg13g2_rules.json", "Cnt.f", 0.0, out)
