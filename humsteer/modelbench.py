# ----------------------------------------------------------------------------
# modelbench.py  Block sweeps, model fit and model figures
# ----------------------------------------------------------------------------
"""Command bench for the model figures, run by signoff at each corner.

The decks run in $SIGNOFF_DIR, one after the other, on the netlist that
signoff simulates: the control path's steering voltage against VCTRL at -20,
27 and 120 C, the stages' gain in place in the chain against that steering
voltage at the same three temperatures (with noise at the corner's own), an
RF record of every stage in place at minimum gain, the transistor chain's
gain against VCTRL at 1550 MHz and over temperature, and the chain's gain
and steering voltage in the code mode at a few codes. The model is compared
with the transistors' gains, and the steering voltage at codes 0 and 63
calibrates the code law.
The steering voltage is always set through the real control path, because
operating points with the steering pair driven from sources failed at
fast_hot.
"""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, model, raw, spice

ROOT = Path(__file__).resolve().parent.parent

# the logic supply and gain-code lines of the top cell, as lines.sp names them
LINES = "dvdd dsel " + " ".join(f"th{k}" for k in range(63))

# temperatures of the control and stage sweeps and of the drift points
FIT_CELSIUS = model.FIT_CELSIUS
SPANS = ("wide", "fine")

# Control sweep at every temperature. Its 0.1 V grid holds every point of
# the stage and chain decks below, which start from its operating points.
CONTROL_START, CONTROL_STOP, CONTROL_STEP = 0.1, 2.3, 0.1

# Control points of the stage sweep, wide span. They fall between the chain's
# own points, so that the comparison is made where the stage laws were not
# swept, and they run past both ends of the control range.
STAGE_VCTRL = [round(0.1 + 0.2 * k, 2) for k in range(12)]

# the stage sweep at the two other temperatures, ends and steep middle
OTHER_VCTRL = [0.1, 0.9, 1.1, 1.3, 1.5, 2.3]

# Points up to this temperature start from nodesets of the control sweep at
# the same control, one point a deck. From scratch the chain's operating
# point takes 850 to 2300 Newton iterations of gmin stepping, and from these
# nodesets about 13, with the same gains to six digits. Above it the Newton
# iteration from the nodesets did not converge (it did at 60 C, not at 90 or
# 120 C, where it ran to NaN at every node) and fell back to gmin stepping
# at twice the cost, so hotter points solve from scratch, all in one deck.
SEEDED_MAX_C = 60.0

# the noise runs take the longest, so only four points have one
NOISE_POINTS = (0, 5, 8, 11)

# The PTAT core's VBN in its running state, from the headroom bench's
# operating points (0.707 V at 27 C, 0.59 V at 120 C, 0.77 V at -20 C), as a
# first guess for the point decks that solve from scratch
VBN_27C_V = 0.707
VBN_SLOPE_V_PER_K = -1.25e-3

# RF record at minimum gain: 12 tones drawn from a 50 MHz grid across the
# band, seeded, at -16 dBm each so that together they carry the power of the
# 30 carriers at -20 dBm. The record is one 20 ns period after 8 ns, and the
# tones are faded in over 2 ns, because a hard start rang the balun and moved
# the DC blocks for longer than the record.
RECORD_VCTRL = 0.2
RECORD_TONES = 12
RECORD_DBM = -16.0
RECORD_SEED = 1550
RECORD_GRID = [950e6 + 50e6 * k for k in range(25)]
RECORD_STEP, RECORD_SETTLE, RECORD_PERIOD, RECORD_FADE = 10e-12, 8e-9, 20e-9, 2e-9

# AC grid of the stage sweep: 60 MHz steps up to near the model's Nyquist
# frequency, so that 950, 1550 and 2150 MHz fall on it
AC_POINTS, AC_START, AC_STEP = 170, 50e6, 60e6

CHAIN_VCTRL = [round(0.2 + 0.2 * k, 2) for k in range(11)]


class BenchError(RuntimeError):
    """A deck that failed, or output that can't be read."""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def subcircuit(text, cell):
    """Cards of one subcircuit, from .subckt to .ends."""
    body, inside = [], False
    for card in spice.cards(text):
        words = card.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() == cell.lower():
            inside = True
        if inside:
            body.append(card)
            if keyword == ".ends":
                return body
    raise BenchError(f"no cell {cell} in the netlist")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def head(title, header, netlist, extra=()):
    lines = [f"* Humsteer model bench, {title}",
             f".include {header}",
             f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    # With the default 1e-12 S, the operating point at VCTRL 2.2 V at fast_hot
    # failed on the circuit with a short RE, and 1e-11 S moved no gain of the
    # chain by more than 0.003 dB (design notes 2.15).
    lines += [".option gmin=1e-11"]
    return lines


CONTROL = [".control", "set num_threads=1", "set filetype=ascii"]


def tag(celsius):
    return f"{celsius:.0f}c".replace("-", "m")


def point(kind, celsius, vctrl, span="wide"):
    """Name of one point's output, and of its deck where it has one: kind, temperature, span and VCTRL."""
    return f"{kind}_{tag(celsius)}_{span}_{vctrl:.1f}".replace(".", "v")


def control_deck(header, netlist, celsius, whole):
    """Both spans' sweeps at one temperature. The spans in whole are written
    with every node, for the nodesets of the points that start from them."""
    lines = head(f"control path at {celsius:g} C", header, netlist,
                 [ROOT / "benches/parts/fixture.sp", ROOT / "benches/parts/controls.sp"])
    lines += ["VCC  vcc 0 {vdd}",
              "VSIG sig 0 dc 0 ac 0",
              ".csparam vddc={vdd}",
              *CONTROL,
              f"option temp = {celsius:g}"]
    for span, level in zip(SPANS, ("0", "$&vddc")):
        lines += [f"alter VRANGES dc = {level}",
                  f"dc VCTRLS {CONTROL_START} {CONTROL_STOP} {CONTROL_STEP}",
                  "let vf = v(xdut.vfp) - v(xdut.vfn)",
                  f"write control_{span}_{tag(celsius)}.raw" + ("" if span in whole else " vf")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def seeds(plot, vctrl):
    """Voltages of the nets of the top cell and of its blocks at one point of a control sweep."""
    sweep = np.real(np.asarray(plot.vectors[plot.names[0].lower()]))
    index = np.flatnonzero(np.abs(sweep - vctrl) < 1e-6)
    if len(index) != 1:
        raise BenchError(f"control sweep {plot.name!r} has no single point at VCTRL {vctrl:g} V")
    found = {name: float(np.real(values[index[0]])) for name, values in plot.vectors.items()
             if name.startswith("v(xdut.") and "#" not in name and name.count(".") <= 2}
    if not found:
        raise BenchError(f"control sweep {plot.name!r} holds no nets of the top cell")
    return found


def decks(points, celsius, plots):
    """Each deck's (span, vctrl) points and nodesets, from the sweep of each span in plots."""
    if celsius <= SEEDED_MAX_C:
        return [([(span, vctrl)], seeds(plots[span], vctrl)) for span, vctrl in points]
    return [(list(points), None)]


def first_guess(celsius, seed=None):
    if seed is not None:
        return [f".nodeset {name}={value:.10g}" for name, value in sorted(seed.items())]
    # A point from scratch solves its operating point with gmin stepping, and
    # with the input stage scaled for noise the PTAT core lost its running
    # state at single points at fast_hot, with or without the short RE
    # (design notes 2.16).
    return [f".nodeset v(xdut.xptat.vbn)={VBN_27C_V + VBN_SLOPE_V_PER_K * (celsius - 27):.3f}"]


def stage_deck(header, netlist, celsius, points, noisy=(), seed=None):
    """Stage sweep at each (span, vctrl) of the wide span, with a noise run at the controls in noisy."""
    parts = [ROOT / "circuits/humsteer.sp", ROOT / "benches/parts/source.sp", ROOT / "benches/parts/mixer.sp",
             ROOT / "benches/parts/controls.sp"]
    lines = head(f"stage sweep at {celsius:g} C", header, netlist, parts)
    lines += first_guess(celsius, seed)
    lines += ["VCC  vcc 0 {vdd}",
              "VSIG sig 0 dc 0 ac 1",
              "RSRC sig src 75 noisy=0",
              "XSRC src rfp_s rfn_s rfsource",
              "VPRP rfp_s rfip dc 0",
              "VPRN rfn_s rfin dc 0",
              f"XDUT vcc 0 rfip rfin rfop rfon vctrl vref range {LINES} humsteer",
              "XMIX rfop rfon mixcc 0 mixb mixerload",
              *CONTROL,
              f"option temp = {celsius:g}"]
    for span, vctrl in points:
        lines += [f"alter VCTRLS dc = {vctrl}",
                  f"ac lin {AC_POINTS} {AC_START:g} {AC_START + (AC_POINTS - 1) * AC_STEP:g}",
                  "let vin = v(rfip) - v(rfin)",
                  "let vip = v(rfip)",
                  "let vin_n = v(rfin)",
                  "let iip = i(vprp)",
                  "let iin_n = i(vprn)",
                  "let o1 = v(xdut.o1p) - v(xdut.o1n)",
                  "let o2 = v(xdut.o2p) - v(xdut.o2n)",
                  "let mix = v(xmix.bp) - v(xmix.bn)",
                  f"write {point('stage', celsius, vctrl)}.raw vin vip vin_n iip iin_n o1 o2 mix"]
        if vctrl in noisy:
            lines += ["noise v(xmix.bp, xmix.bn) VSIG lin 1 2150e6 2150e6 1",
                      f"write {point('noise', celsius, vctrl)}.raw",
                      "destroy"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def record_tones():
    """Frequencies and phases of the RF record's tones."""
    draw = np.random.default_rng(RECORD_SEED)
    frequencies = np.sort(draw.choice(RECORD_GRID, RECORD_TONES, replace=False))
    return frequencies, draw.uniform(0, 2 * math.pi, RECORD_TONES)


def record_deck(header, netlist, celsius):
    lines = head("RF record", header, netlist, [ROOT / "benches/parts/fixture.sp", ROOT / "benches/parts/controls.sp"])
    lines += [*first_guess(celsius), "VCC  vcc 0 {vdd}"]

    # cosines as SIN sources in series, faded in
    frequencies, phases = record_tones()
    amplitudes = [2 * measure.available_amplitude(RECORD_DBM)] * RECORD_TONES
    lines += spice.cosine_sources("tones", frequencies, amplitudes, phases, prefix="VT")
    lines += [f"BFADE sig 0 v = v(tones) * (time < {RECORD_FADE:g} ? "
              f"0.5 - 0.5 * cos({math.pi:.12f} * time / {RECORD_FADE:g}) : 1)"]

    stop = RECORD_SETTLE + RECORD_PERIOD
    lines += [*CONTROL,
              f"alter VCTRLS dc = {RECORD_VCTRL}",
              "alter VRANGES dc = 0",
              "save v(rfip) v(rfin) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xmix.bp) v(xmix.bn)",
              f"tran {RECORD_STEP:g} {stop:g} {RECORD_SETTLE:g} {RECORD_STEP:g}",
              "let vin = v(rfip) - v(rfin)",
              "let o1 = v(xdut.o1p) - v(xdut.o1n)",
              "let o2 = v(xdut.o2p) - v(xdut.o2n)",
              "let mix = v(xmix.bp) - v(xmix.bn)",
              "linearize vin o1 o2 mix",
              "write record.raw vin o1 o2 mix",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_deck(header, netlist, celsius, points, agreement, seed=None):
    """The transistor chain at 950, 1550 and 2150 MHz at each (span, vctrl).

    Its gain at 1550 MHz goes to chain.txt where agreement is set, and on the
    wide span at the drift controls all three go to drift.txt.
    """
    lines = head(f"transistor chain at {celsius:g} C", header, netlist,
                 [ROOT / "benches/parts/fixture.sp", ROOT / "benches/parts/controls.sp"])
    lines += first_guess(celsius, seed)
    lines += ["VCC  vcc 0 {vdd}",
              "VSIG sig 0 dc 0 ac 1",
              ".csparam vddc={vdd}",
              *CONTROL,
              f"option temp = {celsius:g}"]
    for span, vctrl in points:
        lines += [f"alter VRANGES dc = {'$&vddc' if span == 'fine' else '0'}",
                  f"alter VCTRLS dc = {vctrl}",
                  f"ac lin {len(model.DRIFT_HZ)} {model.DRIFT_HZ[0]:g} {model.DRIFT_HZ[-1]:g}"]
        for index, frequency in enumerate(model.DRIFT_HZ):
            lines += [f"let f0 = real(frequency[{index}])",
                      f"let g0 = mag(v(xmix.bp)[{index}] - v(xmix.bn)[{index}])"]
            if agreement and frequency == 1550e6:
                lines += [f'echo "{SPANS.index(span)} {vctrl:g} $&g0" >> chain.txt']
            if span == "wide" and vctrl in model.DRIFT_VCTRL:
                lines += [f'echo "{celsius:g} {vctrl:g} $&f0 $&g0" >> drift.txt']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def vector(plot, name):
    return np.asarray(plot[name])


def read_control(folder):
    """Each temperature's sweeps {span: (vctrl, steering)}, and each sweep's plot."""
    sweeps, plots = {}, {}
    for celsius in FIT_CELSIUS:
        for span in SPANS:
            plot = raw.only(folder / f"control_{span}_{tag(celsius)}.raw")
            sweep = np.real(np.asarray(plot.vectors[plot.names[0].lower()]))
            sweeps.setdefault(celsius, {})[span] = (sweep, np.real(vector(plot, "vf")))
            plots[celsius, span] = plot
    return sweeps, plots


def noise_groups(plot):
    """Output noise power density of each group of devices, from one noise run.

    ngspice writes each device's total and then each of its generators under
    the total's name with a suffix, so only vectors with no parent are summed.
    """
    names = set(plot.vectors)
    if "onoise_spectrum" not in names:
        raise BenchError(f"{plot.name}: no onoise_spectrum")
    groups = {name: 0.0 for name in model.NOISE_GROUPS}
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if any(name[:index] in names for index, letter in enumerate(name) if letter == "_" and index > 7):
            continue
        device = name[len("onoise_"):].split(".", 1)[-1]
        groups[model.noise_group(device)] += abs(plot.vectors[name][0]) ** 2
    return groups, abs(plot.vectors["onoise_spectrum"][0]) ** 2


def read_stages(folder, celsius, controls, noise_points=()):
    frequency, responses, noise = None, [], []
    for index, vctrl in enumerate(controls):
        plot = raw.only(folder / f"{point('stage', celsius, vctrl)}.raw")
        frequency = np.real(vector(plot, "frequency"))
        if len(frequency) != AC_POINTS:
            raise BenchError(f"stage sweep at {celsius:g} C has {len(frequency)} frequencies, not {AC_POINTS}")
        responses.append({name: vector(plot, name) for name in ("vin", "vip", "vin_n", "iip", "iin_n", "o1", "o2", "mix")})
        if index not in noise_points:
            continue
        path = folder / f"{point('noise', celsius, vctrl)}.raw"
        groups, total = noise_groups(raw.only(path))
        if not math.isclose(sum(groups.values()), total, rel_tol=1e-3):
            raise BenchError(f"{path.name}: device contributions add to {sum(groups.values()):.4g}, "
                             f"not the total {total:.4g}")
        noise.append((index, groups))
    return frequency, responses, noise


def read_record(folder):
    """One period of the RF record, its last sample dropped, as the model fits it."""
    plot = raw.only(folder / "record.raw")
    times = np.real(vector(plot, "time"))
    count = int(round(RECORD_PERIOD / RECORD_STEP))
    if len(times) != count + 1 or not math.isclose(times[-1] - times[0], RECORD_PERIOD, rel_tol=1e-6):
        raise BenchError(f"record.raw has {len(times)} points over {times[-1] - times[0]:.4g} s, "
                         f"not {count + 1} over {RECORD_PERIOD:g} s")
    record = {name: np.real(vector(plot, name))[:count] for name in ("vin", "o1", "o2", "mix")}
    frequencies, _ = record_tones()
    record.update(rate=1 / RECORD_STEP, tones=frequencies, vctrl=RECORD_VCTRL, span="wide")
    return record


def read_chain(folder):
    rows = measure.table(folder / "chain.txt", 3)        # range vctrl magnitude
    spans = {0.0: "wide", 1.0: "fine"}
    points = [(spans[row[0]], row[1], measure.gain_db(row[2])) for row in rows if row[0] in spans]
    if len(points) != 2 * len(CHAIN_VCTRL):
        raise BenchError(f"chain.txt has {len(points)} points, not {2 * len(CHAIN_VCTRL)}")
    return points


def read_drift(folder):
    """The chain's gain in dB at every (temperature, VCTRL, frequency) of the drift points."""
    found = {}
    for celsius, vctrl, frequency, magnitude in measure.table(folder / "drift.txt", 4):
        key = (celsius, round(vctrl, 2), round(frequency / 1e6) * 1e6)
        if key in found:
            raise BenchError(f"drift.txt has the point {key} twice")
        found[key] = measure.gain_db(magnitude)
    expected = {(celsius, vctrl, frequency) for celsius in FIT_CELSIUS for vctrl in model.DRIFT_VCTRL
                for frequency in model.DRIFT_HZ}
    if set(found) != expected:
        raise BenchError(f"drift.txt misses {len(expected - set(found))} points and has "
                         f"{len(set(found) - expected)} others")
    return found


# ----------------------------------------------------------------------------
# Gain code
# ----------------------------------------------------------------------------
# Transistor codes of the code mode. Every point costs a whole operating point
# of the chain (6 to 8 s at tt), so every sixteenth code is taken, not every
# eighth, to keep the deck within a minute.
CHAIN_CODES = (0, 16, 32, 48, 63)

SCALE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                  "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)


def spice_value(text):
    found = SPICE_NUMBER.fullmatch(text.strip())
    if not found:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SCALE_SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def unit_widths(netlist):
    """Width of each current unit of the code DAC, in metres, from unit 0 to 62.

    A unit is the hv NMOS on its own thermometer line. An extracted DAC names
    its devices afresh and may list drain and source either way round, so
    units are found by the line at either end, and fingers on one line add up.
    """
    cards = subcircuit(netlist, "code_dac")
    ports = [word.lower() for word in cards[0].split()[2:] if "=" not in word]
    lines = [f"th{k}" for k in range(model.CODES - 1)]
    if not set(lines) <= set(ports):
        raise BenchError("code_dac has not the ports TH0 to TH62")
    widths = dict.fromkeys(lines, 0.0)
    for card in cards[1:-1]:
        words = re.split(r";|\s\$\s", card)[0].split()
        if len(words) < 6 or words[0][0].lower() != "x":
            continue
        nets = [word.lower() for word in words[1:] if "=" not in word]
        if nets[-1] != "sg13_hv_nmos":
            continue
        values = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
        for line in {nets[0], nets[2]} & set(lines):
            if "w" not in values:
                raise BenchError(f"code_dac unit {words[0]} on {line.upper()} has no width")
            widths[line] += spice_value(values["w"]) * spice_value(values.get("m", "1"))
    missing = [line.upper() for line in lines if not widths[line] > 0]
    if missing:
        raise BenchError(f"code_dac has {len(lines) - len(missing)} of its {len(lines)} current units: "
                         f"none on {', '.join(missing)}")
    return [widths[line] for line in lines]


def code_deck(header, netlist, celsius):
    lines = head("gain code", header, netlist,
                 [ROOT / "benches/parts/fixture.sp", ROOT / "benches/parts/controls.sp"])
    lines += [f".nodeset v(xdut.xptat.vbn)={VBN_27C_V + VBN_SLOPE_V_PER_K * (celsius - 27):.3f}"]
    lines += ["VCC  vcc 0 {vdd}",
              "VSIG sig 0 dc 0 ac 1",
              ".csparam dvddc={dvdd}",
              *CONTROL,
              # The ac analysis keeps its operating point as a plot of its
              # own, so the steering voltage of each code is read there and
              # costs no second operating point of the chain.
              "option keepopinfo",
              "save v(xdut.vfp) v(xdut.vfn) v(xmix.bp) v(xmix.bn)",
              f"compose codes values {' '.join(f'({code})' for code in CHAIN_CODES)}",
              "let j = 0",
              "let code = 0",
              "let k = 0",
              "let line = 0",
              "let vf = 0",
              "let g0 = 0",
              'echo "steering" > code_steering.txt',
              'echo "chain" > code_chain.txt',
              "",
              "* code mode; code c has lines TH0 to TH(c-1) high",
              "alter VDSEL dc = $&dvddc",
              "while j < length(codes)",
              "  let code = codes[j]",
              "  let k = 0",
              "  while k < 63",
              # ngspice reads a < in let as a redirection from a file, which
              # fails with no error and leaves every line where it was
              "    let line = (k lt code)*dvddc",
              "    alter VTH$&k dc = $&line",
              "    let k = k + 1",
              "  end",
              "  ac lin 1 1550e6 1550e6",
              "  let g0 = mag(v(xmix.bp) - v(xmix.bn))",
              '  echo "$&code $&g0" >> code_chain.txt',
              "  setplot previous",
              "  let vf = v(xdut.vfp) - v(xdut.vfn)",
              '  echo "$&code $&vf" >> code_steering.txt',
              "  setplot next",
              "  let j = j + 1",
              "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_code(folder):
    """Steering voltage and gain in dB of the chain at each of its codes, as {code: value}."""
    found = []
    for name in ("code_steering.txt", "code_chain.txt"):           # code value
        rows = measure.table(folder / name, 2)
        if [code for code, _ in rows] != list(CHAIN_CODES):
            raise BenchError(f"{name} has codes {[code for code, _ in rows]}, not {list(CHAIN_CODES)}")
        found.append({int(code): value for code, value in rows})
    steering, magnitudes = found
    if min(np.diff([steering[code] for code in CHAIN_CODES])) <= 0:
        raise BenchError(f"code_steering.txt: the steering voltage does not rise with the code, so the lines "
                         f"did not reach the DAC: {[round(steering[code], 6) for code in CHAIN_CODES]}")
    return steering, {code: measure.gain_db(magnitude) for code, magnitude in magnitudes.items()}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    try:
        folder, header, netlist_path, celsius = spice.environment("model")
        widths = unit_widths(netlist_path.read_text())

        if celsius not in FIT_CELSIUS:
            raise BenchError(f"the corner's {celsius:g} C is not one of the sweep temperatures {FIT_CELSIUS}")
        others = [other for other in FIT_CELSIUS if other != celsius]

        for other in FIT_CELSIUS:
            if other > SEEDED_MAX_C:
                whole = ()
            else:
                whole = SPANS if other == celsius else ("wide",)
            spice.run(folder, f"control_{tag(other)}", control_deck(header, netlist_path, other, whole),
                      [f"control_{span}_{tag(other)}.raw" for span in SPANS])
        sweeps, plots = read_control(folder)
        law = model.ControlLaw.over_temperature({other: model.ControlLaw.fit(sweeps[other], other)
                                                 for other in FIT_CELSIUS}, celsius)
        sweep, wide = sweeps[celsius]["wide"]

        for other in FIT_CELSIUS:
            controls = STAGE_VCTRL if other == celsius else OTHER_VCTRL
            noisy = [STAGE_VCTRL[k] for k in NOISE_POINTS] if other == celsius else []
            for points, seed in decks([("wide", vctrl) for vctrl in controls], other, {"wide": plots[other, "wide"]}):
                name = f"stage_{tag(other)}" if seed is None else point("stage", other, points[0][1])
                outputs = [f"{point(kind, other, vctrl)}.raw" for _, vctrl in points
                           for kind in ("stage", "noise") if kind == "stage" or vctrl in noisy]
                spice.run(folder, name, stage_deck(header, netlist_path, other, points, noisy, seed), outputs)
        steering = np.interp(STAGE_VCTRL, sweep, wide)
        frequency, responses, noise = read_stages(folder, celsius, STAGE_VCTRL, NOISE_POINTS)
        temperatures = {other: (np.interp(OTHER_VCTRL, *sweeps[other]["wide"]), read_stages(folder, other, OTHER_VCTRL)[1])
                        for other in others}

        spice.run(folder, "record", record_deck(header, netlist_path, celsius), ["record.raw"])
        rf_record = read_record(folder)

        (folder / "chain.txt").write_text("chain\n")
        (folder / "drift.txt").write_text("drift\n")
        for other in FIT_CELSIUS:
            if other == celsius:
                points = [(span, vctrl) for span in SPANS for vctrl in CHAIN_VCTRL]
            else:
                points = [("wide", vctrl) for vctrl in model.DRIFT_VCTRL]
            for group, seed in decks(points, other, {span: plots[other, span] for span in SPANS}):
                name = f"chain_{tag(other)}" if seed is None else point("chain", other, group[0][1], group[0][0])
                spice.run(folder, name, chain_deck(header, netlist_path, other, group, other == celsius, seed),
                          ["chain.txt", "drift.txt"])
        chain = read_chain(folder)
        drift = read_drift(folder)

        spice.run(folder, "code", code_deck(header, netlist_path, celsius), ["code_steering.txt", "code_chain.txt"])
        code_steering, code_gains = read_code(folder)

        amplifier = model.Amplifier.fit(law, steering, frequency, responses, noise, rf_record, celsius, temperatures)
        code_law = model.CodeLaw.calibrate(law, widths, code_steering)
        figures, record, spectra = model.figures(amplifier, chain, drift, (code_law, code_steering, code_gains))
    except (BenchError, spice.DeckError, model.ModelError, measure.MeasureError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    np.savez(folder / "spectra.npz", **spectra)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
