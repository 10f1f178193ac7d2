# ----------------------------------------------------------------------------
# test_pulses.py    Liberty pulse widths for the column write bench
# ----------------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import pytest

from cestor import pulses

CASES = Path(__file__).parent / "cases" / "pulses"
LIBRARY = CASES / "cestor_ss.lib"


def widths(path):
    return {name: float(value) for name, value in re.findall(r"^\.param (\S+) = ([0-9.]+)p$", path.read_text(), re.M)}


def variant(tmp_path, old, new, name="cestor_ss.lib"):
    path = tmp_path / name
    text = LIBRARY.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


# ---------------------------------------------------------------- figures ---

def test_hand_calculation(tmp_path):
    # 0.2 + (0.097 - 0.08) / 0.07 * 0.14 = 0.234 ns, and 0.7 - 0.017 / 0.07 * 0.1
    out = tmp_path / "pulses.inc"
    pulses.write(out, [LIBRARY], 0.097)
    assert widths(out) == {"mpw_ss_cpff_x1": 234.0, "mpw_ss_cpff_x2": 300.0, "mpw_ss_cplt_x1": 675.7}


def test_index_points_and_ends():
    points, values = [0.02, 0.08, 0.15], [0.1, 0.2, 0.34]
    assert pulses.interpolate(points, values, 0.08, "t") == pytest.approx(0.2)
    assert pulses.interpolate(points, values, 0.15, "t") == pytest.approx(0.34)
    assert pulses.interpolate(points, values, 0.02, "t") == pytest.approx(0.1)


def test_falling_table_both_orders():
    assert pulses.interpolate([0.02, 0.08], [0.8, 0.7], 0.05, "t") == pytest.approx(0.75)
    assert pulses.interpolate([0.02, 0.08], [0.7, 0.8], 0.05, "t") == pytest.approx(0.75)


def test_corner_from_file_name(tmp_path):
    tt = tmp_path / "cestor_tt.lib"
    shutil.copy(LIBRARY, tt)
    out = tmp_path / "pulses.inc"
    pulses.write(out, [tt, LIBRARY], 0.097)
    assert set(widths(out)) == {f"mpw_{corner}_{cell}" for corner in ("tt", "ss")
                                for cell in ("cpff_x1", "cpff_x2", "cplt_x1")}


# ---------------------------------------------------------------- refusals ---

@pytest.mark.parametrize("slew", [0.1501, 0.0199])
def test_slew_just_past_the_table(tmp_path, slew):
    with pytest.raises(pulses.PulseError, match="outside the table"):
        pulses.write(tmp_path / "pulses.inc", [LIBRARY], slew)


def test_missing_file(tmp_path):
    with pytest.raises(pulses.PulseError, match="no such file"):
        pulses.write(tmp_path / "pulses.inc", [tmp_path / "cestor_ss.lib"], 0.097)


def test_garbled_library(tmp_path):
    path = variant(tmp_path, 'values ("0.1, 0.2, 0.34");', 'values ("0.1, 0.2, 0.34";')
    with pytest.raises(pulses.PulseError, match="not readable"):
        pulses.write(tmp_path / "pulses.inc", [path], 0.097)


# each edit of the case library and the refusal it must give
EDITS = [
    ('"0.1, 0.2, 0.34"', '"0.1, 0.2x, 0.34"', "not numbers"),
    ("cell (CPFF_X2)", "cell (CPFF_X4)", "no pin CPFF_X2/CLK"),
    ('min_pulse_width;\n        rise_constraint (related_3) {\n          values ("0.3',
     'setup_rising;\n        rise_constraint (related_3) {\n          values ("0.3', "0 min_pulse_width arcs"),
    ('"0.1, 0.2, 0.34"', '"0.1, 0.2"', "3 index points against 2 values"),
    ('rise_constraint (related_3) {\n          values ("0.1', 'rise_constraint (related_9) {\n          values ("0.1',
     "template related_9 is not in the library"),
    ('index_1 ("0.02, 0.08, 0.15");', 'index_1 ("0.02, 0.15, 0.08");', "not rising"),
]


@pytest.mark.parametrize("old, new, refusal", EDITS)
def test_refused_library(tmp_path, old, new, refusal):
    path = variant(tmp_path, old, new)
    with pytest.raises(pulses.PulseError, match=refusal):
        pulses.write(tmp_path / "pulses.inc", [path], 0.097)


def test_file_name_without_corner(tmp_path):
    path = tmp_path / "cestor.lib"
    shutil.copy(LIBRARY, path)
    with pytest.raises(pulses.PulseError, match="names no corner"):
        pulses.write(tmp_path / "pulses.inc", [path], 0.097)


def test_main_reports_and_fails(tmp_path, capsys):
    assert pulses.main([str(tmp_path / "pulses.inc"), str(tmp_path / "cestor_ss.lib")]) == 1
    assert "cestor.pulses:" in capsys.readouterr().err
    assert not (tmp_path / "pulses.inc").exists()
