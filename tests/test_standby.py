# ----------------------------------------------------------------------------
# test_standby.py    Standby parts and report
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from cestor import standby
from cestor.standby import StandbyError

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted"
FIXTURE = Path(__file__).parent / "fixtures" / "standby_run"


def parts(total, keeper=1.0):
    values = dict.fromkeys(standby.PARTS, 0.0)
    values["keeper"], values["tub"] = keeper, total - keeper
    return values


# ---------------------------------------------------------------- picking ---

@pytest.mark.parametrize("first, second, expected", [(90.0, 110.0, 1), (110.0, 90.0, 0)])
def test_worse_stored_value_in_both_orders(first, second, expected):
    assert standby.worse({0: parts(first), 1: parts(second)}) == expected


@pytest.mark.parametrize("first, second, expected", [(78.7, 94.3, (1, 94.3)), (94.3, 78.7, (0, 94.3))])
def test_worse_of_a_pair_in_both_orders(first, second, expected):
    figures = {"pa_cpff_x1_s0_d1_clk0": first, "pa_cpff_x1_s1_d1_clk0": second}
    assert standby.pair_worse(figures, "cpff_x1", "d1_clk0") == expected


def test_worse_needs_both_stored_values():
    with pytest.raises(StandbyError, match="both stored values"):
        standby.worse({0: parts(90.0)})


@pytest.mark.parametrize("ratio, listed", [(0.0501, True), (0.0499, False)])
def test_miss_just_past_and_inside_the_row(ratio, listed):
    row, goal = standby.bars(ROOT / "spec/cestor.limits.toml")
    assert (row, goal) == (0.05, 0.01)
    found = standby.misses({("CPFF_X1", "tt"): ratio}, row)
    assert bool(found) is listed


def test_limits_without_the_standby_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "standby_cpff_x1"\nfigure = "standby.leak_ratio_cpff_x1"\nmax = 0.05\n')
    with pytest.raises(StandbyError, match="standby_cpff_x1_goal"):
        standby.bars(limits)


@pytest.mark.parametrize("ratios", [(0.23, 0.18), (0.18, 0.23)])
def test_misses_worst_first_in_both_orders(ratios):
    found = standby.misses({("CPFF_X1", "tt"): ratios[0], ("CPFF_X1", "ss"): ratios[1]}, 0.01)
    assert [ratio for _, _, ratio in found] == [0.23, 0.18]


# ------------------------------------------------------------------- sums ---

def sums(total, parts_sum, added):
    figures = {}
    for name in standby.REGISTERS.values():
        figures[f"leak_pa_{name}"], figures[f"part_{name}_sum_pa"] = total, parts_sum
        figures.update({f"part_{name}_{part}_pa": value for part, value in parts(added).items()})
    return figures


def test_parts_that_add_up_pass():
    standby.check_sums(sums(100.0, 100.5, 100.5), "tt")


@pytest.mark.parametrize("total, parts_sum, added", [(100.0, 102.0, 102.0), (100.0, 100.0, 98.0)])
def test_parts_that_do_not_add_up_fail(total, parts_sum, added):
    with pytest.raises(StandbyError, match="add up"):
        standby.check_sums(sums(total, parts_sum, added), "tt")


# --------------------------------------------------------------- netlists ---

def test_unclosed_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt CPFF_X1 D CLK\nX0 a b c d sg13_lv_nmos w=1u\n")
    with pytest.raises(StandbyError, match="no .ends"):
        standby.subcircuits(netlist)
    with pytest.raises(StandbyError, match="missing"):
        standby.subcircuits(tmp_path / "none.spice")


def test_device_of_no_part_fails():
    with pytest.raises(StandbyError, match="belongs to no part"):
        standby.group("CPFF_X1", "X99", "sg13_lv_nmos", ["n7", "n8", "VSS", "VSS"])


@pytest.mark.parametrize("cell, keeper, pass_gates", [("CPFF_X1", 6, 8), ("CPFF_X2", 6, 8), ("CPLT_X1", 6, 8)])
def test_every_device_of_the_extracted_registers_has_a_part(cell, keeper, pass_gates):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make test extracts it")
    ports, elements = standby.subcircuits(path)[cell]
    found = [standby.group(cell, words[0], words[5], words[1:5]) for words in elements if words[0][0] in "Xx"]
    assert found.count("keeper") == keeper and found.count("pass_gates") == pass_gates
    assert found.count("p1_2") == 2 and found.count("q_driver") >= 2


def test_parts_deck_needs_the_bench_parameters(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((EXTRACTED / "CPFF_X1.spice").read_text())
    with pytest.raises(StandbyError, match="sets no .param sleep_d"):
        standby.parts_deck("title\n.param vdd=1.2\n.include cells.spice\nV1 a 0 1\n", cells)
    with pytest.raises(StandbyError, match="does not include cells.spice"):
        standby.parts_deck("title\n.param sleep_d = 1\nV1 a 0 1\n", cells)


# ----------------------------------------------------------------- report ---

def copy_run(tmp_path):
    """The committed run of the standby and footer benches, to be spoilt."""
    folder = tmp_path / "run"
    for path in FIXTURE.rglob("*"):
        if path.is_file():
            target = folder / path.relative_to(FIXTURE)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(path.read_text())
    return folder


def test_report_of_the_committed_run(tmp_path):
    text = standby.report(copy_run(tmp_path), ROOT / "spec/cestor.limits.toml")
    assert "splits into the parts below" in text and "CPFF_X1" in text


def test_missing_bench_figure_fails(tmp_path):
    folder = copy_run(tmp_path)
    log = folder / "spec/standby/ss/run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("kit_pa")))
    with pytest.raises(StandbyError, match="kit_pa"):
        standby.report(folder, ROOT / "spec/cestor.limits.toml")


def test_garbled_line_fails(tmp_path):
    folder = copy_run(tmp_path)
    log = folder / "spec/standby/tt/post.log"
    text = log.read_text()
    start = text.index("part_cpff_x1_keeper_pa")
    end = text.index("\n", start)
    log.write_text(text[:start] + "part_cpff_x1_keeper_pa = 1.9e+01e" + text[end:])
    with pytest.raises(StandbyError, match="part_cpff_x1_keeper_pa"):
        standby.report(folder, ROOT / "spec/cestor.limits.toml")


def test_missing_log_and_report_fail(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "spec/foot_tri/ss/run.log").unlink()
    with pytest.raises(StandbyError, match="missing"):
        standby.report(folder, ROOT / "spec/cestor.limits.toml")
    folder = copy_run(tmp_path / "again")
    (folder / "report.json").unlink()
    with pytest.raises(StandbyError, match="report.json is missing"):
        standby.report(folder, ROOT / "spec/cestor.limits.toml")


def test_report_that_disagrees_with_the_logs_fails(tmp_path):
    folder = copy_run(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    report["figures"]["spec.standby_cpff_x1"] *= 0.5
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(StandbyError, match="spec.standby_cpff_x1"):
        standby.report(folder, ROOT / "spec/cestor.limits.toml")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(StandbyError, match="no corner nokit"):
        standby.report(copy_run(tmp_path), ROOT / "spec/cestor.limits.toml", corners=("tt", "nokit"))


def test_command_line_refuses_a_run_without_logs(tmp_path, capsys):
    assert standby.main(["report", "--signoff", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("standby: ")
