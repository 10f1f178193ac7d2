# ----------------------------------------------------------------------------
# test_kit.py    Reading layers and rules from the PDK
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from cestor import kit

CASES = Path(__file__).parent / "cases"


def test_layers_and_rules_come_from_the_kit():
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1.pin") == (8, 2)
    assert kit.layer("nBuLay") == (32, 0)
    assert kit.rule("NBL.e") == kit.rule("NBL_e") == 1.0


def test_unknown_names_fail():
    with pytest.raises(kit.KitError, match="Metal99"):
        kit.layer("Metal99")
    with pytest.raises(kit.KitError, match="XYZ.a"):
        kit.rule("XYZ.a")


def test_wrong_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root()
    with pytest.raises(kit.KitError, match="no ihp-sg13g2"):
        kit.kit_root(pdk_root=str(tmp_path))


def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        kit.read_rules(tmp_path / "sg13g2_tech_default.json")


def test_garbled_rule_table_fails():
    with pytest.raises(kit.KitError, match="not JSON"):
        kit.read_rules(CASES / "garbled_rules.json")


def test_garbled_layer_table_fails():
    with pytest.raises(kit.KitError, match="do not parse"):
        kit.read_layers(CASES / "garbled_layers.lyp")
