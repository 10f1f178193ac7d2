# ----------------------------------------------------------------------------
# standby.py    Sleep leakage parts and the standby report
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import sys
from pathlib import Path

from cestor import devices, spice

REGISTERS = {"CPFF_X1": "cpff_x1", "CPFF_X2": "cpff_x2", "CPLT_X1": "cplt_x1"}
PORTS = ("D", "CLK", "SC_FF", "Q", "VBN", "VGND", "VDD", "VSS")
INPUT_NETS = {"D", "CLK", "GATE"}
PARTS = ("keeper", "p1_2", "pass_gates", "i3_sc_ff", "clock_chain", "data_inverter", "q_driver",
         "inputs", "footer", "tub")
PART_NAMES = {"keeper": "keeper (hv)", "p1_2": "P1-2 (lv PMOS on VDD)", "pass_gates": "pass gates N1 to N4 (VBN)",
              "i3_sc_ff": "I3 and the SC_FF gate", "clock_chain": "clock chain on VGND",
              "data_inverter": "data inverter on VGND", "q_driver": "Q driver on VGND",
              "inputs": "D and CLK pins", "footer": "footer share", "tub": "tub diode"}
PAIRS = ("d0_clk0", "d0_clk1", "d1_clk0", "d1_clk1")
CORNERS = ("tt", "ss")
SUM_TOLERANCE = 0.01
PULL_STEPS = 10


class StandbyError(ValueError):
    pass


# --------------------------------------------------------------- netlists ---

def subcircuits(path):
    """{name: (ports, element cards)} of a SPICE netlist, read by the project's card reader."""
    try:
        cards = devices.cards(path)
    except devices.NetlistError as error:
        raise StandbyError(str(error)) from None
    found, current = {}, None
    for _, words in cards:
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise StandbyError(f".subckt {words[1]} opens inside .subckt {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if not current:
                raise StandbyError("an .ends without its .subckt")
            current = None
        elif current:
            found[current][1].append(words)
    if current:
        raise StandbyError(f".subckt {current} has no .ends")
    return found


def group(cell, name, model, nets):
    """The part of a register that a transistor belongs to, from its nets."""
    drain, gate, source, bulk = nets
    channel = {drain, source}
    if bulk == "VBN":
        return "pass_gates"
    if "Q" in channel:
        return "q_driver"
    if gate in ("s", "sb") and channel <= {"s", "sb", "VDD", "VSS"}:
        if "_hv_" in model:
            return "keeper"
        if model.endswith("lv_pmos"):
            return "p1_2"
    if gate == "D" or "db" in channel:
        return "data_inverter"
    if channel & {"ckp", "n5"}:
        return "i3_sc_ff"
    if channel & {"clkb", "clkd", "gate_b"}:
        return "clock_chain"
    raise StandbyError(f"{cell}: device {name} ({model} {' '.join(nets)}) belongs to no part")


# ------------------------------------------------------------- parts deck ---

def preamble(run_deck, cells_path):
    """The header, the included cells and the parameters of the bench's own run."""
    lines = run_deck.splitlines()
    if not any(line.strip().lower() == ".include cells.spice" for line in lines):
        raise StandbyError("the bench's run deck does not include cells.spice")
    kept = []
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word and not word.startswith((".", "*")):
            break
        kept.append(f".include {Path(cells_path).resolve()}" if line.strip().lower() == ".include cells.spice" else line)
    for name in ("sleep_d", "sleep_clk", "foot_share", "pull"):
        if not any(re.match(rf"\.param\s+{name}\s*=", line, re.I) for line in kept):
            raise StandbyError(f"the bench's run deck sets no .param {name}")
    return kept


def instrumented(cell, tag, stored, ports, elements):
    """A flat copy of one register in sleep with a 0 V source on every
    transistor terminal, its footer share and its tub diode."""
    prefix = f"{tag}s{stored}"
    outside = {"D": "dlev", "CLK": "cklev", "GATE": "cklev", "SC_FF": f"sc_{prefix}", "Q": f"q_{prefix}", "VBN": "0",
               "VGND": f"vg_{prefix}", "VDD": f"dd_{prefix}", "VSS": "0"}
    if len(ports) != len(PORTS) or ports[0] != "D" or ports[2:] != list(PORTS[2:]):
        raise StandbyError(f"{cell} has ports {' '.join(ports)}, not those of a retention register")

    def net(name):
        return outside.get(name, f"{prefix}_{name}")

    lines, terminals = [], []
    for words in elements:
        kind = words[0][0].upper()
        if kind == "C":
            lines.append(f"C{prefix}_{words[0]} {net(words[1])} {net(words[2])} {words[3]}")
            continue
        if kind != "X" or len(words) < 6:
            raise StandbyError(f"{cell}: element {words[0]} is no transistor or capacitor")
        name, nets, model = words[0], words[1:5], words[5]
        part = group(cell, name, model, nets)
        inner = []
        for place, cell_net in zip("dgsb", nets):
            if net(cell_net) == "0":
                inner.append("0")
                continue
            node = f"{prefix}_{name}_{place}"
            source = f"v{prefix}_{name}_{place}"
            lines.append(f"{source} {net(cell_net)} {node} 0")
            inner.append(node)
            terminals.append((source, net(cell_net), "inputs" if cell_net in INPUT_NETS else part, 1))
        lines.append(f"X{prefix}_{name} {' '.join(inner)} {' '.join(words[5:])}")
    name = REGISTERS[cell]
    high, low = ("vdd", "0") if stored else ("0", "vdd")
    lines += [f"vdd_{prefix} dd_{prefix} 0 {{vdd}}", f"vsc_{prefix} sc_{prefix} 0 {{vdd}}",
              f"vft_{prefix} ft_{prefix} 0 {{vdd}}", f"vtb_{prefix} tb_{prefix} 0 {{vdd}}",
              f"vfg_{prefix} vg_{prefix} fg_{prefix} 0",
              f"xft_{prefix} 0 fg_{prefix} ft_{prefix} 0 FOOT_SLP m={{foot_share}}",
              f"xtb_{prefix} 0 tb_{prefix} 0 isolbox ab={{tub_ab_{name}}} pb={{tub_pb_{name}}} "
              f"aw={{tub_aw_{name}}} pw={{tub_pw_{name}}}",
              f"bs_{prefix} {prefix}_s 0 i = {{pull * (1 - v(rel)) * (v({prefix}_s) - {high})}}",
              f"bsb_{prefix} {prefix}_sb 0 i = {{pull * (1 - v(rel)) * (v({prefix}_sb) - {low})}}"]
    # a supply source's current is taken into its positive node
    terminals += [(f"vfg_{prefix}", f"vg_{prefix}", "footer", 1), (f"vft_{prefix}", f"ft_{prefix}", "footer", -1),
                  (f"vtb_{prefix}", f"tb_{prefix}", "tub", -1)]
    return lines, terminals


def parts_deck(run_deck, cells_path):
    """The deck that splits each register's sleep current into parts, and the
    (register, stored value, source, node, part, sign) of every source read."""
    found = subcircuits(cells_path)
    lines = ["Standby parts", *preamble(run_deck, cells_path), "vrel rel 0 0",
             "vdlev dlev 0 {sleep_d * vdd}", "vcklev cklev 0 {sleep_clk * vdd}"]
    probes = []
    for tag, (cell, name) in zip(("x1", "x2", "lt"), REGISTERS.items()):
        if cell not in found:
            raise StandbyError(f"the bench's cells have no .subckt {cell}")
        for stored in (0, 1):
            body, terminals = instrumented(cell, tag, stored, *found[cell])
            lines += body
            probes += [(cell, stored, *terminal) for terminal in terminals]
    lines += [".control", "set num_threads=1", f"dc vrel 0 1 {1 / PULL_STEPS:g}", "let last = length(v(rel)) - 1"]
    for cell, stored, source, node, part, sign in probes:
        lines += [f"let p_{source} = v({node})[last] * i({source})[last]", f"print p_{source}"]
    for tag in ("x1", "x2", "lt"):
        for stored in (0, 1):
            lines += [f"let held_{tag}s{stored} = (v({tag}s{stored}_s)[last] - v({tag}s{stored}_sb)[last]) * {2 * stored - 1}",
                      f"if held_{tag}s{stored} lt 0.5 * v(dd_{tag}s{stored})[last]",
                      f"  echo \"Error: the keeper of {tag}s{stored} lost its state\"", "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def split(log, probes, vdd):
    """{register: (stored value, {part: pA})} for the worse stored value."""
    totals = {}
    for cell, stored, source, node, part, sign in probes:
        watts = spice.figure(log, f"p_{source}")
        bit = totals.setdefault((cell, stored), dict.fromkeys(PARTS, 0.0))
        bit[part] += sign * watts / vdd * 1e12
    chosen = {}
    for cell in REGISTERS:
        values = {stored: totals[cell, stored] for stored in (0, 1)}
        stored = worse(values)
        chosen[cell] = (stored, values[stored])
    return chosen


def worse(values):
    """The stored value whose parts add up to more."""
    if set(values) != {0, 1}:
        raise StandbyError("both stored values are needed")
    return max(values, key=lambda stored: (sum(values[stored].values()), stored))


def parts_main(folder):
    """Post step of the standby bench: prints part_CELL_PART_pa for the worse stored value."""
    folder = Path(folder)
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise StandbyError(f"{folder / name} is missing")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise StandbyError("SIGNOFF_VDD is not set to a supply")
    deck, probes = parts_deck((folder / "run.sp").read_text(), folder / "cells.spice")
    log = spice.run(deck, folder / "parts", "parts.sp")
    for cell, (stored, parts) in split(log, probes, vdd).items():
        name = REGISTERS[cell]
        print(f"part_{name}_stored = {stored}")
        for part in PARTS:
            print(f"part_{name}_{part}_pa = {parts[part]:.6g}")
        print(f"part_{name}_sum_pa = {sum(parts.values()):.6g}")


# ----------------------------------------------------------------- report ---

FOOTER_MODES = {"foot_slp": ("active", "sleep"), "foot_tri": ("active", "drowsy", "sleep")}


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise StandbyError(f"{path} is missing; run signoff first")
    return path.read_text()


def figure(text, name, where):
    try:
        return spice.figure(text, name)
    except spice.FigureError as error:
        raise StandbyError(f"{where}: {error}") from None


def bench_figures(folder, corner):
    """Figures of the standby bench and its parts step at one corner."""
    where = Path(folder) / "spec" / "standby" / corner
    run, post = read_log(where / "run.log"), read_log(where / "post.log")
    found = {"kit_pa": figure(run, "kit_pa", where / "run.log"),
             "aon_nor_pa": figure(run, "aon_nor_pa", where / "run.log")}
    for cell, name in REGISTERS.items():
        for key in ("leak_pa", "leak_ratio", "vgnd"):
            found[f"{key}_{name}"] = figure(run, f"{key}_{name}", where / "run.log")
        for pair in PAIRS:
            for stored in (0, 1):
                found[f"pa_{name}_s{stored}_{pair}"] = figure(run, f"pa_{name}_s{stored}_{pair}", where / "run.log")
        found[f"part_{name}_stored"] = figure(post, f"part_{name}_stored", where / "post.log")
        for part in PARTS + ("sum",):
            found[f"part_{name}_{part}_pa"] = figure(post, f"part_{name}_{part}_pa", where / "post.log")
    return found


def footer_figures(folder, corner):
    found = {}
    for bench, modes in FOOTER_MODES.items():
        where = Path(folder) / "spec" / bench / corner / "run.log"
        text = read_log(where)
        for mode in modes:
            found[f"{bench}_{mode}"] = figure(text, f"leak_{mode}_pa_um", where)
    return found


def pair_worse(figures, name, pair):
    """(stored value, pA) of the worse stored value of a pair."""
    values = {stored: figures[f"pa_{name}_s{stored}_{pair}"] for stored in (0, 1)}
    stored = max(values, key=lambda key: (values[key], key))
    return stored, values[stored]


def misses(ratios, limit):
    """[(cell, corner, ratio)] over limit, worst first."""
    found = [(cell, corner, ratio) for (cell, corner), ratio in ratios.items() if not ratio <= limit]
    return sorted(found, key=lambda item: (-item[2], item[0], item[1]))


def check_sums(figures, corner):
    """The parts, summed device by device, must give the bench's own total."""
    for cell, name in REGISTERS.items():
        total, parts = figures[f"leak_pa_{name}"], figures[f"part_{name}_sum_pa"]
        added = sum(figures[f"part_{name}_{part}_pa"] for part in PARTS)
        if abs(added - parts) > SUM_TOLERANCE * abs(parts) or abs(parts - total) > SUM_TOLERANCE * abs(total):
            raise StandbyError(f"{cell} at {corner}: the parts add up to {added:.4g} pA and the bench's total is "
                               f"{total:.4g} pA")


def kit_liberty_pa(corner, pdk_root=None):
    """Mean leakage of sg13g2_dfrbpq_1 over its states with RESET_B high, from the kit's Liberty, in pA."""
    from liberty.parser import parse_liberty

    from cestor.characterise import kitlib
    path = kitlib.library_file(corner, pdk_root)
    library = parse_liberty(kitlib.cut(path.read_text(), "sg13g2_dfrbpq_1"))
    unit = str(library.get("leakage_power_unit", "")).strip('"')
    scale = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6}.get(unit)
    if scale is None:
        raise StandbyError(f"{path.name} has a leakage_power_unit of {unit!r}")
    cell = library.get_group("cell", "sg13g2_dfrbpq_1")
    values = [float(group["value"]) for group in cell.get_groups("leakage_power")
              if re.search(r"(^|&)RESET_B(&|$)", str(group["when"]).strip('"'))]
    if len(values) != 8:
        raise StandbyError(f"{path.name} has {len(values)} leakage states of sg13g2_dfrbpq_1 with RESET_B high, not 8")
    return sum(values) / len(values) * scale / corner["vdd"] * 1e12


def judged(report_path, ratios):
    """The report's standby rows must agree with the worst ratio of the logs."""
    path = Path(report_path)
    if not path.is_file():
        raise StandbyError(f"{path} is missing; run signoff first")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (ValueError, KeyError) as error:
        raise StandbyError(f"{path} cannot be read: {error}") from None
    for cell, name in REGISTERS.items():
        key = f"spec.standby_{name}"
        if key not in figures:
            raise StandbyError(f"{path} has no figure {key}")
        worst = max(ratio for (other, corner), ratio in ratios.items() if other == cell)
        if abs(float(figures[key]) - worst) > 1e-3 * worst:
            raise StandbyError(f"{path} gives {key} = {figures[key]} and the logs {worst:.5g}")


def table(title, header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(str(word).ljust(width) for word, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(word).ljust(width) for word, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def bars(limits):
    """The row and the goal of the per-bit standby figure, from the specification."""
    import tomllib
    rows = {row.get("name"): row for row in tomllib.loads(Path(limits).read_text()).get("spec", [])}
    found = {}
    for key, name in (("row", "standby_cpff_x1"), ("goal", "standby_cpff_x1_goal")):
        if "max" not in rows.get(name, {}):
            raise StandbyError(f"{limits} has no [[spec]] {name} with a max")
        found[key] = float(rows[name]["max"])
    return found["row"], found["goal"]


def report(folder, limits, corners=CORNERS, pdk_root=None):
    """The standby tables in reStructuredText."""
    folder = Path(folder)
    known = spice.corners(limits)
    row, goal = bars(limits)
    missing = [corner for corner in corners if corner not in known]
    if missing:
        raise StandbyError(f"{limits} has no corner {missing[0]}")
    figures = {corner: bench_figures(folder, corner) for corner in corners}
    footers = {corner: footer_figures(folder, corner) for corner in corners}
    for corner in corners:
        check_sums(figures[corner], corner)
    ratios = {(cell, corner): figures[corner][f"leak_ratio_{name}"] for cell, name in REGISTERS.items() for corner in corners}
    judged(folder / "report.json", ratios)

    lines = []
    rows = [[cell] + [f"{figures[corner][f'leak_pa_{name}']:.1f}  ({figures[corner][f'leak_ratio_{name}']:.3f})"
                      for corner in corners] for cell, name in REGISTERS.items()]
    rows.append(["sg13g2_dfrbpq_1"] + [f"{figures[corner]['kit_pa']:.1f}" for corner in corners])
    lines += table("Each bit draws the current below at the chosen sleep levels, in pA with its ratio to the kit flip-flop.", ["Cell"] + list(corners), rows)

    rows = []
    for cell, name in REGISTERS.items():
        for pair in PAIRS:
            cells = []
            for corner in corners:
                stored, value = pair_worse(figures[corner], name, pair)
                cells.append(f"{figures[corner][f'pa_{name}_s0_{pair}']:.1f} / {figures[corner][f'pa_{name}_s1_{pair}']:.1f}"
                             f"  ({value / figures[corner]['kit_pa']:.3f})")
            rows.append([cell, pair.replace("_", " ").replace("d", "D=").replace("clk", "CLK=")] + cells)
    lines += table("Each pair of sleep levels gives the currents below, in pA with 0 and 1 stored and the ratio of the worse.", ["Cell", "Levels"] + list(corners), rows)

    rows = []
    for part in PARTS:
        rows.append([PART_NAMES[part]] + [f"{figures[corner][f'part_{name}_{part}_pa']:.1f}"
                                          for name in REGISTERS.values() for corner in corners])
    rows.append(["total"] + [f"{figures[corner][f'part_{name}_sum_pa']:.1f}" for name in REGISTERS.values() for corner in corners])
    header = ["Part"] + [f"{cell} {corner}" for cell in REGISTERS for corner in corners]
    lines += table("The worse stored value at the chosen levels splits into the parts below, in pA.", header, rows)

    rows = [["AON_NOR (B high, A 0.8 to 1.0 VDD)"] + [f"{figures[corner]['aon_nor_pa']:.1f}" for corner in corners]]
    lines += table("The isolation gate on each Q draws the current below, in pA a bit.", ["Cell"] + list(corners), rows)

    rows = [[bench.upper().replace("FOOT_", "FOOT_"), mode] + [f"{footers[corner][f'{bench}_{mode}']:.3g}" for corner in corners]
            for bench, modes in FOOTER_MODES.items() for mode in modes]
    lines += table("The footers leak as below in each mode, in pA per um of switch.", ["Slice", "Mode"] + list(corners), rows)

    rows = []
    for corner in corners:
        liberty = kit_liberty_pa(known[corner], pdk_root)
        rows.append([corner, f"{figures[corner]['kit_pa']:.1f}", f"{liberty:.1f}", f"{figures[corner]['kit_pa'] / liberty:.3f}"])
    lines += table("The kit flip-flop with RESET_B high, as the mean of its eight states in pA, compares with its Liberty as below.", ["Corner", "Simulated", "Liberty", "Ratio"], rows)

    for limit in (row, goal):
        found = misses(ratios, limit)
        words = f"{limit:.0%}"
        rows = [[cell, corner, f"{ratio:.3f}"] for cell, corner, ratio in found] or [["none", "", ""]]
        lines += table(f"The registers below miss {words} of the kit flip-flop.", ["Cell", "Corner", "Ratio"], rows)
    return "\n".join(lines)


# ----------------------------------------------------------- command line ---

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cestor.standby")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("parts", help="post step of the standby bench, in $SIGNOFF_DIR")
    reporting = commands.add_parser("report", help="standby tables from a signoff run")
    reporting.add_argument("--signoff", default="build/signoff/cestor", help="signoff's folder of the run")
    reporting.add_argument("--limits", default="spec/cestor.limits.toml")
    reporting.add_argument("--out", help="also write the tables to this file")
    args = parser.parse_args(argv)
    try:
        if args.command == "parts":
            if not os.environ.get("SIGNOFF_DIR"):
                raise StandbyError("SIGNOFF_DIR is not set; the parts step runs after the standby bench")
            parts_main(os.environ["SIGNOFF_DIR"])
            return 0
        text = report(args.signoff, args.limits)
    except (StandbyError, spice.SpiceError, OSError) as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1
    print(text)
    if args.out:
        banner = ".. Written by python -m cestor.standby report from the signoff run; do not edit.\n\n"
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(banner + text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
