"""What the model reads from the biquad's schematic and from the extracted netlists."""
import collections
import re

UNIT_VALUE = re.compile(r"^\s*([-+0-9.eE]+)\s*([a-zA-Z]*)\s*$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9}

RESISTOR = "sky130_fd_pr__res_high_po_1p41"
MIM = "sky130_fd_pr__cap_mim_m3_1"


class NetlistError(Exception):
    pass


def number(text):
    match = UNIT_VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"not a value: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def subcircuit(text, name):
    """Card lines of one .subckt, continuations joined, comments dropped."""
    cards, inside, found = [], False, False
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and inside and cards:
            cards[-1] += " " + stripped[1:]
            continue
        words = stripped.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, found = True, True
            cards.append(stripped)
            continue
        if inside:
            if words[0].lower() == ".ends":
                return cards
            cards.append(stripped)
    raise NetlistError(f"no subcircuit {name}" if not found else f"subcircuit {name} never ends")


def parameters(words):
    return {key.lower(): value for key, value in
            (word.split("=", 1) for word in words if "=" in word)}


# SCHEMATIC BIQUAD

def devices(cards, model):
    """(nodes, parameters) of every instance of a kit device."""
    found = []
    for card in cards[1:]:
        words = card.split()
        if not words[0].upper().startswith("X"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if positional and positional[-1] == model:
            found.append((positional[:-1], parameters(words[1:])))
    return found


def strings(cards, tops, ground="vagnd"):
    """Unit count, unit parameters and inner nodes, in order, of the resistor string from
    each top node to ground.

    A string runs through nodes that touch exactly two units; every unit of one string
    must be alike."""
    units = devices(cards, RESISTOR)
    touching = collections.defaultdict(list)
    for index, (nodes, _) in enumerate(units):
        for node in nodes[:2]:
            touching[node].append(index)
    result = {}
    for top in tops:
        if len(touching[top]) != 1:
            raise NetlistError(f"{top}: {len(touching[top])} resistor units, expected one string")
        used, node, count, size, inner = set(), top, 0, None, []
        while node != ground:
            if node != top:
                inner.append(node)
            following = [index for index in touching[node] if index not in used]
            if len(following) != 1 or (node != top and len(touching[node]) != 2):
                raise NetlistError(f"string from {top} branches or ends at {node}")
            index = following[0]
            used.add(index)
            nodes, values = units[index]
            if size is None:
                size = values
            elif values != size:
                raise NetlistError(f"string from {top} mixes unit sizes")
            count += 1
            node = nodes[1] if nodes[0] == node else nodes[0]
        result[top] = (count, size, inner)
    return result


def capacitor_units(cards, node, ground="vagnd"):
    """Unit count and unit parameters of the MIM units between node and ground."""
    units = [values for nodes, values in devices(cards, MIM)
             if sorted(nodes[:2]) == sorted([node, ground])]
    if not units:
        raise NetlistError(f"no MIM units between {node} and {ground}")
    if any(values != units[0] for values in units):
        raise NetlistError(f"MIM units on {node} differ in size")
    return len(units), units[0]


# EXTRACTED PARASITICS

def capacitance_pairs(cards):
    """Extracted capacitance between each pair of nets, keyed by the sorted pair."""
    total = collections.defaultdict(float)
    for card in cards[1:]:
        words = card.split()
        if words[0].upper().startswith("C") and len(words) >= 4:
            total[tuple(sorted(words[1:3]))] += number(words[3])
    if not total:
        raise NetlistError("no extracted capacitors")
    return total
