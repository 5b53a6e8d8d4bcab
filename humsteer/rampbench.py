# ----------------------------------------------------------------------------
# rampbench.py  Gain-code ramp: static law, then the logic's transient
# ----------------------------------------------------------------------------
"""Command bench for the ramp figures, run by signoff at each corner.

Icarus runs once in an ngspice process, so the transient with the logic in
d_cosim is a deck of its own, and the static law that turns its steering
voltage into gain is another. Both are plain decks in benches/, read here
with the run's header and netlist in place of signoff's own supply.
"""

import sys

from . import measure, spice

ROOT = spice.ROOT
LOGIC = ROOT / "build" / "cosim" / "gain_code_cosim.vvp"
DECKS = (("ramp_law", ["ramp_steer.txt", "ramp_law.txt"]),
         ("ramp", ["ramp_events.txt", "ramp.raw"]))


def main():
    try:
        folder, header, netlist, _ = spice.environment("ramp")
    except spice.DeckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not LOGIC.is_file():
        print(f"error: ramp bench needs {LOGIC.relative_to(ROOT)}; run make cosim", file=sys.stderr)
        return 1
    for name, outputs in DECKS:
        text = spice.expanded((ROOT / "benches" / f"{name}.sp").read_text())
        try:
            spice.run(folder, name, spice.placed(text, header, netlist), outputs)
        except spice.DeckError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return measure.main(["ramp", "--dir", str(folder)])


if __name__ == "__main__":
    sys.exit(main())
