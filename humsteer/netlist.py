# ----------------------------------------------------------------------------
# netlist.py  Flatten a SPICE deck to its kit devices
# ----------------------------------------------------------------------------
"""Walk a deck and its includes down to the kit's devices, with flat net names."""

from pathlib import Path

KIT_DEVICES = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
}
KIT_PASSIVES = {"rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim", "ptap1", "ntap1", "dantenna", "dpantenna"}
GLOBAL_NETS = {"0", "gnd!"}


class NetlistError(ValueError):
    """A deck that can't be flattened."""


class Device:
    def __init__(self, name, model, nets):
        self.name = name
        self.model = model
        self.nets = nets

    def __repr__(self):
        return f"Device({self.name}, {self.model}, {self.nets})"


def _cards(path, roots, seen):
    """Logical lines of a file and its .include files, continuations joined."""
    path = Path(path)
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    cards = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{path}: continuation with nothing before it")
            cards[-1] += " " + line[1:]
            continue
        cards.append(line.strip())
    result = []
    for card in cards:
        words = card.split()
        if words[0].lower() == ".include":
            name = words[1].strip("\"'")
            for root in [path.parent, *roots]:
                target = Path(root, name)
                if target.is_file():
                    result += _cards(target, roots, seen)
                    break
            else:
                raise NetlistError(f"{path}: include {name} not found")
        else:
            result.append(card)
    return result


def _split(cards):
    """Subcircuit bodies by name, and the top-level cards."""
    subckts, top, current = {}, [], None
    for card in cards:
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif keyword == ".control":
            current = current or ("__control__", [], [])
        elif keyword == ".endc":
            current = None if current and current[0] == "__control__" else current
        elif current is not None:
            if current[0] != "__control__":
                current[2].append(card)
        elif not keyword.startswith("."):
            top.append(card)
    if current is not None and current[0] != "__control__":
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subckts, top


def _expand(cards, prefix, mapping, subckts, devices, passives):
    for card in cards:
        words = [word for word in card.split() if "=" not in word]
        if not words or words[0][0].lower() != "x":
            continue
        name, model, nets = words[0].lower(), words[-1].lower(), [word.lower() for word in words[1:-1]]
        flat = [net if net in GLOBAL_NETS else mapping.get(net, prefix + net) for net in nets]
        path = prefix + name
        if model in KIT_DEVICES:
            terminals = KIT_DEVICES[model]
            if len(flat) != len(terminals):
                raise NetlistError(f"{path}: {model} with {len(flat)} nets")
            devices.append(Device(path, model, dict(zip(terminals, flat))))
        elif model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(flat):
                raise NetlistError(f"{path}: {model} takes {len(ports)} ports, given {len(flat)}")
            _expand(body, path + ".", dict(zip(ports, flat)), subckts, devices, passives)
        elif model in KIT_PASSIVES:
            if passives:
                devices.append(Device(path, model, {str(index): net for index, net in enumerate(flat, 1)}))
        else:
            raise NetlistError(f"{path}: {model} is neither a subcircuit of the deck nor a kit device")


def devices(deck, roots=(), passives=False):
    """Every kit transistor below the deck's top level, with flat net names.

    With passives, the kit's resistors and capacitors come too, their nets
    keyed by position ("1", "2", ...).
    """
    subckts, top = _split(_cards(deck, [Path(root) for root in roots], set()))
    found = []
    _expand(top, "", {}, subckts, found, passives)
    return found


def voltage(values, net):
    """A node voltage from an operating-point plot, 0 for ground."""
    if net in GLOBAL_NETS:
        return 0.0
    key = f"v({net})"
    if key in values:
        return values[key]
    if net in values:
        return values[net]
    raise NetlistError(f"no voltage for net {net}")

