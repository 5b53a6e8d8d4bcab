# ----------------------------------------------------------------------------
# plots.py  Datasheet curves from the runs' own output
# ----------------------------------------------------------------------------
"""Draw the datasheet's curves as PNGs from the run folders of the benches.

A plot whose run folder or file is missing, cut short or garbled fails with
a message and a non-zero exit, and the PNG that was there before is kept.
"""

import argparse
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import zipfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from . import raw  # noqa: E402
from .measure import (MeasureError, available_amplitude, compression_point,  # noqa: E402
                      fundamental, gain_db, table)

CORNER        = "tt"
NOISE_CORNER  = "slow_hot"      # a corner of the noise figure row, where CI runs the noise bench
DPI           = 90
COLOURS       = 64
MAX_BYTES     = 60_000
TONE_HZ       = 1.55e9
TONE_CYCLES   = 4
NOISE_HZ      = 2.15e9
SNAPSHOT      = Path(__file__).resolve().parents[1] / "layout" / "snapshot.py"
SNAPSHOT_SIZE = (960, 600)
FOOTER_PX     = 18


class PlotError(ValueError):
    """A plot that can't be drawn from what the runs wrote."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def bench_folder(run, bench, corner=CORNER):
    if run is None:
        raise PlotError(f"no run folder given for the {bench} bench")
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder (bench {bench} at {corner})")
    return folder


def series(record, key, where, length=None):
    """A list of finite numbers from a model record."""
    if key not in record:
        raise PlotError(f"{where}: no {key!r}")
    try:
        values = np.asarray(record[key], dtype=float)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: {key!r} is not a list of numbers") from None
    if values.ndim != 1 or values.size < 2:
        raise PlotError(f"{where}: {key!r} holds {values.size} values, fewer than two")
    if not np.all(np.isfinite(values)):
        raise PlotError(f"{where}: {key!r} holds a value that is not finite")
    if length is not None and values.size != length:
        raise PlotError(f"{where}: {key!r} holds {values.size} values where {length} were expected")
    return values


def number(record, key, where):
    value = record.get(key) if isinstance(record, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{where}: {key!r} is not a number")
    return float(value)


def model_record(run, part, corner=CORNER):
    path = bench_folder(run, "model", corner) / "model.json"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PlotError(f"{path}: unreadable ({error})") from None
    if not isinstance(record, dict) or not isinstance(record.get(part), dict):
        raise PlotError(f"{path}: no {part!r} record")
    return record[part], f"{path} {part}"


def spectrum(run, name):
    path = bench_folder(run, "model") / "spectra.npz"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        with np.load(path) as arrays:
            found = {key: np.asarray(arrays[key], dtype=float) for key in (f"{name}_hz", f"{name}_dbc")}
    except KeyError as error:
        raise PlotError(f"{path}: no array {error}") from None
    except (OSError, ValueError, zipfile.BadZipFile) as error:
        raise PlotError(f"{path}: unreadable ({error})") from None
    return series(found, f"{name}_hz", path), series(found, f"{name}_dbc", path, len(found[f"{name}_hz"]))


def window(frequencies, levels, low, high, where):
    inside = (frequencies >= low) & (frequencies <= high)
    if inside.sum() < 2:
        raise PlotError(f"{where}: fewer than two bins between {low / 1e6:g} and {high / 1e6:g} MHz")
    return frequencies[inside], levels[inside]


def transistor_nf(run, corner=CORNER):
    """The nf_db that the noise deck echoes into its log."""
    path = bench_folder(run, "noise", corner) / "run.log"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = re.findall(r"^nf_db = (\S+)\s*$", path.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines of nf_db where one was expected")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{path}: nf_db {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: nf_db is {value}")
    return value


def sweep(path):
    """Frequencies and gains in dB of one AC raw file of the gain bench."""
    plot = raw.only(path)
    if len(plot) < 2:
        raise PlotError(f"{path}: {len(plot)} frequencies, fewer than two")
    return [value.real for value in plot["frequency"]], [gain_db(abs(value)) for value in plot["vout"]]


def compression_sweep(folder):
    """Input levels and gains of the compression bench, read as the bench's own extractor reads them."""
    levels, gains = [], []
    for index, level in table(folder / "levels.txt", 2):
        plot = raw.only(folder / f"comp{int(index)}.raw")
        times = [value.real for value in plot["time"]]
        amplitude = fundamental(times, plot["vout"], TONE_HZ, TONE_CYCLES)
        levels.append(level)
        gains.append(gain_db_of_tone(amplitude, level))
    return levels, gains


def gain_db_of_tone(amplitude, level):
    if not amplitude > 0:
        raise PlotError(f"no tone at the output at {level:g} dBm")
    return 20 * math.log10(amplitude / available_amplitude(level))


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def footer(figure, text):
    figure.text(0.01, 0.008, f"generated by make plots from {text}", fontsize=6, color="grey",
                ha="left", va="bottom")


def save(figure, target):
    """Write the figure as a PNG of few colours, and refuse one over MAX_BYTES."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(COLOURS)
    target = Path(target)
    partial = target.with_name(target.name + ".partial")
    image.save(partial, format="PNG", optimize=True)
    size = partial.stat().st_size
    if size > MAX_BYTES:
        partial.unlink()
        raise PlotError(f"{target}: {size} bytes, over the {MAX_BYTES} allowed")
    os.replace(partial, target)
    return size


def axes_grid(axis):
    axis.grid(True, alpha=0.3)


def finish(figure, axis, title, source, target):
    """Title, grid, legend and footer of a one-panel plot, then save it."""
    axis.set_title(title, fontsize=9)
    axes_grid(axis)
    axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, source)
    return save(figure, target)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def law(folders, target, source):
    """The law of one or more runs of the law bench, each at one temperature."""
    rows = [row for folder in folders for row in table(Path(folder) / "law.txt", 4)]   # temp range vctrl magnitude
    figure, axis = plt.subplots(figsize=(6, 4))
    styles = {-20.0: "b", 27.0: "k", 120.0: "r"}
    for temp in sorted({row[0] for row in rows}):
        for span, line in ((0.0, "-"), (1.0, "--")):
            points = sorted((row[2], gain_db(row[3])) for row in rows if row[0] == temp and row[1] == span)
            if not points:
                raise PlotError(f"{source}: no {'fine' if span else 'wide'} law at {temp:g} C")
            label = f"{temp:.0f} C, {'fine' if span else 'wide'}"
            axis.plot([p[0] for p in points], [p[1] for p in points], styles.get(temp, "g") + line, label=label)
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("Gain at 1550 MHz (dB)")
    axes_grid(axis)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, source)
    return save(figure, target)


def code_law(folders, target, source):
    """Gain against code of one or more runs of the code bench, each at one temperature."""
    figure, (gains, steps) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    styles = {-20.0: "b", 27.0: "k", 120.0: "r"}
    drawn = 0
    for folder in folders:
        rows = table(Path(folder) / "code.txt", 3)[:64]      # temp code magnitude
        if [int(row[1]) for row in rows] != list(range(64)):
            raise PlotError(f"{folder}: code sweep is not codes 0 to 63")
        temp = rows[0][0]
        curve = [gain_db(row[2]) for row in rows]
        label = f"{temp:.0f} C"
        gains.plot(range(64), curve, styles.get(temp, "g") + "-", label=label)
        steps.plot(range(1, 64), np.diff(curve), styles.get(temp, "g") + ".-", label=label, markersize=3)
        drawn += 1
    if not drawn:
        raise PlotError(f"{source}: no code sweep")
    gains.set_ylabel("Gain at 1550 MHz (dB)")
    steps.set_ylabel("Step (dB)")
    steps.set_xlabel("Code")
    for axis in (gains, steps):
        axes_grid(axis)
    gains.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, source)
    return save(figure, target)


def gain_frequency(run, target):
    folder = bench_folder(run, "gain")
    figure, axis = plt.subplots(figsize=(6, 4))
    for name, vctrl, style in (("gain_max.raw", 2.2, "k-o"), ("gain_min.raw", 0.2, "b-s")):
        frequencies, gains = sweep(folder / name)
        axis.plot([f / 1e6 for f in frequencies], gains, style, markersize=3, label=f"VCTRL {vctrl} V")
    for limit in (26, -14):
        axis.axhline(limit, color="r", linestyle=":", linewidth=1)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Gain (dB)")
    return finish(figure, axis, "Gain over the band, wide span, against its limits (transistors)",
                  f"{run}, bench gain, corner {CORNER}", target)


def compression(run, target):
    levels, gains = compression_sweep(bench_folder(run, "compression"))
    p1db = compression_point(levels, gains)
    record, where = model_record(run, "compression")
    model_levels = series(record, "input_dbm", where)
    model_gains = series(record, "gain_db", where, model_levels.size)

    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(levels, gains, "ko", markersize=4, label="transistors")
    axis.plot(model_levels, model_gains, "r-", label="model")
    axis.axvline(p1db, color="grey", linestyle=":", linewidth=1)
    axis.annotate(f"P1dB {p1db:+.1f} dBm", (p1db, max(gains)), fontsize=7, xytext=(4, -10),
                  textcoords="offset points")
    axis.set_xlabel("Available input power (dBm)")
    axis.set_ylabel("Gain at 1550 MHz (dB)")
    return finish(figure, axis, "Compression at minimum gain, VCTRL 0.2 V",
                  f"{run}, benches compression and model, corner {CORNER}", target)


def noise_gain(run, target):
    record, where = model_record(run, "noise", NOISE_CORNER)
    gains = series(record, "gain_db", where)
    figures = series(record, "nf_db", where, gains.size)
    nf = transistor_nf(run, NOISE_CORNER)
    frequencies, top = sweep(bench_folder(run, "gain", NOISE_CORNER) / "gain_max.raw")
    nearest = min(range(len(frequencies)), key=lambda index: abs(frequencies[index] - NOISE_HZ))
    if abs(frequencies[nearest] - NOISE_HZ) > 1e6:
        raise PlotError(f"gain_max.raw has no point at {NOISE_HZ / 1e6:g} MHz")

    figure, axis = plt.subplots(figsize=(6, 4))
    order = np.argsort(gains)
    axis.plot(gains[order], figures[order], "r-", label="model")
    axis.plot([top[nearest]], [nf], "ko", label="transistors, VCTRL 2.2 V")
    axis.set_xlabel("Gain at 2150 MHz (dB)")
    axis.set_ylabel("Noise figure at 2150 MHz (dB)")
    return finish(figure, axis, "Noise figure against gain, wide span, source at 290 K",
                  f"{run}, benches noise, gain and model, corner {NOISE_CORNER}", target)


def model_agreement(run, target):
    record, where = model_record(run, "agreement")
    vctrl = series(record, "vctrl_v", where)
    model = series(record, "model_db", where, vctrl.size)
    chain = series(record, "chain_db", where, vctrl.size)
    spans = record.get("span")
    if not isinstance(spans, list) or len(spans) != vctrl.size or not set(spans) <= {"wide", "fine"}:
        raise PlotError(f"{where}: 'span' is not a list of 'wide' and 'fine' as long as 'vctrl_v'")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True,
                                         gridspec_kw={"height_ratios": (2, 1)})
    for span, colour in (("wide", "k"), ("fine", "b")):
        chosen = np.array([name == span for name in spans])
        if not chosen.any():
            raise PlotError(f"{where}: no point of the {span} span")
        order = np.argsort(vctrl[chosen])
        x = vctrl[chosen][order]
        top.plot(x, model[chosen][order], colour + "-", label=f"model, {span}")
        top.plot(x, chain[chosen][order], colour + "o", markersize=3, label=f"transistors, {span}")
        bottom.plot(x, model[chosen][order] - chain[chosen][order], colour + "-o", markersize=3)
    for limit in (-1, 1):
        bottom.axhline(limit, color="r", linestyle=":", linewidth=1)
    top.set_ylabel("Gain at 1550 MHz (dB)")
    top.set_title("Model against transistors", fontsize=9)
    top.legend(fontsize=7, ncol=2)
    bottom.set_xlabel("VCTRL (V)")
    bottom.set_ylabel("Model error (dB)")
    axes_grid(top)
    axes_grid(bottom)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, f"{run}, bench model, corner {CORNER}")
    return save(figure, target)


def drift_law(run, target):
    """Gain against temperature near mid control: the model's curves over the drift bench's points."""
    record, where = model_record(run, "drift")
    controls = series(record, "vctrl_v", where)
    frequencies = series(record, "frequency_hz", where)
    temps = series(record, "curve_temp_c", where)
    curves = np.asarray(record.get("curve_db"), dtype=float)
    if curves.shape != (controls.size, frequencies.size, temps.size):
        raise PlotError(f"{where}: 'curve_db' is not one curve for each control and frequency")
    column = int(np.argmin(np.abs(frequencies - TONE_HZ)))
    if abs(frequencies[column] - TONE_HZ) > 1:
        raise PlotError(f"{where}: no curve at {TONE_HZ / 1e6:.0f} MHz")
    rows = table(bench_folder(run, "drift") / "drift.txt", 4)      # temp vctrl frequency magnitude

    figure, axis = plt.subplots(figsize=(6, 4))
    for index, (vctrl, colour) in enumerate(zip(controls, ("b", "k", "r"))):
        # each against its own gain at 27 C, so that the drift shows apart from the gain's offset
        reference = float(np.interp(27.0, temps, curves[index, column]))
        axis.plot(temps, curves[index, column] - reference, colour + "-", label=f"model, VCTRL {vctrl:.1f} V")
        points = sorted((row[0], gain_db(row[3])) for row in rows
                        if abs(row[1] - vctrl) < 1e-6 and abs(row[2] - TONE_HZ) < 1)
        if len(points) < 2:
            raise PlotError(f"{run}: the drift bench has under two points at VCTRL {vctrl:.1f} V and 1550 MHz")
        own = float(np.interp(27.0, [p[0] for p in points], [p[1] for p in points]))
        points = [(temp, gain - own) for temp, gain in points]
        axis.plot([p[0] for p in points], [p[1] for p in points], colour + "o", markersize=4,
                  label=f"transistors, VCTRL {vctrl:.1f} V")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Gain at 1550 MHz from its own at 27 C (dB)")
    return finish(figure, axis, "Wide-span gain against temperature near mid control",
                  f"{run}, benches drift and model, corner {CORNER}", target)


def spectra(run, target):
    tones, where = model_record(run, "two_tone")
    channels, channel_where = model_record(run, "channels")
    iip3 = number(tones, "iip3_dbm", where)
    tone_dbm = number(tones, "input_dbm", where)
    tone_hz = series(tones, "tones_hz", where, 2)
    ecr = number(channels, "ecr_dbc", channel_where)
    carrier_dbm = number(channels, "input_dbm", channel_where)
    empty = number(channels, "empty_hz", channel_where)
    width = number(channels, "width_hz", channel_where)
    carriers = series(channels, "carriers_hz", channel_where)
    two_hz, two_dbc = window(*spectrum(run, "two_tone"), 940e6, 980e6, "two_tone")
    band_hz, band_dbc = window(*spectrum(run, "channels"), 900e6, 2200e6, "channels")

    figure, (left, right) = plt.subplots(2, 1, figsize=(6, 5.6))
    left.plot(two_hz / 1e6, two_dbc, "k-", linewidth=0.7)
    left.set_xlim(940, 980)
    left.set_title(f"Two tones at {tone_hz[0] / 1e6:.0f} and {tone_hz[1] / 1e6:.0f} MHz, "
                   f"{tone_dbm:g} dBm each, IIP3 {iip3:+.1f} dBm (model)", fontsize=8)
    right.plot(band_hz / 1e6, band_dbc, "k-", linewidth=0.5)
    right.axvspan((empty - width / 2) / 1e6, (empty + width / 2) / 1e6, color="r", alpha=0.2, linewidth=0)
    right.set_xlim(900, 2200)
    right.set_title(f"{carriers.size} carriers at {carrier_dbm:g} dBm, {empty / 1e6:.0f} MHz empty, "
                    f"empty-channel ratio {ecr:.1f} dBc (model)", fontsize=8)
    for axis, levels in ((left, two_dbc), (right, band_dbc)):
        top = max(levels.max(), 0.0) + 5
        axis.set_ylim(max(levels.min(), top - 130) - 5, top)
        axis.set_xlabel("Frequency (MHz)")
        axis.set_ylabel("Output (dBc)")
        axes_grid(axis)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, f"{run}, bench model, corner {CORNER}, minimum gain")
    return save(figure, target)


def drawing(gds, target):
    """Snapshot of a drawn cell's GDS from KLayout, footed like the other plots."""
    gds = Path(gds)
    if not gds.is_file():
        raise PlotError(f"{gds}: no such GDS (make layout draws it)")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise PlotError("klayout is not on the PATH")
    if not os.environ.get("PDK_ROOT"):
        raise PlotError("PDK_ROOT is not set, so the kit's layer colours can't be read")
    environment = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout"))

    with tempfile.TemporaryDirectory() as scratch:
        snapshot = Path(scratch) / "snapshot.png"
        done = subprocess.run([klayout, "-zz", "-rd", f"gds={gds}", "-rd", f"png={snapshot}", "-r", str(SNAPSHOT)],
                              env=environment, capture_output=True, text=True)
        if done.returncode != 0 or not snapshot.is_file():
            raise PlotError(f"klayout gave no snapshot of {gds} (exit {done.returncode}): "
                            f"{(done.stderr or done.stdout).strip()[-300:]}")
        picture = matplotlib.image.imread(snapshot)

    # One pixel of the snapshot is one pixel of the PNG, so the drawing is not resampled.
    width, height = SNAPSHOT_SIZE
    if picture.shape[:2] != (height, width):
        raise PlotError(f"snapshot of {gds} is {picture.shape[1]} by {picture.shape[0]}, not {width} by {height}")
    figure = plt.figure(figsize=(width / DPI, (height + FOOTER_PX) / DPI))
    axis = figure.add_axes((0, FOOTER_PX / (height + FOOTER_PX), 1, height / (height + FOOTER_PX)))
    axis.imshow(picture, interpolation="nearest")
    axis.set_axis_off()
    footer(figure, f"{gds}")
    return save(figure, target)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
RUN_PLOTS = {"gain_frequency": gain_frequency, "compression": compression, "noise_gain": noise_gain,
             "model_agreement": model_agreement, "drift_law": drift_law, "spectra": spectra}
DRAWN = ["input_stage", "gain_stage"]
PLOTS = ["gain_law", "code_law", *RUN_PLOTS, *DRAWN]


def draw(name, args, target):
    if name == "gain_law":
        if args.law is None:
            raise PlotError("no run folder given for the law bench")
        folders = sorted((Path(args.law) / "spec" / "law").glob(f"{CORNER}*"))
        if not folders:
            raise PlotError(f"{args.law}: no run of the law bench at {CORNER}")
        return law(folders, target, f"{args.law}, bench law, corner {CORNER}")
    if name == "code_law":
        if args.code is None:
            raise PlotError("no run folder given for the code bench over temperature")
        folders = sorted((Path(args.code) / "spec" / "code").glob(f"{CORNER}_temp*"),
                         key=lambda folder: float(folder.name.split("_temp_")[1]))
        if not folders:
            raise PlotError(f"{args.code}: no run of the code bench at {CORNER} over temperature")
        return code_law(folders, target, f"{args.code}, bench code, corner {CORNER}")
    if name in DRAWN:
        if args.layout is None:
            raise PlotError("no layout folder given for the drawn cells")
        return drawing(Path(args.layout) / f"{name}.gds", target)
    return RUN_PLOTS[name](args.run, target)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="humsteer.plots")
    parser.add_argument("plot", choices=["all", *PLOTS])
    parser.add_argument("--run", help="folder of a signoff run or sim, holding spec/BENCH/tt")
    parser.add_argument("--law", help="folder of the law bench's run")
    parser.add_argument("--code", help="folder of the code bench's run at -20, 27 and 120 C")
    parser.add_argument("--layout", help="folder of the drawn cells' GDS files, as make layout writes them")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    args = parser.parse_args(argv)

    out = Path(args.out)
    if not out.is_dir():
        print(f"error: {out}: no such folder", file=sys.stderr)
        return 1
    failed = []
    for name in PLOTS if args.plot == "all" else [args.plot]:
        target = out / f"{name}.png"
        try:
            size = draw(name, args, target)
        except (PlotError, MeasureError, raw.RawError, OSError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"{target}: {size} bytes")
    if failed:
        print(f"error: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
