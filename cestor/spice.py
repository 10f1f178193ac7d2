# ----------------------------------------------------------------------------
# spice.py    ngspice runs and printed figures of the benches
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from cestor.kit import kit_root

MODEL_FOLDER = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
MODEL_SECTIONS = ("MOSlv", "MOShv")
TIMEOUT_S = 600

ERROR_LINE = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open|undefined parameter|too (few|many) parameters for subcircuit|"
    r"unknown subckt|could not find a valid modelname|no such vector",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


class FigureError(ValueError):
    pass


# ---------------------------------------------------------------- corners ---

def corners(limits_path):
    """The [[corner]] entries of a limits file, by name."""
    table = tomllib.loads(Path(limits_path).read_text())
    found = {entry["name"]: entry for entry in table.get("corner", [])}
    if not found:
        raise SpiceError(f"{limits_path} has no [[corner]] entry")
    return found


# ------------------------------------------------------------------ decks ---

def model_lines(process, pdk_root=None):
    folder = kit_root(pdk_root=pdk_root) / MODEL_FOLDER
    return [f".lib {folder}/corner{section}.lib mos_{process}" for section in MODEL_SECTIONS]


def header(corner, pdk_root=None):
    lines = model_lines(corner["process"], pdk_root)
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def cdl_to_spice(text):
    """A CDL netlist for ngspice, where the kit's transistors are subcircuits."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped[:1] in ("M", "m"):
            line = "X" + stripped
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck_body(text):
    """A deck's lines without its title line and .end, to be placed in a wrapper."""
    lines = text.splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end") + "\n"


def wrap(title, corner, cells, bench_text, pdk_root=None):
    return f"{title}\n{header(corner, pdk_root)}{cells}{deck_body(bench_text)}.end\n"


# ---------------------------------------------------------------- running ---

def prepare_folder(folder, pdk_root=None):
    """A run folder with the kit's .spiceinit, held to one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    shutil.copyfile(kit_root(pdk_root=pdk_root) / SPICEINIT, init)
    with init.open("a") as stream:
        stream.write("\nset num_threads=1\n")
    return folder


def environment(pdk_root=None):
    # The shell may hold another kit in PDK, and the kit's .spiceinit builds
    # its model and OSDI paths from it.
    values = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if pdk_root:
        values["PDK_ROOT"] = str(pdk_root)
    return values


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def run(deck_text, folder, name="deck.sp", pdk_root=None, timeout_s=TIMEOUT_S):
    """Run one deck in batch mode and return its log. Any error fails the run."""
    folder = prepare_folder(folder, pdk_root)
    deck = folder / name
    deck.write_text(deck_text)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(pdk_root),
                                capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck} ran longer than {timeout_s} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck}; see {log}")
    if found := errors(text):
        raise SpiceError(f"ngspice reported '{found[0]}' on {deck}; see {log}")
    return text


# ---------------------------------------------------------------- figures ---

def figure(text, name):
    """The one finite number printed as 'name = number'."""
    lines = re.findall(rf"(?im)^[ \t]*{re.escape(name)}[ \t]*=(.*)$", text)
    if not lines:
        raise FigureError(f"no line '{name} = number' was printed")
    values = set()
    for line in lines:
        words = line.split()
        try:
            value = float(words[0]) if len(words) == 1 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FigureError(f"'{name} ={line}' is not one finite number")
        values.add(value)
    if len(values) > 1:
        raise FigureError(f"{name} was printed {len(values)} times with different values")
    return values.pop()


def figures(text, names):
    return {name: figure(text, name) for name in names}
