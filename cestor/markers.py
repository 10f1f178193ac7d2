# ----------------------------------------------------------------------------
# markers.py    Kit DRC markers judged island by island
# ----------------------------------------------------------------------------
import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

COORDINATE = re.compile(r"(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)")
SHAPE      = re.compile(r"^(polygon|box|edge|edge-pair|path|text): ")
MISS_KEY   = "acceptance:drc:"


class MarkerError(ValueError):
    pass


# ---------------------------------------------------------------- reading ---

def read_report(path):
    """(rule, x0, x1) of every marker in a KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise MarkerError(f"DRC report {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MarkerError(f"DRC report {path} does not parse: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MarkerError(f"DRC report {path} has no items section")
    markers = []
    for number, item in enumerate(items.findall("item"), 1):
        rule = (item.findtext("category") or "").strip().strip("'")
        values = [value.text or "" for value in item.iter("value")]
        if not rule or not values:
            raise MarkerError(f"DRC report {path}: item {number} has no rule or no shape")
        xs = []
        for value in values:
            if not SHAPE.match(value):
                raise MarkerError(f"DRC report {path}: item {number} has a shape that cannot be read: {value[:60]!r}")
            xs += [float(x) for x, _ in COORDINATE.findall(value)]
        if not xs:
            raise MarkerError(f"DRC report {path}: item {number} has no coordinates")
        markers.append((rule, min(xs), max(xs)))
    return markers


def read_islands(path):
    path = Path(path)
    if not path.is_file():
        raise MarkerError(f"island list {path} is missing")
    try:
        islands = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MarkerError(f"island list {path} is not JSON: {error}") from None
    keys = {"name", "x0", "x1", "expect", "required", "allowed"}
    if not isinstance(islands, list) or not islands:
        raise MarkerError(f"island list {path} holds no island")
    for island in islands:
        if not isinstance(island, dict) or set(island) != keys:
            raise MarkerError(f"island list {path}: {island!r} does not have exactly {sorted(keys)}")
    return islands


def read_misses(path):
    """Island names listed in the pending file as known misses."""
    misses = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(MISS_KEY):
            misses.add(words[0][len(MISS_KEY):])
    return misses


# ---------------------------------------------------------------- judging ---

def judge(markers, islands, misses=()):
    """One line of verdict per island and the list of failures."""
    found = {island["name"]: Counter() for island in islands}
    stray = []
    for rule, x0, x1 in markers:
        owners = [island for island in islands if x0 >= island["x0"] and x1 <= island["x1"]]
        if len(owners) != 1:
            stray.append(f"{rule} at x = {x0:.2f} to {x1:.2f} um lies in {len(owners)} islands")
            continue
        found[owners[0]["name"]][rule] += 1

    lines, failures = [], list(stray)
    for island in islands:
        name, rules = island["name"], found[island["name"]]
        seen = ", ".join(f"{rule} {count}" for rule, count in sorted(rules.items())) or "no marker"
        problem, excused = None, False
        if island["expect"] == "clean" and rules:
            problem = "must be clean"
        elif island["expect"] == "fail":
            missing = [rule for rule in island["required"] if rule not in rules]
            other = [rule for rule in rules if rule not in island["allowed"]]
            if other:
                problem = f"fails on {', '.join(other)} besides {', '.join(island['allowed'])}"
            elif missing:
                problem, excused = f"must fail on {', '.join(missing)}", True

        # a listed miss excuses only a missing rule of a control island
        if problem and excused and name in misses:
            lines.append(f"miss   {name:<20} {seen} ({problem}; listed in pending)")
        elif problem:
            lines.append(f"FAIL   {name:<20} {seen} ({problem})")
            failures.append(f"{name}: {problem}")
        elif name in misses:
            lines.append(f"FAIL   {name:<20} {seen} (listed as a miss, but gives the expected result)")
            failures.append(f"{name}: listed as a miss, but gives the expected result")
        else:
            lines.append(f"{island['expect']:<6} {name:<20} {seen}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge a kit DRC report island by island.")
    parser.add_argument("report")
    parser.add_argument("islands")
    parser.add_argument("--misses", help="pending file whose acceptance:drc: rows name known misses")
    arguments = parser.parse_args(argv)
    try:
        markers = read_report(arguments.report)
        islands = read_islands(arguments.islands)
        misses = read_misses(arguments.misses) if arguments.misses else set()
        lines, failures = judge(markers, islands, misses & {island["name"] for island in islands})
    except (MarkerError, OSError) as error:
        print(f"markers: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.report}: {len(markers)} markers")
    for line in lines:
        print(line)
    for failure in failures:
        print(f"markers: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
