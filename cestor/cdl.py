# ----------------------------------------------------------------------------
# cdl.py    Hand-written schematics, read and checked
# ----------------------------------------------------------------------------
import dataclasses
import re
from functools import lru_cache
from pathlib import Path

from cestor import kit

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
DIRECTIONS = ("I", "O", "B")
MODEL_FOLDER = "libs.tech/ngspice/models"


class CdlError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    nets: list
    model: str
    values: dict

    def um(self, key):
        """A length parameter in um."""
        if key not in self.values:
            raise CdlError(f"device {self.name} has no {key}")
        return round(self.values[key] * 1e6, 4)

    @property
    def fingers(self):
        return int(self.values.get("ng", 1))


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    directions: dict
    devices: dict

    def device(self, name):
        if name not in self.devices:
            raise CdlError(f"{self.name} has no device {name}")
        return self.devices[name]


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise CdlError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2) or "", 1.0)


@lru_cache(maxsize=None)
def kit_models():
    """Device subcircuits that the kit's ngspice models define."""
    folder = kit.kit_root() / MODEL_FOLDER
    names = set()
    for path in folder.glob("*.lib"):
        names.update(match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text(errors="replace")))
    if not names:
        raise CdlError(f"no device models found in {folder}")
    return frozenset(names)


def read(path, models=None):
    """Every .SUBCKT of a CDL file, with its devices checked against the kit."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"schematic {path} is missing")
    lines, joined = path.read_text().splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    found, current = {}, None
    for number_, line in enumerate(joined, 1):
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            if current:
                raise CdlError(f"{path}: .SUBCKT {words[1:2]} opens inside {current.name}")
            if len(words) < 2:
                raise CdlError(f"{path}: .SUBCKT without a name")
            current = Subcircuit(words[1], words[2:], {}, {})
        elif head == ".ENDS":
            if not current:
                raise CdlError(f"{path}: .ENDS with no open .SUBCKT")
            found[current.name] = current
            current = None
        elif head == "*.PININFO" and current:
            for item in words[1:]:
                pin = re.fullmatch(r"(\w+):([A-Z])", item)
                if not pin or pin.group(2) not in DIRECTIONS:
                    raise CdlError(f"{path}: pin entry {item!r} is not NAME:I, NAME:O or NAME:B")
                current.directions[pin.group(1)] = pin.group(2)
        elif line.lstrip().startswith("*") or head.startswith("."):
            continue
        elif current:
            current.devices[words[0]] = _device(path, words)
        else:
            raise CdlError(f"{path}: device {words[0]} outside any .SUBCKT")
    if current:
        raise CdlError(f"{path}: .SUBCKT {current.name} has no .ENDS")

    known = set(models if models is not None else kit_models()) | {name.lower() for name in found}
    for subcircuit in found.values():
        for device in subcircuit.devices.values():
            if device.model.lower() not in known:
                raise CdlError(f"{path}: device {device.name} in {subcircuit.name} uses {device.model}, "
                               "which is neither a kit device nor a subcircuit here")
    return found


def _device(path, words):
    letter = words[0][0].upper()
    positional = [word for word in words[1:] if "=" not in word]
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = number(value)
    if letter == "M":
        if len(positional) != 5:
            raise CdlError(f"{path}: transistor {words[0]} needs drain, gate, source, bulk and a model")
        for key in ("w", "l"):
            if key not in values:
                raise CdlError(f"{path}: transistor {words[0]} has no {key}")
    elif letter == "X":
        if len(positional) < 2:
            raise CdlError(f"{path}: instance {words[0]} needs nets and a subcircuit")
    else:
        raise CdlError(f"{path}: device {words[0]} is of a kind this library does not draw")
    return Device(words[0], positional[:-1], positional[-1], values)


def subcircuit(path, name, models=None):
    cells = read(path, models)
    if name not in cells:
        raise CdlError(f"{path} has no .SUBCKT {name}")
    cell = cells[name]
    missing = [port for port in cell.ports if port not in cell.directions]
    if missing:
        raise CdlError(f"{path}: no *.PININFO direction for {', '.join(missing)}")
    return cell
