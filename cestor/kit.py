# ----------------------------------------------------------------------------
# kit.py    Layers and rule values read from the PDK
# ----------------------------------------------------------------------------
import json
import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT, pdk_root=None):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported; Cestor is built for {KIT}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root, kit)
    if not path.is_dir():
        raise KitError(f"no {kit} under PDK_ROOT ({root})")
    return path


# ---------------------------------------------------------------- rules ---

def read_rules(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"rule table {path} is missing")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise KitError(f"rule table {path} is not JSON: {error}") from None
    rules = table.get("drc_rules") if isinstance(table, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"rule table {path} has no drc_rules")
    return rules


@lru_cache(maxsize=None)
def rules(kit=KIT):
    return read_rules(kit_root(kit) / RULE_TABLE)


def rule(name, kit=KIT):
    """A rule value in um, by the deck's name with '.' or '_' (NBL.e or NBL_e)."""
    key = name.replace(".", "_")
    table = rules(kit)
    if key not in table:
        raise KitError(f"rule {name} is not in the kit's rule table")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"rule {name} is not a number: {value!r}")
    return float(value)


# --------------------------------------------------------------- layers ---

def read_layers(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"layer properties {path} are missing")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise KitError(f"layer properties {path} do not parse: {error}") from None
    layers = {}
    for node in tree.iter("properties"):
        name, source = node.findtext("name"), node.findtext("source")
        if not name or not source:
            continue
        found = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if found:
            layers[name.strip()] = (int(found.group(1)), int(found.group(2)))
    if not layers:
        raise KitError(f"layer properties {path} name no layers")
    return layers


@lru_cache(maxsize=None)
def layers(kit=KIT):
    return read_layers(kit_root(kit) / LAYER_PROPERTIES)


def layer(name, kit=KIT):
    """GDS layer and datatype by the kit's name, Metal1 or Metal1.pin."""
    key = name if "." in name else name + ".drawing"
    table = layers(kit)
    if key not in table:
        raise KitError(f"layer {name} is not in the kit's layer properties")
    return table[key]
