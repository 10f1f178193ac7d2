# ----------------------------------------------------------------------------
# discharge.py    VGND capacitance and wake discharge by hand
# ----------------------------------------------------------------------------
"""Hand figure of the VGND discharge at wake, five footer time constants.

The capacitance is read from extracted netlists, as `signoff extract` writes
them to build/extracted/CELL.spice. Every capacitor card (a line whose first
word starts with C) counts once when exactly one of its two nodes is the net
or one of its pieces NET__N, whether the other node is ground, a supply or a
signal. A capacitor between two pieces of the net is left out, because it
holds no charge against the rest of the circuit. Nothing else is read. The
junction, overlap and channel capacitance of the devices is added by the
models at simulation time and is therefore not part of the figure.
"""
from cestor.cdl import CdlError, number
from cestor.devices import NetlistError, cards

NET = "VGND"
TIME_CONSTANTS = 5


# ------------------------------------------------------------- capacitors ---

def capacitors(path):
    """(name, node, node, farad) of every capacitor card in a netlist."""
    found = []
    for index, words in cards(path):
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise NetlistError(f"{path}:{index}: capacitor {words[0]} needs two nodes and a value")
        multiplier = 1.0
        for word in words[4:]:
            key, _, value = word.partition("=")
            if key.lower() != "m" or not value:
                raise NetlistError(f"{path}:{index}: capacitor {words[0]} has '{word}', which is not read")
            multiplier = _value(path, index, words[0], value)
        farad = _value(path, index, words[0], words[3]) * multiplier
        found.append((words[0], words[1], words[2], farad))
    return found


def _value(path, index, name, text):
    try:
        value = number(text)
    except CdlError:
        raise NetlistError(f"{path}:{index}: capacitor {name} has the value '{text}'") from None
    if value < 0:
        raise NetlistError(f"{path}:{index}: capacitor {name} is negative")
    return value


# ------------------------------------------------------------ capacitance ---

def on_net(node, net=NET):
    node, net = node.upper(), net.upper()
    return node == net or node.startswith(net + "__")


def net_capacitance(path, net=NET):
    """Capacitance in F on a net of one netlist. A netlist without any raises."""
    total = 0.0
    count = 0
    for _, first, second, farad in capacitors(path):
        if on_net(first, net) != on_net(second, net):
            total += farad
            count += 1
    if not count:
        raise NetlistError(f"{path} has no capacitor on {net}")
    return total


def total_capacitance(paths, net=NET):
    """Capacitance on a net over several instances; a path given twice counts twice."""
    return sum(net_capacitance(path, net) for path in paths)


# ------------------------------------------------------------ discharge ---

def hand_discharge_s(resistance_ohm, capacitance_f):
    if resistance_ohm <= 0 or capacitance_f <= 0:
        raise ValueError(f"resistance {resistance_ohm} Ohm and capacitance {capacitance_f} F must be positive")
    return TIME_CONSTANTS * resistance_ohm * capacitance_f


def agrees(simulated_s, hand_s, low, high):
    """True when the simulated time lies between low and high times the hand figure."""
    ratio = simulated_s / hand_s
    return low <= ratio <= high
