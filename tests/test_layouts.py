# ----------------------------------------------------------------------------
# test_layouts.py    Layout sources refuse sizes that do not fit
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def source(name):
    spec = importlib.util.spec_from_file_location(f"layout_{name}", ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["AON_NOR", "FOOT_SLP"])
def test_cell_builds_from_its_schematic(name):
    cell = source(name).build()
    assert cell.cell.name == name and {"VDD", "VSS"} <= set(cell.pins)


@pytest.mark.parametrize("name, case", [("AON_NOR", "aon_nor_wide.cdl"), ("FOOT_SLP", "foot_slp_wide.cdl")])
def test_device_just_too_wide_is_refused(name, case, monkeypatch):
    module = source(name)
    monkeypatch.setattr(module, "SCHEMATIC", CASES / case)
    with pytest.raises(ValueError, match="fit"):
        module.build()
