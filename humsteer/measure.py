# ----------------------------------------------------------------------------
# measure.py  Figures of the Humsteer benches
# ----------------------------------------------------------------------------
"""Extract bench figures from what the decks write, and print them as name = number.

Run as `python3 -m humsteer.measure BENCH` after a deck, in its run folder
($SIGNOFF_DIR). Anything missing, cut short or out of range raises, so the
bench fails instead of reporting a number.
"""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

from . import netlist, raw

SOURCE_AVAILABLE_V = 0.5      # ac 1 behind 75 ohm: half the open-circuit voltage
SOURCE_OHM = 75.0
CONDUCTING_VBE_V = 0.5


class MeasureError(ValueError):
    """A figure that can't be measured from what the bench wrote."""


# ----------------------------------------------------------------------------
# Extractors
# ----------------------------------------------------------------------------
def gain_db(magnitude):
    """Voltage gain over the source's available voltage, in dB."""
    if not magnitude > 0:
        raise MeasureError(f"output magnitude {magnitude!r} has no gain in dB")
    return 20 * math.log10(magnitude / SOURCE_AVAILABLE_V)


def available_amplitude(dbm):
    """Peak voltage that an available power of dbm puts across a matched 75 ohm load."""
    return math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def lowest(values):
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    return min(values)


def highest(values):
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    return max(values)


def spread(values):
    return highest(values) - lowest(values)


def fundamental(times, values, frequency, cycles):
    """Peak amplitude of the tone at frequency over the last whole cycles of a transient."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("transient with too few points")
    period = 1.0 / frequency
    end = times[-1]
    start = end - cycles * period
    if start < times[0] - 1e-15:
        raise MeasureError(f"transient of {end - times[0]:.3g} s is shorter than {cycles} cycles")
    samples = 64 * cycles
    total, index = 0j, 0
    for k in range(samples):
        time = start + k * (cycles * period) / samples
        while index < len(times) - 2 and times[index + 1] < time:
            index += 1
        span = times[index + 1] - times[index]
        weight = 0.0 if span <= 0 else (time - times[index]) / span
        value = values[index] + weight * (values[index + 1] - values[index])
        total += value * cmath.exp(-2j * math.pi * frequency * time)
    return 2 * abs(total) / samples


def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level where the gain has fallen drop_db below its value at the lowest level."""
    pairs = sorted(zip(levels_dbm, gains_db))
    if len(pairs) < 3:
        raise MeasureError("a compression sweep needs three levels or more")
    reference = pairs[0][1]
    target = reference - drop_db
    for (low_level, low_gain), (high_level, high_gain) in zip(pairs, pairs[1:]):
        if high_gain <= target < low_gain or high_gain <= target == low_gain:
            share = (low_gain - target) / (low_gain - high_gain)
            return low_level + share * (high_level - low_level)
    raise MeasureError(f"the gain never fell {drop_db} dB below {reference:.2f} dB up to {pairs[-1][0]} dBm")


def settle_time(times, values, target, start, tolerance=0.02):
    """Time after start from which values stay within tolerance of target."""
    if not target:
        raise MeasureError("settling target is zero")
    band = abs(target) * tolerance
    if len(times) != len(values) or not times:
        raise MeasureError("settling trace is empty")
    if abs(values[-1] - target) > band:
        raise MeasureError(f"never settled: ends at {values[-1]:.4g} against {target:.4g}")
    last_out = start
    for time, value in zip(times, values):
        if time >= start and abs(value - target) > band:
            last_out = time
    return last_out - start


def crossing_time(times, values, level):
    """First time the trace rises through level."""
    for index in range(1, len(times)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MeasureError(f"the trace never rises through {level:.4g}")


def phase_margin(frequencies, loop_gain):
    """Phase margin in degrees of a loop whose closed loop is 1/(1 + L).

    L is positive at low frequency for negative feedback. The first fall of
    |L| through 1 is taken.
    """
    if len(frequencies) != len(loop_gain) or len(frequencies) < 2:
        raise MeasureError("loop gain with too few points")
    first = loop_gain[0]
    if abs(first) <= 1:
        raise MeasureError(f"loop gain {abs(first):.3g} at the lowest frequency is not above 1")
    if first.real <= 0:
        raise MeasureError("loop gain is not negative feedback at the lowest frequency")
    phases, previous = [], 0.0
    for value in loop_gain:
        phase = math.degrees(cmath.phase(value))
        while phase - previous > 180:
            phase -= 360
        while phase - previous < -180:
            phase += 360
        phases.append(phase)
        previous = phase
    for index in range(1, len(loop_gain)):
        low, high = abs(loop_gain[index - 1]), abs(loop_gain[index])
        if low > 1 >= high:
            share = math.log(low) / (math.log(low) - math.log(high))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180 + phase
    raise MeasureError("the loop gain never falls through 1 in the swept band")


def unity_frequency(frequencies, loop_gain):
    for index in range(1, len(loop_gain)):
        low, high = abs(loop_gain[index - 1]), abs(loop_gain[index])
        if low > 1 >= high:
            share = math.log(low) / (math.log(low) - math.log(high))
            return math.exp(math.log(frequencies[index - 1]) + share * (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
    raise MeasureError("the loop gain never falls through 1 in the swept band")


def headroom(devices, values):
    """Largest npn13G2 VCE, largest voltage across an sg13_lv MOS, least VCE of a conducting npn."""
    npn = [device for device in devices if device.model == "npn13g2"]
    low_voltage = [device for device in devices if device.model.startswith("sg13_lv_")]
    if not npn:
        raise MeasureError("the deck holds no npn13G2")
    vce, conducting = [], []
    for device in npn:
        collector, base, emitter = (netlist.voltage(values, device.nets[key]) for key in "cbe")
        vce.append((collector - emitter, device.name))
        if base - emitter > CONDUCTING_VBE_V:
            conducting.append((collector - emitter, device.name))
    mos = []
    for device in low_voltage:
        levels = [netlist.voltage(values, net) for net in device.nets.values()]
        mos.append((max(levels) - min(levels), device.name))
    return {
        "vce_max": max(vce),
        "vce_min": min(conducting) if conducting else (float("nan"), "none"),
        "lv_mos_max": max(mos) if mos else (0.0, "none"),
    }


# ----------------------------------------------------------------------------
# Bench files
# ----------------------------------------------------------------------------
def table(path, columns):
    """Rows of numbers from a text table that a deck echoed, after its header line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows")
    rows = []
    for words in lines[1:]:
        if len(words) != columns:
            raise MeasureError(f"{path}: row {' '.join(words)!r} has {len(words)} columns, not {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: row {' '.join(words)!r} is not numbers") from None
    return rows


def bench_gain(folder, args):
    figures = {}
    top = raw.only(folder / "gain_max.raw")
    bottom = raw.only(folder / "gain_min.raw")
    for plot in (top, bottom):
        if len(plot) < 13:
            raise MeasureError(f"gain sweep has {len(plot)} frequencies, fewer than 13")
    figures["gain_max_db"] = lowest(gain_db(abs(value)) for value in top["vout"])
    figures["gain_min_db"] = highest(gain_db(abs(value)) for value in bottom["vout"])
    figures["range_db"] = figures["gain_max_db"] - figures["gain_min_db"]
    return figures


def bench_compression(folder, args):
    levels = table(folder / "levels.txt", 2)
    gains, peak = [], None
    names = tuple(args.vce_devices)
    devices = None
    for index, level in levels:
        plot = raw.only(folder / f"comp{int(index)}.raw")
        times = [value.real for value in plot["time"]]
        amplitude = fundamental(times, plot["vout"], args.frequency, args.cycles)
        if not amplitude > 0:
            raise MeasureError(f"no tone at the output at {level} dBm")
        gains.append(20 * math.log10(amplitude / available_amplitude(level)))
        if level <= args.rated_dbm and names:
            if devices is None:
                devices = [device for device in netlist.devices(folder / "run.sp", [Path.cwd()])
                           if device.model == "npn13g2" and device.name.startswith(names)]
                if not devices:
                    raise MeasureError(f"no npn13G2 below {names}")
            for device in devices:
                collector, emitter = plot[f"v({device.nets['c']})"], plot[f"v({device.nets['e']})"]
                top = (max(c - e for c, e in zip(collector, emitter)), device.name, level)
                peak = top if peak is None else max(peak, top)
    figures = {"p1db_dbm": compression_point([level for _, level in levels], gains),
               "gain_small_db": gains[0]}
    if names:
        if peak is None:
            raise MeasureError(f"no level at or below {args.rated_dbm} dBm")
        print(f"note: largest VCE in {peak[1]} at {peak[2]:g} dBm")
        figures["vce_peak_v"] = peak[0]
    return figures


def bench_drift(folder, args):
    rows = table(folder / "drift.txt", 4)       # temp vctrl frequency magnitude
    figures = {}
    for vctrl, name in ((1.2, "drift_db"), (1.0, "spread_1v0_db"), (1.4, "spread_1v4_db")):
        worst = None
        for frequency in sorted({row[2] for row in rows}):
            gains = [gain_db(row[3]) for row in rows if abs(row[1] - vctrl) < 1e-6 and row[2] == frequency]
            if len(gains) < 6:
                raise MeasureError(f"drift at {vctrl} V, {frequency:.4g} Hz has {len(gains)} temperatures")
            worst = spread(gains) if worst is None else max(worst, spread(gains))
        if worst is None:
            raise MeasureError(f"no drift rows at {vctrl} V")
        figures[name] = worst
    return figures


def bench_steer(folder, args):
    rows = table(folder / "steer.txt", 3)       # temp vctrl units of VT
    figures, drifts = {}, []
    for vctrl in sorted({row[1] for row in rows}):
        units = {row[0]: row[2] for row in rows if row[1] == vctrl}
        if len(units) < 2:
            raise MeasureError(f"steering at {vctrl} V has {len(units)} temperatures, not two or more")
        drifts.append(spread(units.values()))
    figures["drift_vt"] = highest(drifts)
    return figures


def span_and_step(gains):
    """Rise from the first to the last gain of a control sweep, and its smallest step."""
    return {"span_db": gains[-1] - gains[0],
            "min_step_db": lowest(b - a for a, b in zip(gains, gains[1:]))}


def bench_fine(folder, args):
    rows = sorted(table(folder / "fine.txt", 2))   # vctrl magnitude
    if len(rows) < 41:
        raise MeasureError(f"fine sweep has {len(rows)} points, fewer than 41")
    return span_and_step([gain_db(row[1]) for row in rows])


def bench_law(folder, args):
    rows = table(folder / "law.txt", 4)         # temp range vctrl magnitude
    figures = {}
    for span, name in ((0.0, "wide"), (1.0, "fine")):
        points = sorted((row[2], gain_db(row[3])) for row in rows if row[0] == 27.0 and row[1] == span)
        if len(points) < 41:
            raise MeasureError(f"{name} law at 27 C has {len(points)} points, fewer than 41")
        found = span_and_step([gain for _, gain in points])
        figures[f"{name}_span_db"] = found["span_db"]
        figures[f"{name}_min_step_db"] = found["min_step_db"]
    return figures


def bench_power(folder, args):
    rows = table(folder / "power.txt", 3)          # vctrl vdd supply current
    if len(rows) < 3:
        raise MeasureError("power needs three control settings")
    return {"power_mw": highest(row[1] * abs(row[2]) * 1e3 for row in rows)}


def bench_headroom(folder, args):
    states = table(folder / "states.txt", 3)       # index vctrl range
    devices = [device for device in netlist.devices(folder / "run.sp", [Path.cwd()])
               if device.name.startswith(args.top)]
    if not devices:
        raise MeasureError(f"no device below {args.top} in the deck")
    worst = {"vce_max": (-1e9, ""), "lv_mos_max": (-1e9, ""), "vce_min": (1e9, "")}
    vb = []
    for index, _, _ in states:
        plot = raw.only(folder / f"head{int(index)}.raw")
        values = {name: plot[name][0].real for name in plot.vectors}
        found = headroom(devices, values)
        worst["vce_max"] = max(worst["vce_max"], found["vce_max"])
        worst["lv_mos_max"] = max(worst["lv_mos_max"], found["lv_mos_max"])
        worst["vce_min"] = min(worst["vce_min"], found["vce_min"])
        vb.append(netlist.voltage(values, args.vb_node))
    print(f"note: largest VCE in {worst['vce_max'][1]}, least in {worst['vce_min'][1]}, "
          f"largest lv MOS voltage in {worst['lv_mos_max'][1]}")
    return {"vce_max_v": worst["vce_max"][0], "lv_mos_max_v": worst["lv_mos_max"][0],
            "vce_min_v": worst["vce_min"][0], "vb_min_v": lowest(vb), "vb_max_v": highest(vb)}


def bench_startup(folder, args):
    working = table(folder / "working.txt", len(args.probes) + 1)[0]   # supply current, then probes
    settle = 0.0
    for name in ("start0.raw", "start1.raw"):
        plot = raw.only(folder / name)
        times = [value.real for value in plot["time"]]
        supply = [value.real for value in plot["v(vcc)"]]
        start = crossing_time(times, supply, 0.9 * max(supply))
        traces = [[value.real for value in plot[probe]] for probe in ("supply", *args.probes)]
        for trace, target in zip(traces, working):
            settle = max(settle, settle_time(times, trace, target, start))
    return {"settle_us": settle * 1e6}


def double_injection(voltage_plot, current_plot):
    """Frequencies and loop gain from Middlebrook's voltage and current runs.

    The series source sits between the near side (the driver) and the far
    side (the opened terminal, the load) and holds v(near) - v(far) at 1 V.
    The voltage run gives Tv = -v(near)/v(far). In the current run a unit
    current goes into the near side, i flows on through the source into the
    load and 1 - i into the driver, so Ti = (1 - i)/i. The loop gain is then
    T = (Tv Ti - 1)/(Tv + Ti + 2).
    """
    frequencies = [value.real for value in voltage_plot["frequency"]]
    if frequencies != [value.real for value in current_plot["frequency"]]:
        raise MeasureError("voltage and current runs have different frequencies")
    loop = []
    for near, far, probe in zip(voltage_plot["near"], voltage_plot["far"], current_plot["probe"]):
        if far == 0 or probe == 0:
            raise MeasureError("injection run with no response")
        voltage_gain = -near / far
        current_gain = (1 - probe) / probe
        loop.append((voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2))
    return frequencies, loop


def bench_loop(folder, args):
    figures = {}
    frequencies, loop = double_injection(raw.only(folder / "loop_ref_v.raw"), raw.only(folder / "loop_ref_i.raw"))
    figures["phase_margin_deg"] = phase_margin(frequencies, loop)
    figures["unity_gain_mhz"] = unity_frequency(frequencies, loop) / 1e6
    margins = []
    for path in sorted(folder.glob("loop_base*_v.raw")):
        other = path.with_name(path.name.replace("_v.raw", "_i.raw"))
        margins.append(phase_margin(*double_injection(raw.only(path), raw.only(other))))
    if args.base_loops:
        if len(margins) != args.base_loops:
            raise MeasureError(f"{len(margins)} base-drive loops where {args.base_loops} were expected")
        figures["base_phase_margin_deg"] = lowest(margins)
    return figures


BENCHES = {"law": bench_law, "gain": bench_gain, "compression": bench_compression, "drift": bench_drift,
           "fine": bench_fine, "power": bench_power, "headroom": bench_headroom,
           "startup": bench_startup, "loop": bench_loop, "steer": bench_steer}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="humsteer.measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--frequency", type=float, default=1.55e9)
    parser.add_argument("--cycles", type=int, default=4)
    parser.add_argument("--rated-dbm", type=float, default=-2.0)
    parser.add_argument("--vce-devices", nargs="*", default=[], help="instance paths whose npn13G2 peak VCE is read")
    parser.add_argument("--vb-node", default="xdut.vb")
    parser.add_argument("--top", default="xdut.", help="instance path of the top cell in the bench")
    parser.add_argument("--probes", nargs="*", default=[])
    parser.add_argument("--base-loops", type=int, default=0)
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](Path(args.dir), args)
    except (MeasureError, raw.RawError, netlist.NetlistError) as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {args.bench}: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
