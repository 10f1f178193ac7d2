# ----------------------------------------------------------------------------
# devices.py    Device models of a flat extracted netlist
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from collections import Counter
from pathlib import Path

PMOS      = "sg13_lv_pmos"
ELEMENTS  = "XMQDRC"
PARAMETER = re.compile(r"[A-Za-z_][\w.]*=\S+")
FOUR_NODE = re.compile(r"sg13_(lv|hv)_(n|p)mos", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def cards(path):
    """(line number, words) of each card, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise NetlistError(f"{path} line {number}: continuation line with no card before it")
            found[-1][1].extend(([words[0][1:]] if words[0] != "+" else []) + words[1:])
        else:
            found.append((number, words))
    if not found:
        raise NetlistError(f"netlist {path} is empty")
    return found


def count(path):
    """Devices of a flat netlist by model (lower case)."""
    models, depth = Counter(), 0
    for number, words in cards(path):
        where = f"{path} line {number}"
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
            if depth > 1:
                raise NetlistError(f"{where}: .subckt inside a .subckt, so the netlist is not flat")
            continue
        if head in (".ends", ".end"):
            depth -= head == ".ends"
            continue
        if head[0] not in ELEMENTS.lower():
            raise NetlistError(f"{where}: cannot read {' '.join(words)[:40]!r}")
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = words[1 + len(nodes):]
        if any(not PARAMETER.fullmatch(word) for word in parameters) or len(nodes) + len(parameters) != len(words) - 1:
            raise NetlistError(f"{where}: parameters are not all NAME=VALUE after the nodes")
        if len(nodes) < 3:
            raise NetlistError(f"{where}: too few words for the nodes and the model")
        model = nodes[-1]
        if FOUR_NODE.fullmatch(model) and len(nodes) != 5:
            raise NetlistError(f"{where}: {model} has {len(nodes) - 1} nodes, not 4")
        models[model.lower()] += 1
    if depth != 0:
        raise NetlistError(f"{path}: a .subckt has no .ends")
    if not models:
        raise NetlistError(f"{path} holds no device")
    return models


def pnps(models):
    """Models that are a pnp: the name says so, as Magic's pnpMPA does."""
    return {model: number for model, number in models.items() if "pnp" in model}


def judge(models, pmos=None, expect_pnp=False):
    problems = []
    found = models.get(PMOS, 0)
    if pmos is not None and found != pmos:
        problems.append(f"{found} {PMOS} where {pmos} are expected")
    if expect_pnp and not pnps(models):
        problems.append("no pnp device, where the control must show one")
    if not expect_pnp and pnps(models):
        problems.append("pnp device: " + ", ".join(f"{model} {number}" for model, number in pnps(models).items()))
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Count the devices of a flat netlist; every PMOS must be {PMOS}.")
    parser.add_argument("netlist")
    choice = parser.add_mutually_exclusive_group(required=True)
    choice.add_argument("--pmos", type=int, help=f"number of {PMOS} drawn; no pnp may be found")
    choice.add_argument("--expect-pnp", action="store_true", help="a control, which must show a pnp")
    arguments = parser.parse_args(argv)
    try:
        models = count(arguments.netlist)
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.netlist}: " + ", ".join(f"{model} {number}" for model, number in sorted(models.items())))
    problems = judge(models, arguments.pmos, arguments.expect_pnp)
    for problem in problems:
        print(f"devices: {arguments.netlist}: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
