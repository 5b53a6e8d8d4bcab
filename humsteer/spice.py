# ----------------------------------------------------------------------------
# spice.py  Netlist cards and ngspice runs of the command benches
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# A singular-matrix warning on the first Newton pass is recovered by gmin
# stepping and is not a failure; an error, an abort or a missing file is.
# A < or > in a let is read as a redirection, which ngspice only reports as
# a file it can't open.
FAILED = re.compile(r"^error|fatal|timestep too small|aborted|could not be simulated|no convergence|"
                    r"no such file or directory", re.I | re.M)


class DeckError(RuntimeError):
    """A deck that ngspice did not run through."""


def environment(bench):
    """Run folder, header, netlist and temperature that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as missing:
        raise DeckError(f"{bench} bench needs {missing}") from None


def cards(text):
    """Logical lines of netlist text, continuation lines joined."""
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def cosine_sources(top, frequencies, amplitudes, phases, prefix="VSIG"):
    """SIN sources in series from node top to ground, one for each cosine."""
    nodes = [top] + [f"{top}{index}" for index in range(1, len(frequencies))] + ["0"]
    cards = []
    for index, (frequency, amplitude, phase) in enumerate(zip(frequencies, amplitudes, phases)):
        # ngspice's SIN is a sine with its phase in degrees
        degrees = (math.degrees(phase) + 90.0) % 360.0
        cards.append(f"{prefix}{index} {nodes[index]} {nodes[index + 1]} dc 0 "
                     f"sin(0 {amplitude:.15g} {frequency:.15g} 0 0 {degrees:.15g})")
    return cards


def run(folder, name, text, outputs):
    """Write NAME.sp in folder, run it on one thread and check its log and outputs."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"}).returncode
    failed = FAILED.search(log.read_text(errors="replace"))
    if failed:
        raise DeckError(f"{name} failed in ngspice ({failed.group(0)}), see {log}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise DeckError(f"{name} wrote no {', '.join(missing)}, see {log}")
    if status:
        raise DeckError(f"{name} ended with exit status {status}, see {log}")


def placed(text, header, netlist):
    """A bench deck with the run's header and netlist, its own paths made absolute."""
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        found = re.match(r"\.include\s+(\S+)", line, re.I)
        if found and not Path(found.group(1)).is_absolute():
            line = f".include {ROOT / found.group(1)}"
        body.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def expanded(text):
    """Deck text with every .include of a project part read in, so that $ROOT is replaced in it too."""
    out = []
    for line in text.splitlines():
        found = re.match(r"\.include\s+(benches/parts/\S+)", line, re.I)
        out.extend(expanded((ROOT / found.group(1)).read_text()).splitlines() if found else [line])
    return "\n".join(out)
