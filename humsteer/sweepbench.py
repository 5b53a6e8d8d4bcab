# ----------------------------------------------------------------------------
# sweepbench.py  Fine span and drift over temperature, at corners and samples
# ----------------------------------------------------------------------------
"""Command benches for the fine and drift figures, run by signoff at every
corner and at every mismatch sample.

Both are plain decks in benches/, read here with the run's header and
netlist. Each point of either is an operating point of the whole chain,
found from scratch by gmin stepping. At a corner the decks run in full: the
fine law at 41 controls, and the gain at VCTRL 1.0, 1.2 and 1.4 V at six
temperatures. At a mismatch sample the rows read only the fine span (the gain
at the two ends of the control range) and the spread at mid control, so the
decks run only those points there: 2 operating points in place of 41, and 6
in place of 18. A run is a mismatch sample when its header loads one of the
kit's mismatch sections.
"""

import re
import sys

from . import measure, spice

ROOT = spice.ROOT

# bench: (deck card set at a mismatch sample, the card there, measure's option there)
BENCHES = {
    "fine": (r"^\.param fine_steps\s*=\s*40\s*$", ".param fine_steps = 1", "--span-only"),
    "drift": (r"^\.param drift_controls\s*=\s*3\s*$", ".param drift_controls = 1", "--mid-only"),
}
MISMATCH = re.compile(r"^\.lib\s+\S+\s+\w+_mismatch\s*$", re.I | re.M)


def is_sample(header_text):
    """True where the run's header loads a mismatch section of the kit."""
    return bool(MISMATCH.search(header_text))


def sample_deck(text, card, replacement):
    """The deck with its point-count card set for a mismatch sample; the card must be there once."""
    found = re.subn(card, replacement, text, flags=re.M)
    if found[1] != 1:
        raise spice.DeckError(f"deck holds {found[1]} cards matching {card!r}, not one")
    return found[0]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m humsteer.sweepbench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    card, replacement, option = BENCHES[bench]
    try:
        folder, header, netlist, _ = spice.environment(bench)
        text = spice.expanded((ROOT / "benches" / f"{bench}.sp").read_text())
        sample = is_sample(header.read_text())
        if sample:
            text = sample_deck(text, card, replacement)
        spice.run(folder, bench, spice.placed(text, header, netlist), [f"{bench}.txt"])
    except (spice.DeckError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return measure.main([bench, "--dir", str(folder)] + ([option] if sample else []))


if __name__ == "__main__":
    sys.exit(main())
