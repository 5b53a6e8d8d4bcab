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
import re
import subprocess
import sys
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parent.parent

# name, cell, instance, terminal position (from 1), net, control settings
LOOPS = [
    ("loop_ref", "ref_current", "XMA", 2, "RS", [1.2]),
    ("loop_base_hi", "steering", "XMSH", 2, "GH", [0.2, 1.2, 2.2]),
    ("loop_base_lo", "steering", "XMSL", 2, "GL", [0.2, 1.2, 2.2]),
]
INSTANCES = {"ref_current": "xdut.xref", "steering": "xdut.xsteer"}


class LoopError(RuntimeError):
    """A loop that can't be opened or simulated."""


def _cards(text):
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def opened(netlist, cell, instance, position, net):
    """The netlist with the loop opened at one instance terminal."""
    cards, inside, done, result = _cards(netlist), False, False, []
    for card in cards:
        words = card.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() == cell.lower():
            inside = True
        elif inside and keyword == instance.lower():
            if words[position].lower() != net.lower():
                raise LoopError(f"{cell}.{instance} has {words[position]} at terminal {position}, not {net}")
            words[position] = f"{net}_lgx"
            card = " ".join(words)
            done = True
        elif inside and keyword == ".ends":
            result += [f"VLGINJ {net} {net}_lgx dc 0 ac 0", f"ILGINJ 0 {net} dc 0 ac 0"]
            inside = False
        result.append(card)
    if not done:
        raise LoopError(f"no instance {instance} in cell {cell}")
    return "\n".join(result) + "\n"


def suffixes(settings):
    """File-name suffix of each control setting: none for a single setting."""
    return [f"{index}" if len(settings) > 1 else "" for index in range(len(settings))]


def deck(name, cell, net, settings, netlist_path, header_path):
    path = INSTANCES[cell]
    source = f"v.{path}.vlginj"
    current = f"i.{path}.ilginj"
    near, far = f"{path}.{net}".lower(), f"{path}.{net}_lgx".lower()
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
    except KeyError as missing:
        print(f"error: loop bench needs {missing}", file=sys.stderr)
        return 1
    for name, cell, instance, position, net, settings in LOOPS:
        try:
            cells = folder / f"{name}.cells.spice"
            cells.write_text(opened(netlist, cell, instance, position, net))
        except LoopError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        path = folder / f"{name}.sp"
        path.write_text(deck(name, cell, net, settings, cells, header))
        log = folder / f"{name}.log"
        with log.open("w") as handle:
            status = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        # A singular-matrix warning on the first Newton pass is recovered by gmin
        # stepping and is not a failure; an error, an abort or a missing raw is.
        failed = re.search(r"^error|fatal|timestep too small|aborted|could not be simulated", text, re.I | re.M)
        missing = [raw_name for raw_name in written(name, settings) if not (folder / raw_name).is_file()]
        if status or failed or missing:
            print(f"error: {name} failed in ngspice, see {log}", file=sys.stderr)
            return 1
    return measure.main(["loop", "--dir", str(folder), "--base-loops", "6"])


if __name__ == "__main__":
    sys.exit(main())
