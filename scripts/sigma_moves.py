#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sigma_moves.py  One-sigma moves of device groups on the drift bench
# ----------------------------------------------------------------------------
"""Move one device group at a time by one sigma of the kit's mismatch.

The input is the folder of a nominal drift run at tt, as ``signoff sim
signoff/humsteer.toml drift --corner tt --samples 0`` leaves it. Each move
edits a copy of that run's netlist and runs ngspice and the drift post on it.

An npn13G2 group of n instances moves its area by 10%/sqrt(n) an instance, a
MOS group its threshold by the kit's delvto sigma over sqrt(n) (as a source in
series with each gate, in the direction of less drive), and a resistor group
its length by its sigma over sqrt(n).

usage: scripts/sigma_moves.py RUN_FOLDER OUT_FOLDER [--jobs 2] [--only GROUP ...]
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

# Resistor sigma of one instance, from 200 draws of res_typ_mismatch each
RESISTOR_SIGMA = {
    ("rsil", 0.5, 1098): 0.00080, ("rsil", 0.5, 142): 0.00221, ("rsil", 0.5, 136.9): 0.00225,
    ("rsil", 0.5, 138.4): 0.00224, ("rsil", 0.5, 1584): 0.00067, ("rsil", 0.5, 1108.8): 0.00080,
    ("rsil", 1, 537): 0.00069, ("rsil", 1, 286): 0.00099, ("rppd", 1, 307): 0.00105,
}
NMOS_VT = 7e-3      # V um, sg13g2_hv_nmos_delvto_mm
PMOS_VT = 4.5e-3    # V um, sg13g2_hv_pmos_delvto_mm
HBT_AREA = 0.1      # agauss(1, 0.1) per npn13G2 instance
FIGURES = ("drift_db", "spread_1v0_db", "spread_1v4_db")

# label, cell, instance pattern, stage instance that gets its own copy of the cell
GROUPS = [
    ("ptat XQ1 bank", "ptat_core", r"XQ1_\d+", None),
    ("ptat XQ8 bank", "ptat_core", r"XQ8_\d+", None),
    ("ptat R1", "ptat_core", r"XR1", None),
    ("ptat mirror diode XMPD", "ptat_core", r"XMPD\d", None),
    ("ptat mirror XMPB", "ptat_core", r"XMPB\d", None),
    ("ptat output XMSQ", "ptat_core", r"XMSQ\d", None),
    ("ptat output XMST", "ptat_core", r"XMST\d", None),
    ("squarer XQ1 bank", "squarer", r"XQ1_\d+", None),
    ("squarer XQ2 bank", "squarer", r"XQ2_\d+", None),
    ("squarer XQ3 bank", "squarer", r"XQ3_\d+", None),
    ("squarer XQ4 bank", "squarer", r"XQ4_\d+", None),
    ("squarer sink XMNO", "squarer", r"XMNO\d", None),
    ("squarer output XMNS", "squarer", r"XMNS\d", None),
    ("RR", "ref_current", r"XRR\d", None),
    ("reference amplifier XMA", "ref_current", r"XMA", None),
    ("reference copy XCOPY", "ref_current", r"XCOPY", None),
    ("divider string", "ctrl_divider", r"XRS\d+", None),
    ("divider XRDN", "ctrl_divider", r"XRDN", None),
    ("control pair XQP side", "ctrl_pair", r"XQP\d+", None),
    ("control pair XQN side", "ctrl_pair", r"XQN\d+", None),
    ("control load XRCP", "ctrl_pair", r"XRCP", None),
    ("control load XRCN", "ctrl_pair", r"XRCN", None),
    ("control follower XQFP", "ctrl_pair", r"XQFP\d", None),
    ("control follower XQFN", "ctrl_pair", r"XQFN\d", None),
    ("control cascode XMCP", "ctrl_pair", r"XMCP", None),
    ("steering XQSP side", "steering", r"XQSP\d+", None),
    ("steering XQSN side", "steering", r"XQSN\d+", None),
    ("share mirror XMPH", "steering", r"XMPH", None),
    ("share mirror XMOH", "steering", r"XMOH", None),
    ("share mirror XMPL", "steering", r"XMPL", None),
    ("share mirror XMOL", "steering", r"XMOL", None),
    ("reference pair XQRH side", "steering", r"XQRH\d", None),
    ("reference pair XQRL side", "steering", r"XQRL\d", None),
    ("IPST mirror diode XMD", "steering", r"XMD", None),
    ("IPST mirror outputs XMT", "steering", r"XMT\d+", None),
    ("stage bias diode XMD", "stage_bias", r"XMD", None),
    ("stage 1 hi tail", "input_stage", r"X11|X12", None),
    ("stage 1 lo tail P", "input_stage", r"XQTLP", None),
    ("stage 1 lo tail N", "input_stage", r"XQTLN", None),
    ("stage 2 hi tail", "gain_stage", r"XQTH\d", "XS2"),
    ("stage 2 lo tail P", "gain_stage", r"XQTLP", "XS2"),
    ("stage 3 hi tail", "gain_stage", r"XQTH\d", "XS3"),
    ("stage 3 lo tail P", "gain_stage", r"XQTLP", "XS3"),
]


# ----------------------------------------------------------------------------
# Netlist edits
# ----------------------------------------------------------------------------
def hbt_library(folder):
    """The kit's typical HBT library with an area offset darea on npn13G2."""
    corner = (MODELS / "cornerHBT.lib").read_text()
    section = re.search(r"^\.LIB hbt_typ\n.*?^\.ENDL hbt_typ", corner, re.M | re.S).group(0)
    model = (MODELS / "sg13g2_hbt_mod.lib").read_text()
    model, count = re.subn(r"(\.subckt npn13G2 c b e bn\s*\n\.param Nx=1 dtemp=0)(.*?)"
                           r"(Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1)",
                           r"\1 darea=0\2\3 area={1+darea}", model, count=1, flags=re.S)
    if count != 1:
        raise SystemExit("npn13G2 not found in the kit's HBT model")
    (folder / "hbt_moves_mod.lib").write_text(model)
    (folder / "hbt_moves.lib").write_text(section.replace("sg13g2_hbt_mod.lib",
                                                          str(folder / "hbt_moves_mod.lib")) + "\n")
    return folder / "hbt_moves.lib"


def cell_spans(lines):
    spans, name = {}, None
    for index, line in enumerate(lines):
        low = line.lower()
        if low.startswith(".subckt"):
            name, start = line.split()[1], index
        elif low.startswith(".ends") and name:
            spans[name] = (start, index)
            name = None
    return spans


def number(line, key):
    match = re.search(rf"\b{key}=([0-9.eE+-]+)u", line)
    return float(match.group(1)) if match else None


def move(lines, start, end, pattern):
    regex = re.compile(pattern, re.I)
    hits = [i for i in range(start + 1, end) if lines[i].split() and regex.fullmatch(lines[i].split()[0])]
    if not hits:
        raise SystemExit(f"no instance matches {pattern}")
    count, sources, text = len(hits), [], ""
    for i in hits:
        words = lines[i].split(";")[0].split()
        model = next(w.lower() for w in words[1:] if w.lower() in
                     ("npn13g2", "sg13_hv_nmos", "sg13_hv_pmos", "rsil", "rppd"))
        if model == "npn13g2":
            delta = HBT_AREA / math.sqrt(count)
            lines[i] = " ".join(words) + f" darea={delta:.6g}"
            text = f"area +{100 * delta:.2f}% on {count}"
        elif model.startswith("sg13_hv"):
            unit = NMOS_VT if model == "sg13_hv_nmos" else PMOS_VT
            sigma = unit / math.sqrt(number(lines[i], "w") * number(lines[i], "l") * count)
            node = f"gate_{words[0]}"
            sources.append(f"VMOVE_{words[0]} {node} {words[2]} dc "
                           f"{-sigma if model == 'sg13_hv_nmos' else sigma:.6g}")
            words[2] = node
            lines[i] = " ".join(words)
            text = f"VT {1e3 * sigma:.2f} mV on {count}"
        else:
            width, length = number(lines[i], "w"), number(lines[i], "l")
            sigma = RESISTOR_SIGMA[(model, width, length)] / math.sqrt(count)
            lines[i] = re.sub(r"\bl=[0-9.eE+-]+u", f"l={length * (1 + sigma):.6f}u", " ".join(words))
            text = f"R +{100 * sigma:.3f}% on {count}"
    lines[end:end] = sources
    return text


def make_case(base, folder, library, group):
    _, cell, pattern, stage = group
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(base.parents[2] / "spice" / ".spiceinit", folder / ".spiceinit")
    deck = (base / "run.sp").read_text()
    deck = re.sub(r"^\.lib \S+cornerHBT\.lib \S+", f".lib {library} hbt_typ", deck, flags=re.M)
    lines = (base / "cells.spice").read_text().split("\n")
    if stage:
        start, end = cell_spans(lines)[cell]
        copy = f"{cell}_{stage.lower()}"
        clone = lines[start:end + 1]
        clone[0] = clone[0].replace(cell, copy, 1)
        lines += clone
        deck, count = re.subn(rf"^({stage}\s.*\s){cell}\s*$", rf"\g<1>{copy}", deck, flags=re.M | re.I)
        if count != 1:
            raise SystemExit(f"{stage} is not an instance of {cell}")
        cell = copy
    start, end = cell_spans(lines)[cell]
    text = move(lines, start, end, pattern) if pattern else "none"
    (folder / "cells.spice").write_text("\n".join(lines))
    (folder / "run.sp").write_text(deck)
    return text


def run_case(folder):
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    post = subprocess.run([sys.executable, "-m", "humsteer.measure", "drift", "--dir", str(folder)],
                          capture_output=True, text=True, cwd=ROOT)
    found = dict(re.findall(r"(\w+) = ([-0-9.eE+]+)", post.stdout))
    return [float(found[name]) if name in found else None for name in FIGURES]


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(prog="sigma_moves")
    parser.add_argument("base", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    library = hbt_library(args.out.resolve())
    groups = [("nominal", "ptat_core", None, None)]
    groups += [g for g in GROUPS if not args.only or g[0] in args.only]

    def work(group):
        folder = args.out / re.sub(r"\W+", "_", group[0]).strip("_")
        text = make_case(args.base, folder, library, group)
        return group[0], text, run_case(folder)

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(work, groups))
    nominal = results[0][2]
    print(f"{'group':28s} {'move':24s} " + " ".join(f"{name:>14s}" for name in FIGURES))
    for label, text, figures in results:
        shown = [f"{'failed':>14s}" if value is None else
                 (f"{value:14.3f}" if label == "nominal" else f"{value - base:+14.3f}")
                 for value, base in zip(figures, nominal)]
        print(f"{label:28s} {text:24s} " + " ".join(shown), flush=True)


if __name__ == "__main__":
    main()
