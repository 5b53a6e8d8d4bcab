# ----------------------------------------------------------------------------
# loopbench.py  Loop gains of the chain's feedback loops
# ----------------------------------------------------------------------------
"""Command bench for the loop figures, run by signoff at each corner.

Each loop is opened at one device terminal inside its cell, in a copy of the
netlist that signoff simulates, by Middlebrook's double injection: a series
voltage source and a shunt current source at the break, each driven in its own
AC run. The loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2), which holds whatever
the impedances on either side of the break.
"""

import os
import sys
from pathlib import Path

from . import measure, spice

ROOT = Path(__file__).resolve().parent.parent

# name, cell, instance, terminal position (from 1), net, control settings
#
# Each break is the input of a single device (never one unit of a bank), on a
# net that every path of its loop crosses and that no local loop uses. The
# stage-bias loop runs at one setting: VCTRL only moves base current between
# the pairs of each stage, and three settings agreed within 0.05 degrees at tt.
LOOPS = [
    ("loop_ref", "ref_current", "XMA", 2, "RS", [1.2]),
    ("loop_base_hi", "steering", "XMSH", 2, "GH", [0.2, 1.2, 2.2]),
    ("loop_base_lo", "steering", "XMSL", 2, "GL", [0.2, 1.2, 2.2]),
    ("loop_squarer", "squarer", "XMPF", 2, "IREF", [1.2]),
    ("loop_bias", "stage_bias", "XQS", 2, "B", [1.2]),
]
INSTANCES = {
    "ref_current": "xdut.xref",
    "steering":    "xdut.xsteer",
    "squarer":     "xdut.xsq",
    "stage_bias":  "xdut.xvb",
}


class LoopError(RuntimeError):
    """A loop that can't be opened or simulated."""


def _connection(words):
    """Nets and model of an instance card, without its parameters or comment."""
    connection = []
    for word in words[1:]:
        if word.startswith(";"):
            break
        if "=" not in word:
            connection.append(word.lower())
    return connection


def opened(netlist, cell, instance, position, net):
    """The netlist with the loop opened at one instance terminal.

    An instance with a parallel twin in the cell (one unit of a bank) is
    refused, because the twin would carry the loop past the break.
    """
    cards, inside, done, result = spice.cards(netlist), False, False, []
    body, target = [], None
    for card in cards:
        words = card.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() == cell.lower():
            inside = True
        elif inside and keyword == instance.lower():
            if len(words) <= position or words[position].lower() != net.lower():
                found = words[position] if len(words) > position else "nothing"
                raise LoopError(f"{cell}.{instance} has {found} at terminal {position}, not {net}")
            target = _connection(words)
            words[position] = f"{net}_lgx"
            card = " ".join(words)
            done = True
        elif inside and keyword.startswith("x"):
            body.append((words[0], _connection(words)))
        elif inside and keyword == ".ends":
            result += [f"VLGINJ {net} {net}_lgx dc 0 ac 0", f"ILGINJ 0 {net} dc 0 ac 0"]
            inside = False
        result.append(card)
    if not done:
        raise LoopError(f"no instance {instance} in cell {cell}")
    twins = [name for name, connection in body if connection == target]
    if twins:
        raise LoopError(f"{cell}.{instance} is one unit of a bank with {', '.join(twins)}, so the loop is not opened")
    return "\n".join(result) + "\n"


def _ports(text, cell):
    """Port names of a subcircuit, and its body's instance cards, from netlist text."""
    ports, body, inside = None, [], False
    for card in spice.cards(text):
        words = card.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() == cell.lower():
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
        elif inside and keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            body.append(words)
    if ports is None:
        raise LoopError(f"no cell {cell} in the netlist")
    return ports, body


def flat_net(netlist, top, cell, net, top_cell="humsteer"):
    """Flat name of a net of the cell placed at INSTANCES[cell] in the top cell.

    A port of the cell takes the name of the top cell's net that it is wired
    to, which must itself be internal to the top cell.
    """
    path = INSTANCES[cell]
    ports, _ = _ports(netlist, cell)
    if net.lower() not in ports:
        return f"{path}.{net}".lower()
    parent, instance = path.rsplit(".", 1)
    top_ports, body = _ports(top, top_cell)
    for words in body:
        if words[0].lower() == instance:
            wired = _connection(words)[ports.index(net.lower())]
            if wired in top_ports:
                raise LoopError(f"{cell}.{net} is wired to the top cell's port {wired}")
            return f"{parent}.{wired}"
    raise LoopError(f"the top cell has no instance {instance} of {cell}")


def suffixes(settings):
    """File-name suffix of each control setting: none for a single setting."""
    return [f"{index}" if len(settings) > 1 else "" for index in range(len(settings))]


def deck(name, cell, net, near, settings, netlist_path, header_path):
    path = INSTANCES[cell]
    source = f"v.{path}.vlginj"
    current = f"i.{path}.ilginj"
    far = f"{path}.{net}_lgx".lower()
    lines = [f"* Humsteer loop bench {name}",
             f".include {header_path}",
             f".include {netlist_path}",
             f".include {ROOT}/benches/parts/fixture.sp",
             f".include {ROOT}/benches/parts/controls.sp",
             "VCC  vcc 0 {vdd}",
             "VSIG sig 0 dc 0 ac 0",
             ".control",
             "set filetype=ascii"]
    for suffix, vctrl in zip(suffixes(settings), settings):
        lines += [f"alter VCTRLS dc = {vctrl}",
                  f"alter @{source}[acmag] = 1",
                  f"alter @{current}[acmag] = 0",
                  "ac dec 20 1e3 1e11",
                  f"let near = v({near})",
                  f"let far = v({far})",
                  f"write {name}{suffix}_v.raw near far",
                  f"alter @{source}[acmag] = 0",
                  f"alter @{current}[acmag] = 1",
                  "ac dec 20 1e3 1e11",
                  f"let probe = i({source})",
                  f"write {name}{suffix}_i.raw probe"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def written(name, settings):
    """The raw files that the deck of one loop writes."""
    return [f"{name}{suffix}_{run}.raw" for suffix in suffixes(settings) for run in ("v", "i")]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        top = (ROOT / "circuits" / "humsteer.sp").read_text()
    except KeyError as missing:
        print(f"error: loop bench needs {missing}", file=sys.stderr)
        return 1
    for name, cell, instance, position, net, settings in LOOPS:
        try:
            cells = folder / f"{name}.cells.spice"
            cells.write_text(opened(netlist, cell, instance, position, net))
            near = flat_net(netlist, top, cell, net)
        except LoopError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        try:
            spice.run(folder, name, deck(name, cell, net, near, settings, cells, header), written(name, settings))
        except spice.DeckError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    counts = {}
    for name, _, _, _, _, settings in LOOPS:
        family = name.split("_")[1]
        counts[family] = counts.get(family, 0) + len(settings)
    return measure.main(["loop", "--dir", str(folder), "--loops", *(f"{family}:{count}" for family, count in counts.items())])


if __name__ == "__main__":
    sys.exit(main())
