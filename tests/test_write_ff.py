# ----------------------------------------------------------------------------
# test_write_ff.py    Judge of the column write bench at ff
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from cestor import write_ff

CASE = Path(__file__).parent / "cases" / "write_ff" / "1.20_25_150p.log"


def variant(tmp_path, old=None, new=None, name=CASE.name):
    text = CASE.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / name
    path.write_text(text)
    return path


def test_clean_point():
    assert write_ff.judge(CASE) == 0


def test_lost_write_fails(tmp_path, capsys):
    path = variant(tmp_path, "write_errors = 0.000000e+00", "write_errors = 2.000000e+00")
    assert write_ff.judge(path) == 2
    assert write_ff.main([str(path)]) == 1
    assert "write_errors 2" in capsys.readouterr().out


# ------------------------------------------------------------------ slews ---

@pytest.mark.parametrize("slew, wire, passes", [
    ("1.454000e+02", "2.257000e+01", False),   # just under 0.97 of 150 ps
    ("1.456000e+02", "2.257000e+01", True),
    ("1.545500e+02", "2.257000e+01", False),   # just over 1.03 with wire left
    ("1.544000e+02", "2.257000e+01", True),
    ("1.545500e+02", "0.000000e+00", True),    # the buffer alone is slower
])
def test_slew_limits(tmp_path, slew, wire, passes):
    path = variant(tmp_path, "clk_slew_ps_cpff_x2 = 1.499793e+02", f"clk_slew_ps_cpff_x2 = {slew}")
    path.write_text(path.read_text().replace("wire_ff_cpff_x2 = 2.241000e+01", f"wire_ff_cpff_x2 = {wire}"))
    if passes:
        assert write_ff.judge(path) == 0
    else:
        with pytest.raises(write_ff.WriteError, match="cpff_x2"):
            write_ff.judge(path)


def test_point_run_at_the_wrong_slew(tmp_path):
    path = variant(tmp_path, name="1.20_25_97p.log")
    with pytest.raises(write_ff.WriteError, match="not 97 ps"):
        write_ff.judge(path)


# --------------------------------------------------------------- refusals ---

@pytest.mark.parametrize("old, new, refusal", [
    ("wire_ff_cplt_x1 = 2.034000e+01\n", "", "wire_ff_cplt_x1 = number' was printed"),
    ("write_errors = 0.000000e+00\n", "", "write_errors = number' was printed"),
    ("write_errors = 0.000000e+00", "write_errors = nan(0)", "not one finite number"),
    ("Note: Simulation", "Error: measure sl_x1 failed\nNote: Simulation", "ngspice reported"),
])
def test_refused_log(tmp_path, old, new, refusal):
    with pytest.raises(write_ff.WriteError, match=refusal):
        write_ff.judge(variant(tmp_path, old, new))


def test_missing_log(tmp_path, capsys):
    assert write_ff.main([str(tmp_path / "1.20_25_150p.log")]) == 1
    assert "no such log" in capsys.readouterr().err


def test_name_without_point(tmp_path):
    with pytest.raises(write_ff.WriteError, match="VDD_TEMP_SLEWp"):
        write_ff.judge(variant(tmp_path, name="run.log"))


def test_one_bad_log_among_good_ones(tmp_path):
    bad = variant(tmp_path, "write_errors = 0.000000e+00", "write_errors = 1.000000e+00", name="1.08_25_150p.log")
    assert write_ff.main([str(CASE), str(bad)]) == 1
    assert write_ff.main([str(CASE)]) == 0
