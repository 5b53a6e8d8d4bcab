# ----------------------------------------------------------------------------
# plots.py  Datasheet curves from bench output
# ----------------------------------------------------------------------------
"""Plot the gain law that benches/law.sp writes."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .measure import gain_db, table  # noqa: E402


def law(folder, target):
    rows = table(Path(folder) / "law.txt", 4)       # temp range vctrl magnitude
    figure, axis = plt.subplots(figsize=(6, 4), dpi=90)
    styles = {-20.0: "b", 27.0: "k", 120.0: "r"}
    for temp in sorted({row[0] for row in rows}):
        for span, line in ((0.0, "-"), (1.0, "--")):
            points = sorted((row[2], gain_db(row[3])) for row in rows if row[0] == temp and row[1] == span)
            label = f"{temp:.0f} C, {'fine' if span else 'wide'}"
            axis.plot([p[0] for p in points], [p[1] for p in points], styles.get(temp, "g") + line, label=label)
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("Gain at 1550 MHz (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    if len(argv) != 4 or argv[1] != "law":
        print("usage: python -m humsteer.plots law FOLDER TARGET.png", file=sys.stderr)
        return 2
    law(argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
