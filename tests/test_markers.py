# ----------------------------------------------------------------------------
# test_markers.py    Kit DRC markers judged by island
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from cestor import markers

CASES   = Path(__file__).parent / "cases"
REPORT  = CASES / "markers_controls.lyrdb"
ISLANDS = CASES / "markers_controls.islands.json"


def islands(**changes):
    found = markers.read_islands(ISLANDS)
    for island in found:
        island.update(changes.get(island["name"], {}))
    return found


def verdicts(found, marks=None, misses=()):
    lines, failures = markers.judge(markers.read_report(REPORT) if marks is None else marks, found, misses)
    return {line.split()[1]: line.split()[0] for line in lines}, failures


# ----------------------------------------------------------------- reading ---

def test_report_gives_rule_and_x_span():
    found = markers.read_report(REPORT)
    assert found[0] == ("NBL.b", 4.84, 5.32)
    assert [rule for rule, _, _ in found] == ["NBL.b", "NBL.e", "NW.b1", "NBL.c"]


def test_missing_report_fails(tmp_path):
    with pytest.raises(markers.MarkerError, match="missing"):
        markers.read_report(tmp_path / "none.lyrdb")


@pytest.mark.parametrize("text, words", [
    ("<report-database><items><item>", "does not parse"),
    ("<report-database></report-database>", "no items section"),
    ("<report-database><items><item><category>'NBL.b'</category></item></items></report-database>", "no rule or no shape"),
    ("<report-database><items><item><category>'NBL.b'</category><values><value>blob: 1,2</value></values>"
     "</item></items></report-database>", "cannot be read"),
    ("<report-database><items><item><category>'NBL.b'</category><values><value>polygon: ()</value></values>"
     "</item></items></report-database>", "no coordinates"),
])
def test_garbled_report_fails(tmp_path, text, words):
    path = tmp_path / "bad.lyrdb"
    path.write_text(text)
    with pytest.raises(markers.MarkerError, match=words):
        markers.read_report(path)


@pytest.mark.parametrize("text, words", [
    ("[", "not JSON"),
    ("[]", "no island"),
    ('[{"name": "a", "x0": 0, "x1": 1}]', "does not have exactly"),
])
def test_garbled_islands_fail(tmp_path, text, words):
    path = tmp_path / "bad.json"
    path.write_text(text)
    with pytest.raises(markers.MarkerError, match=words):
        markers.read_islands(path)


# ----------------------------------------------------------------- judging ---

def test_expected_results():
    found, failures = verdicts(islands())
    assert found["over_vdd_1"] == "fail" and found["footer_over_vdd"] == "fail" and found["stack4"] == "fail"
    assert found["kit_inv_1"] == "clean" and found["sweep_7"] == "record"
    assert failures == ["over_vdd_6: must fail on NBL.b"]


def test_listed_miss_does_not_fail():
    found, failures = verdicts(islands(), misses={"over_vdd_6"})
    assert found["over_vdd_6"] == "miss" and failures == []


def test_listed_miss_that_is_met_fails():
    found, failures = verdicts(islands(), misses={"over_vdd_1"})
    assert found["over_vdd_1"] == "FAIL" and "over_vdd_1: listed as a miss, but gives the expected result" in failures


def test_marker_on_a_clean_island_fails():
    found, failures = verdicts(islands(), [("NBL.b", 81.0, 82.0)])
    assert found["kit_inv_1"] == "FAIL" and "kit_inv_1: must be clean" in failures


def test_rule_outside_the_allowed_fails():
    marks = markers.read_report(REPORT) + [("NBL.f", 33.0, 34.0)]
    _, failures = verdicts(islands(), marks)
    assert "footer_over_vdd: fails on NBL.f besides NBL.e" in failures


def test_marker_just_past_an_island_edge_is_stray():
    inside = [("NBL.c", 54.0, 55.0), ("NBL.c", 40.0, 41.0)]
    _, failures = verdicts(islands(), inside)
    assert not any("stack4" in failure for failure in failures)
    _, failures = verdicts(islands(), [("NBL.c", 54.0, 55.01)])
    assert any("lies in 0 islands" in failure for failure in failures)
    _, failures = verdicts(islands(), [("NBL.c", 39.99, 41.0)])
    assert any("lies in 0 islands" in failure for failure in failures)


def test_islands_read_from_the_pending_list(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("cestor:drc:X   not drawn\nacceptance:drc:over_vdd_6   no marker\n")
    assert markers.read_misses(pending) == {"over_vdd_6"}


def test_command_line(tmp_path, capsys):
    assert markers.main([str(REPORT), str(ISLANDS)]) == 1
    pending = tmp_path / "pending"
    pending.write_text("acceptance:drc:over_vdd_6   no marker\n")
    assert markers.main([str(REPORT), str(ISLANDS), "--misses", str(pending)]) == 0
    assert markers.main([str(tmp_path / "none.lyrdb"), str(ISLANDS)]) == 1
    text = capsys.readouterr()
    assert "miss   over_vdd_6" in text.out and "is missing" in text.err


def test_case_islands_match_the_generator_keys():
    keys = {"name", "x0", "x1", "expect", "required", "allowed"}
    assert all(set(island) == keys for island in json.loads(ISLANDS.read_text()))


def test_listed_miss_does_not_excuse_another_rule():
    marks = [("NBL.e", 28.0, 29.0)]
    found, failures = verdicts(islands(), marks, misses={"over_vdd_6"})
    assert found["over_vdd_6"] == "FAIL" and "over_vdd_6: fails on NBL.e besides NBL.a, NBL.b" in failures


def test_listed_miss_does_not_excuse_a_dirty_clean_island():
    found, failures = verdicts(islands(), [("NBL.b", 81.0, 82.0)], misses={"kit_inv_1"})
    assert found["kit_inv_1"] == "FAIL" and "kit_inv_1: must be clean" in failures
