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

import numpy

from . import netlist, raw

SOURCE_AVAILABLE_V = 0.5      # ac 1 behind 75 ohm: half the open-circuit voltage
SOURCE_OHM = 75.0
CONDUCTING_VBE_V = 0.5
MISSING_DB = 20.0             # a tone or carrier this far under its neighbours is missing
EMPTY_DB = 60.0               # a stimulus channel this far under its weakest carrier is empty

# A resistive divider driven by the two tones on the two-tone bench's 10 ps
# grid, linearized and written to ASCII, showed a flat floor near -148 dBc in
# every 1 MHz bin. A product under -140 dBc of the stronger tone is therefore
# taken as the simulator's own, and the record as linear.
FLOOR_RATIO = 1e-7
BIN_TOLERANCE = 1e-8          # bins; an offset of 1e-8 bin leaks -160 dBc into the next bin
UNIFORM_TOLERANCE = 1e-6      # of the mean step
CODES = 64                    # gain codes 0 to 63
DRIFT_CODES = (16, 32, 48)    # codes whose gain is read over temperature
DRIFT_TEMPS = (-20, 27, 120)  # C
RAMP_TOLERANCE_VT = 0.05      # settled steering voltage
BIAS_SETTLED_S = 10e-6        # the start-up limit, after VCC crosses 90%
SUPPLY_MIN_V = 2.25           # the specification's supply range starts here
SUPPLY_READ_V = 1e-3          # so that a corner at 2.25 V is read from the end of its ramp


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


def stage_gain_db(source, output):
    """Voltage gain from a stage's input phasor to its output phasor, in dB."""
    if not (abs(source) > 0 and abs(output) > 0):
        raise MeasureError(f"stage input {source!r} or output {output!r} has no gain in dB")
    return 20 * math.log10(abs(output) / abs(source))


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


def multitone(times, frequencies_hz, amplitude_v, seed):
    """Cosines of equal amplitude at each frequency, with seeded random phases."""
    times = numpy.asarray(times, dtype=float)
    frequencies = numpy.asarray(frequencies_hz, dtype=float)
    phases = numpy.random.default_rng(seed).uniform(0, 2 * math.pi, len(frequencies))
    return amplitude_v * numpy.cos(2 * math.pi * numpy.outer(times, frequencies) + phases).sum(axis=1)


def modulated_components(centres_hz, amplitude_v, seed, width_hz=32e6, spacing_hz=2e6):
    """Frequency, peak amplitude and phase of every bin of noise-like carriers.

    Each carrier is a comb of equal bins on a spacing_hz grid within width_hz/2
    of its centre, with seeded random phases, and holds the power of one
    cosine of amplitude_v.
    """
    count = int(round(width_hz / spacing_hz)) + 1
    offsets = (numpy.arange(count) - (count - 1) / 2) * spacing_hz
    frequencies = (numpy.asarray(centres_hz, dtype=float)[:, None] + offsets[None, :]).ravel()
    phases = numpy.random.default_rng(seed).uniform(0, 2 * math.pi, len(frequencies))
    return frequencies, numpy.full(len(frequencies), amplitude_v / math.sqrt(count)), phases


def modulated(times, centres_hz, amplitude_v, seed, width_hz=32e6, spacing_hz=2e6):
    """Record of noise-like carriers, periodic in 1/spacing_hz."""
    frequencies, amplitudes, phases = modulated_components(centres_hz, amplitude_v, seed, width_hz, spacing_hz)
    record = numpy.zeros(len(times))
    for frequency, amplitude, phase in zip(frequencies, amplitudes, phases):
        record += amplitude * numpy.cos(2 * math.pi * frequency * numpy.asarray(times, dtype=float) + phase)
    return record


class Spectrum:
    """Bin-exact spectrum of a uniformly sampled record, with no window."""

    def __init__(self, times, values):
        times = numpy.asarray(times, dtype=float)
        values = numpy.asarray(values, dtype=float)
        if times.ndim != 1 or times.shape != values.shape:
            raise MeasureError("times and values differ in length")
        if len(times) < 8:
            raise MeasureError(f"record of {len(times)} samples is too short for a spectrum")
        steps = numpy.diff(times)
        step = (times[-1] - times[0]) / (len(times) - 1)
        if not step > 0 or numpy.max(numpy.abs(steps - step)) > UNIFORM_TOLERANCE * step:
            raise MeasureError("record is not uniformly sampled")
        self.count = len(times)
        self.resolution = 1.0 / (self.count * step)
        self.amplitudes = 2 * numpy.abs(numpy.fft.rfft(values)) / self.count
        self.swing = numpy.max(numpy.abs(values - values.mean()))

    def bin(self, frequency, what):
        exact = frequency / self.resolution
        index = round(exact)
        if abs(exact - index) > BIN_TOLERANCE:
            raise MeasureError(f"{what} at {frequency / 1e6:.6g} MHz falls between bins of "
                               f"{self.resolution / 1e6:.6g} MHz")
        if not 0 < index < self.count // 2:
            raise MeasureError(f"{what} at {frequency / 1e6:.6g} MHz is outside the record's "
                               f"{self.count // 2} bins of {self.resolution / 1e6:.6g} MHz")
        return index

    def power(self, index):
        return self.amplitudes[index] ** 2

    def channel(self, centre, width):
        """Bins within width/2 of centre, which must fall exactly."""
        low = self.bin(centre - width / 2, "channel edge")
        high = self.bin(centre + width / 2, "channel edge")
        return list(range(low, high + 1))


def decibels(ratio):
    return 10 * math.log10(ratio)


def two_tone_iip3(times, values, first_hz, second_hz, input_dbm):
    """Input IIP3 in dBm from a two-tone record, each tone input_dbm at the input.

    P_tone is the mean in dB of the two tones at the output and P_im3 the
    larger of the products at 2 f1 - f2 and 2 f2 - f1.
    """
    if first_hz == second_hz:
        raise MeasureError("the two tones are at the same frequency")
    spectrum = Spectrum(times, values)
    tones = [spectrum.bin(frequency, "tone") for frequency in (first_hz, second_hz)]
    products = [spectrum.bin(2 * a - b, "third-order product")
                for a, b in ((first_hz, second_hz), (second_hz, first_hz))]
    levels = [spectrum.amplitudes[index] for index in tones]
    strong, weak = max(levels), min(levels)
    if not strong > FLOOR_RATIO * spectrum.swing:
        raise MeasureError("neither tone is in the record")
    if not weak > strong * 10 ** (-MISSING_DB / 20):
        raise MeasureError(f"a tone is missing: {20 * math.log10(max(weak, 1e-300) / strong):.1f} dB "
                           "under the other")
    product = max(spectrum.amplitudes[index] for index in products)
    if not product > FLOOR_RATIO * strong:
        raise MeasureError("no third-order product above the floor, the record is linear")
    tone_db = sum(decibels(spectrum.power(index)) for index in tones) / 2
    return input_dbm + (tone_db - decibels(product ** 2)) / 2


def empty_channel_ratio(times, output, carriers_hz, empty_hz, width_hz, stimulus, carrier_width_hz=0.0):
    """Mean carrier power over the total power within width_hz/2 of empty_hz, in dBc.

    With carrier_width_hz, each carrier's power is that of the bins within
    width_hz/2 of its centre, for modulated carriers in equal bandwidth.
    """
    carriers = list(carriers_hz)
    if not carriers:
        raise MeasureError("no carriers")
    nearest = min(abs(carrier - empty_hz) for carrier in carriers)
    if nearest <= (width_hz + carrier_width_hz) / 2:
        raise MeasureError(f"a carrier {nearest / 1e6:.6g} MHz from the empty channel lies inside it")
    found = {}
    for name, values in (("stimulus", stimulus), ("output", output)):
        spectrum = Spectrum(times, values)
        if carrier_width_hz:
            powers = numpy.array([sum(spectrum.power(index) for index in spectrum.channel(carrier, width_hz))
                                  for carrier in carriers])
        else:
            powers = numpy.array([spectrum.power(spectrum.bin(carrier, "carrier")) for carrier in carriers])
        median = numpy.median(powers)
        if not median > 0 or numpy.min(powers) < median * 10 ** (-MISSING_DB / 10):
            weakest = carriers[int(numpy.argmin(powers))]
            raise MeasureError(f"carrier at {weakest / 1e6:.6g} MHz is missing from the {name}")
        spectrum.bin(empty_hz, "empty channel")
        channel = sum(spectrum.power(index) for index in spectrum.channel(empty_hz, width_hz))
        found[name] = (powers, channel)
    powers, channel = found["stimulus"]
    if not channel <= numpy.min(powers) * 10 ** (-EMPTY_DB / 10):
        raise MeasureError(f"the stimulus's channel at {empty_hz / 1e6:.6g} MHz is not empty")
    powers, channel = found["output"]
    if not channel > FLOOR_RATIO ** 2 * numpy.mean(powers):
        raise MeasureError("the output's empty channel holds only roundoff")
    return decibels(numpy.mean(powers) / channel)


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


def code_figures(gains_db):
    """Range, smallest and largest step and distance from the end-point line of a code sweep."""
    gains = list(gains_db)
    if len(gains) < 3:
        raise MeasureError(f"code sweep has {len(gains)} codes, fewer than 3")
    last = len(gains) - 1
    steps = [high - low for low, high in zip(gains, gains[1:])]
    line = [gains[0] + (gains[last] - gains[0]) * code / last for code in range(len(gains))]
    return {"range_db": gains[last] - gains[0], "min_step_db": lowest(steps), "max_step_db": highest(steps),
            "linearity_db": highest(abs(gain - straight) for gain, straight in zip(gains, line))}


def law_lookup(steering, gains_db):
    """Gain in dB at a steering voltage, interpolated on a static law of rising steering."""
    points = sorted(zip(steering, gains_db))
    if len(points) < 3:
        raise MeasureError(f"static law has {len(points)} points, fewer than 3")
    if any(high[0] - low[0] <= 0 for low, high in zip(points, points[1:])):
        raise MeasureError("static law's steering voltage does not rise with the control")

    def gain(value):
        if not points[0][0] <= value <= points[-1][0]:
            raise MeasureError(f"steering voltage {value:.4g} VT is outside the static law "
                               f"({points[0][0]:.4g} to {points[-1][0]:.4g} VT)")
        return float(numpy.interp(value, [p[0] for p in points], [p[1] for p in points]))
    return gain


def ramp_figures(times, steering, gain, events, tolerance_vt=RAMP_TOLERANCE_VT):
    """Settling time, gain overshoot and largest gain step of a ramp record.

    events maps a name to its window (start, end) in seconds. The window named
    settle is a load of a far code: its final value is the last sample in the
    window, and the overshoot is the gain beyond that value in the direction
    of travel. Every other window is a single step, read as the largest gain
    distance from the value just before it starts.
    """
    def window(start, end):
        inside = [(t, v) for t, v in zip(times, steering) if start <= t <= end]
        before = [v for t, v in zip(times, steering) if t < start]
        if len(inside) < 3 or not before:
            raise MeasureError(f"ramp record holds no window from {start:g} to {end:g} s")
        return before[-1], inside

    if "settle" not in events or len(events) < 2:
        raise MeasureError(f"ramp events {sorted(events)} lack the settle window or a step")
    start, end = events["settle"]
    first, inside = window(start, end)
    final = inside[-1][1]
    outside = [t for t, v in inside if abs(v - final) > tolerance_vt]
    settle = (outside[-1] - start) if outside else 0.0
    if outside and outside[-1] >= inside[-2][0]:
        raise MeasureError("steering voltage had not settled by the end of its window")
    direction = 1.0 if final >= first else -1.0
    overshoot = max(0.0, highest(direction * (gain(v) - gain(final)) for _, v in inside))
    step = 0.0
    for name, (start, end) in events.items():
        if name == "settle":
            continue
        first, inside = window(start, end)
        step = max(step, highest(abs(gain(v) - gain(first)) for _, v in inside))
    return {"settle_us": settle * 1e6, "overshoot_db": overshoot, "max_step_db": step}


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


def device_counts(devices):
    """How many npn13G2 and MOS of each kind a scan holds."""
    counts = {"npn_count": sum(device.model == "npn13g2" for device in devices)}
    for kind in ("lv_nmos", "lv_pmos", "hv_nmos", "hv_pmos"):
        counts[f"{kind}_count"] = sum(device.model == f"sg13_{kind}" for device in devices)
    return counts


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
# Noise budget
# ----------------------------------------------------------------------------
STAGES = ("xdut.xs1.", "xdut.xs2.", "xdut.xs3.")
SOURCE_DEVICES = ("xsrc.", "rsrc")
ROLES = ("termination", "base_bias", "high_pair", "low_pair", "tails", "loads", "other")
GENERATORS = {"rb": "base_resistance", "rbi": "base_resistance", "rbp": "base_resistance",
              "ic": "collector_shot", "ib": "base_shot", "re": "emitter_resistance"}
SOURCE_KELVIN = 290.0
BOLTZMANN = 1.380649e-23


def noise_figure_db(input_density):
    """Noise figure from the input-referred density of a noiseless 75 ohm source's deck."""
    return 10 * math.log10(1 + input_density ** 2 / (4 * BOLTZMANN * SOURCE_KELVIN * SOURCE_OHM))


def stage_role(device, prefix):
    """Part of a steered stage that a kit device belongs to, from the stage's inner nets."""
    ehi, elop, elon, etail, vtop = (prefix + name for name in ("ehi", "elop", "elon", "etail", "vtop"))
    if device.model == "npn13g2":
        if device.nets["c"] in (ehi, elop, elon):
            return "tails"
        if device.nets["e"] == ehi:
            return "high_pair"
        if device.nets["e"] in (elop, elon):
            return "low_pair"
        return "other"
    if device.model == "rppd":
        return "termination" if prefix == STAGES[0] else "base_bias"
    nets = set(device.nets.values())
    if etail in nets:
        return "tails"
    if vtop in nets:
        return "loads"
    return "other"


def budget_groups():
    """Every group of the budget, in the order printed."""
    groups = []
    for number, prefix in enumerate(STAGES, 1):
        roles = [role for role in ROLES if role != ("base_bias" if prefix == STAGES[0] else "termination")]
        groups += [f"stage{number}_{role}" for role in roles]
        groups += [f"stage{number}_high_pair_{kind}" for kind in dict.fromkeys(GENERATORS.values())]
    return groups + ["source", "rest"]


def noise_group(path, owner):
    for number, prefix in enumerate(STAGES, 1):
        if path.startswith(prefix):
            return f"stage{number}_{stage_role(owner, prefix) if owner else 'other'}"
    return "source" if path.startswith(SOURCE_DEVICES) else "rest"


def noise_budget(plot, devices):
    """Share of the output noise power of each device group, in percent.

    ngspice writes each device's total and then each of its generators under
    the total's name with a suffix, so only vectors with no parent are summed,
    and the generators of the high-gain pairs are split out by kind beside them.
    """
    names = set(plot.vectors)
    if "onoise_spectrum" not in names:
        raise MeasureError(f"{plot.name}: no onoise_spectrum")
    total = abs(plot.vectors["onoise_spectrum"][0]) ** 2
    owners = {device.name: device for device in devices}
    shares = dict.fromkeys(budget_groups(), 0.0)
    totals, generators = {}, []
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        parents = [name[:index] for index, letter in enumerate(name) if letter == "_" and index > 7]
        parent = next((candidate for candidate in parents if candidate in names), None)
        if parent:
            generators.append((name, parent))
            continue
        body = name[len("onoise_"):]
        path = body.split(".", 1)[-1]
        parts = path.split(".")
        owner = next((owners[".".join(parts[:count])] for count in range(len(parts) - 1, 0, -1)
                      if ".".join(parts[:count]) in owners), None)
        totals[name] = noise_group(path, owner)
        shares[totals[name]] += abs(plot.vectors[name][0]) ** 2
    if not math.isclose(sum(shares.values()), total, rel_tol=1e-3):
        raise MeasureError(f"device contributions add to {sum(shares.values()):.4g}, not the total {total:.4g}")
    for name, parent in generators:
        kind = GENERATORS.get(name[len(parent) + 1:])
        if kind and totals[parent].endswith("_high_pair"):
            shares[f"{totals[parent]}_{kind}"] += abs(plot.vectors[name][0]) ** 2
    return {f"{group}_pct": 100 * power / total for group, power in shares.items()}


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


def bench_stage1(folder, args):
    plot = raw.only(folder / "stage1.raw")
    if len(plot) < 13:
        raise MeasureError(f"stage-1 sweep has {len(plot)} frequencies, fewer than 13")
    return {"gain_db": lowest(gain_db(abs(value)) for value in plot["vout"])}


def bench_stage2(folder, args):
    plot = raw.only(folder / "stage2.raw")
    if len(plot) < 13:
        raise MeasureError(f"stage-2 sweep has {len(plot)} frequencies, fewer than 13")
    return {"gain_db": lowest(stage_gain_db(source, output) for source, output in zip(plot["vin"], plot["vout"]))}


def safe_level(levels, peaks, limit):
    """Highest level of a sweep at and below which every peak VCE stays at or under limit.

    peaks are (vce, device, level) for every device at every level.
    """
    safe = None
    for level in sorted(levels):
        if highest(peak[0] for peak in peaks if peak[2] == level) > limit:
            break
        safe = level
    if safe is None:
        raise MeasureError(f"peak VCE above {limit:g} V at the lowest level, {min(levels):g} dBm")
    if safe == max(levels):
        print(f"note: peak VCE at or under {limit:g} V up to the sweep's top, {safe:g} dBm")
    return safe


def bench_noise_budget(folder, args):
    plot = raw.only(folder / "budget.raw")
    devices = netlist.devices(folder / "run.sp", [Path.cwd()], passives=True)
    return {"nf_db": noise_figure_db(abs(plot["inoise_spectrum"][0])), **noise_budget(plot, devices)}


def bench_compression(folder, args):
    levels = table(folder / "levels.txt", 2)
    names = tuple(args.vce_devices)
    devices = []
    if names:
        devices = [device for device in netlist.devices(folder / "run.sp", [Path.cwd()])
                   if device.model == "npn13g2" and device.name.startswith(names)]
        for name in names:
            if not any(device.name.startswith(name) for device in devices):
                raise MeasureError(f"no npn13G2 below {name}")

    # gain and largest VCE at each level
    gains, peaks = [], []
    for index, level in levels:
        plot = raw.only(folder / f"comp{int(index)}.raw")
        times = [value.real for value in plot["time"]]
        amplitude = fundamental(times, plot["vout"], args.frequency, args.cycles)
        if not amplitude > 0:
            raise MeasureError(f"no tone at the output at {level} dBm")
        gains.append(20 * math.log10(amplitude / available_amplitude(level)))
        for device in devices:
            collector, emitter = plot[f"v({device.nets['c']})"], plot[f"v({device.nets['e']})"]
            peaks.append((max(c - e for c, e in zip(collector, emitter)), device.name, level))
    p1db = compression_point([level for _, level in levels], gains)
    figures = {"p1db_dbm": p1db, "gain_small_db": gains[0]}
    if not names:
        return figures

    # largest level up to which no device passes the safe VCE
    if args.safe_vce is not None:
        figures["vce_safe_dbm"] = safe_level([level for _, level in levels], peaks, args.safe_vce)

    # peak VCE up to the rated input, or up to the sweep's own 1 dB point
    highest_level = p1db if args.up_to_p1db else args.rated_dbm
    peaks = [peak for peak in peaks if peak[2] <= highest_level]
    if not peaks:
        raise MeasureError(f"no level at or below {highest_level:g} dBm")
    peak = max(peaks)
    print(f"note: largest VCE in {peak[1]} at {peak[2]:g} dBm")
    figures["vce_peak_v"] = peak[0]
    return figures


def bench_drift(folder, args):
    rows = table(folder / "drift.txt", 4)       # temp vctrl frequency magnitude
    figures = {}
    controls = ((1.2, "drift_db"), (1.0, "spread_1v0_db"), (1.4, "spread_1v4_db"))
    if args is not None and args.mid_only:
        if any(abs(row[1] - 1.2) >= 1e-6 for row in rows):
            raise MeasureError("a mid-control drift table holds a control other than 1.2 V")
        controls = controls[:1]
    for vctrl, name in controls:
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
    if args is not None and args.span_only:
        if len(rows) != 2 or abs(rows[0][0] - 0.2) > 1e-9 or abs(rows[1][0] - 2.2) > 1e-9:
            raise MeasureError(f"a span-only fine table is VCTRL 0.2 and 2.2 V, not {[row[0] for row in rows]}")
        return {"span_db": gain_db(rows[1][1]) - gain_db(rows[0][1])}
    if len(rows) < 41:
        raise MeasureError(f"fine sweep has {len(rows)} points, fewer than 41")
    return span_and_step([gain_db(row[1]) for row in rows])


def useful_range(points, least_slope=1.0):
    """Control range around the steepest step where the law rises faster than
    least_slope dB/V, and the largest fall of gain above it (a fold).

    points are (vctrl, gain_db) in rising control order.
    """
    slopes = [(g1 - g0) / (v1 - v0) for (v0, g0), (v1, g1) in zip(points, points[1:])]
    steepest = slopes.index(highest(slopes))
    start = end = steepest
    while start > 0 and slopes[start - 1] > least_slope:
        start -= 1
    while end < len(slopes) - 1 and slopes[end + 1] > least_slope:
        end += 1
    fold, (peak_at, peak) = 0.0, points[end + 1]
    fold_from = fold_to = peak_at
    for vctrl, gain in points[end + 1:]:
        if gain > peak:
            peak_at, peak = vctrl, gain
        elif peak - gain > fold:
            fold, fold_from, fold_to = peak - gain, peak_at, vctrl
    return {"useful_from_v": points[start][0], "useful_to_v": points[end + 1][0],
            "fold_db": fold, "fold_from_v": fold_from, "fold_to_v": fold_to}


def bench_code(folder, args):
    rows = table(folder / "code.txt", 3)           # temp code magnitude
    sweep, probes = rows[:CODES], rows[CODES:]
    if [int(row[1]) for row in sweep] != list(range(CODES)) or any(row[1] % 1 for row in sweep):
        raise MeasureError(f"code sweep is not codes 0 to {CODES - 1} in order")
    if len({row[0] for row in sweep}) != 1:
        raise MeasureError("code sweep at more than one temperature")
    figures = code_figures(gain_db(row[2]) for row in sweep)
    if len(probes) != len(DRIFT_CODES) * len(DRIFT_TEMPS):
        raise MeasureError(f"code drift has {len(probes)} readings, not {len(DRIFT_CODES) * len(DRIFT_TEMPS)}")
    by_code = {}
    for temp, code, magnitude in probes:
        by_code.setdefault(code, {})[temp] = gain_db(magnitude)
    if sorted(by_code) != list(DRIFT_CODES) or any(sorted(gains) != list(DRIFT_TEMPS) for gains in by_code.values()):
        raise MeasureError(f"code drift needs codes {DRIFT_CODES} at {DRIFT_TEMPS} C, got {sorted(by_code)}")
    figures["drift_db"] = highest(spread(gains.values()) for gains in by_code.values())
    return figures


def bench_ramp(folder, args):
    steering = {round(vctrl, 4): value for vctrl, value in table(folder / "ramp_steer.txt", 2)}
    law = table(folder / "ramp_law.txt", 2)         # vctrl magnitude
    if sorted(steering) != sorted(round(vctrl, 4) for vctrl, _ in law):
        raise MeasureError("static law's gains and steering voltages are not at the same controls")
    gain = law_lookup([steering[round(vctrl, 4)] for vctrl, _ in law], [gain_db(magnitude) for _, magnitude in law])
    path = folder / "ramp_events.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    events = {}
    for words in (line.split() for line in path.read_text().splitlines()[1:] if line.strip()):
        try:
            name, start, end = words[0], float(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise MeasureError(f"ramp event {' '.join(words)!r} is not a name and two times") from None
        if len(words) != 3 or name in events or not start < end:
            raise MeasureError(f"ramp event {' '.join(words)!r} is repeated or garbled")
        events[name] = (start * 1e-9, end * 1e-9)
    plot = raw.only(folder / "ramp.raw")
    times = [value.real for value in plot["time"]]
    steering = [value.real for value in plot["vs"]]
    return ramp_figures(times, steering, gain, events)


def bench_law(folder, args):
    rows = table(folder / "law.txt", 4)         # temp range vctrl magnitude
    if len({row[0] for row in rows}) != 1:
        raise MeasureError(f"{folder}: law at more than one temperature")
    figures = {}
    for span, name in ((0.0, "wide"), (1.0, "fine")):
        points = sorted((row[2], gain_db(row[3])) for row in rows if row[1] == span)
        if len(points) < 11:
            raise MeasureError(f"{name} law has {len(points)} points, fewer than 11")
        found = span_and_step([gain for _, gain in points])
        figures[f"{name}_span_db"] = found["span_db"]
        figures[f"{name}_min_step_db"] = found["min_step_db"]
        if name == "wide":
            figures.update({f"wide_{key}": value for key, value in useful_range(points).items()})
    return figures


def bench_two_tone(folder, args):
    level = table(folder / "tone.txt", 1)[0][0]
    plot = raw.only(folder / "two_tone.raw")
    times = [value.real for value in plot["time"]]
    output = [value.real for value in plot["vout"]]
    # linearize writes both ends of the window, so the last sample repeats
    # the first one bin period later and is dropped
    iip3 = two_tone_iip3(times[:-1], output[:-1], *args.tones, level)
    return {"iip3_dbm": iip3, "tone_dbm": level}


def bench_power(folder, args):
    rows = table(folder / "power.txt", 5)          # vctrl vdd supply dvdd logic-supply current
    if len(rows) < 3:
        raise MeasureError("power needs three control settings")
    return {"power_mw": highest((row[1] * abs(row[2]) + row[3] * abs(row[4])) * 1e3 for row in rows),
            "dvdd_ua": highest(abs(row[4]) * 1e6 for row in rows)}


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
    counts = device_counts(devices)
    low_voltage = counts["lv_nmos_count"] + counts["lv_pmos_count"]
    print(f"note: largest VCE in {worst['vce_max'][1]}, least in {worst['vce_min'][1]}, "
          + (f"largest lv MOS voltage in {worst['lv_mos_max'][1]}" if low_voltage
             else "no sg13_lv MOS scanned, so lv_mos_max_v reads 0 V"))
    # lv_mos_max_v reads 0 V when the scan holds no sg13_lv MOS, so the counts
    # go out beside it
    return {"vce_max_v": worst["vce_max"][0], "lv_mos_max_v": worst["lv_mos_max"][0],
            "vce_min_v": worst["vce_min"][0], "vb_min_v": lowest(vb), "vb_max_v": highest(vb),
            **counts}


def probe_floors(entries):
    """Probe names and the least working value of each, from NAME or NAME:FLOOR."""
    probes = []
    for entry in entries:
        name, _, floor = entry.partition(":")
        try:
            probes.append((name, float(floor) if floor else 0.0))
        except ValueError:
            raise MeasureError(f"probe {entry!r} is not NAME:FLOOR") from None
    return probes


def bench_startup(folder, args):
    probes = probe_floors(args.probes)
    working = table(folder / "working.txt", len(probes) + 1)[0]   # supply current, then probes
    # A block that is dead in the working point as well would settle onto
    # its own dead value, so every probe must first show its block running.
    for (name, floor), target in zip(probes, working[1:]):
        if not abs(target) >= floor:
            raise MeasureError(f"working point of {name} is {target:.4g}, under its floor of {floor:g}")
    settle, slowest = 0.0, "supply"
    for index, name in enumerate(("start0.raw", "start1.raw")):
        plot = raw.only(folder / name)
        times = [value.real for value in plot["time"]]
        supply = [value.real for value in plot["v(vcc)"]]
        start = crossing_time(times, supply, 0.9 * max(supply))
        for probe, target in zip(("supply", *(name for name, _ in probes)), working):
            trace = [value.real for value in plot[probe]]
            try:
                found = settle_time(times, trace, target, start)
            except MeasureError as error:
                raise MeasureError(f"{probe} after ramp {index}: {error}") from None
            if found > settle:
                settle, slowest = found, f"{probe} after ramp {index}"
    print(f"note: slowest to settle is {slowest}")
    vce, where = startup_vce(folder, args.top)
    print(f"note: largest VCE with VCC in its range is in {where}")
    return {"settle_us": settle * 1e6, "dvdd_error_vt": dvdd_error(folder), "vce_max_v": vce}


def startup_vce(folder, top, runs=("vce0.raw", "vce1.raw")):
    """Largest npn13G2 collector-emitter voltage over the ramps once VCC is in its range.

    Every npn13G2 below top in the deck that signoff ran is read, and each of
    its collector and emitter nets must be in every record.
    """
    devices = [device for device in netlist.devices(folder / "run.sp", [Path.cwd()])
               if device.model == "npn13g2" and device.name.startswith(top)]
    if not devices:
        raise MeasureError(f"no npn13G2 below {top} in the deck")
    worst, where = -math.inf, ""
    for index, name in enumerate(runs):
        plot = raw.only(folder / name)
        supply = numpy.array([value.real for value in plot["vcc"]])
        window = supply >= SUPPLY_MIN_V - SUPPLY_READ_V
        if not window.any():
            raise MeasureError(f"{name}: VCC never reaches {SUPPLY_MIN_V} V")
        times = numpy.array([value.real for value in plot["time"]])[window]
        traces = {}

        def trace(net):
            if net in netlist.GLOBAL_NETS:
                return numpy.zeros(len(times))
            if net not in traces:
                if net not in plot:
                    raise MeasureError(f"{name} lacks net {net}, a collector or emitter of an npn13G2")
                traces[net] = numpy.array([value.real for value in plot[net]])[window]
            return traces[net]

        for device in devices:
            vce = trace(device.nets["c"]) - trace(device.nets["e"])
            peak = int(numpy.argmax(vce))
            if vce[peak] > worst:
                worst = float(vce[peak])
                where = f"{device.name} at {times[peak] * 1e6:.3f} us of ramp {index}"
    return worst, where


def dvdd_error(folder, runs=("start2.raw", "start3.raw")):
    """Largest distance of the steering input from its VCTRL-mode value once the bias has settled.

    In these runs the logic is held in reset, and DVDD is absent for part of
    each, so the whole record after VCC's ramp and the bias settling time
    must keep the VCTRL-mode value.
    """
    reference = table(folder / "steering.txt", 1)[0][0]
    worst = 0.0
    for name in runs:
        plot = raw.only(folder / name)
        times = [value.real for value in plot["time"]]
        supply = [value.real for value in plot["v(vcc)"]]
        steering = [value.real for value in plot["steering"]]
        start = crossing_time(times, supply, 0.9 * max(supply)) + BIAS_SETTLED_S
        window = [abs(value - reference) for t, value in zip(times, steering) if t >= start]
        if len(window) < 10:
            raise MeasureError(f"{name}: {len(window)} samples after the bias has settled, fewer than 10")
        worst = max(worst, max(window))
    return worst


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


# figure prefix of each loop family: the reference loop keeps the bare names
LOOP_FIGURES = {"ref": "", "base": "base_", "squarer": "squarer_", "bias": "bias_"}


def worst_loop(runs):
    """Phase margin and unity-gain frequency of the run with the least margin."""
    found = [(phase_margin(frequencies, loop), unity_frequency(frequencies, loop)) for frequencies, loop in runs]
    if not found:
        raise MeasureError("no loop runs to pick from")
    return min(found)


def loop_runs(folder, family, count):
    """Loop gains of every run of one family, from its voltage and current raws."""
    paths = sorted(folder.glob(f"loop_{family}*_v.raw"))
    if len(paths) != count:
        raise MeasureError(f"{len(paths)} runs of the {family} loop where {count} were expected")
    return [double_injection(raw.only(path), raw.only(path.with_name(path.name[:-len("_v.raw")] + "_i.raw")))
            for path in paths]


def bench_loop(folder, args):
    """Figures of each loop family named FAMILY:COUNT in args.loops.

    Each family's margin stands alone: one whose loop gain gives no margin
    (never above 1, or not negative feedback) is named in a note and its
    margin and unity-gain figures are left out, so that its own row fails as
    not measured while the other loops are still judged. Missing or garbled
    runs fail the whole bench.
    """
    if not args.loops:
        raise MeasureError("no loops named")
    figures, failed = {}, []
    for entry in args.loops:
        family, _, count = entry.partition(":")
        if family not in LOOP_FIGURES or not count.isdigit():
            raise MeasureError(f"loop entry {entry!r} is not FAMILY:COUNT with a known family")
        runs = loop_runs(folder, family, int(count))
        prefix = LOOP_FIGURES[family]
        low = lowest(abs(loop[0]) for _, loop in runs)
        if not low > 0:
            raise MeasureError(f"the {family} loop has no gain at the lowest frequency")
        figures[f"{prefix}loop_gain_db"] = 20 * math.log10(low)
        try:
            margin, unity = worst_loop(runs)
        except MeasureError as error:
            failed.append(family)
            peak, frequency = max((abs(loop[index]), frequencies[index])
                                  for frequencies, loop in runs for index in range(len(loop)))
            print(f"note: the {family} loop gives no phase margin: {error}; "
                  f"its gain peaks at {20 * math.log10(peak):.2f} dB at {frequency / 1e6:.4g} MHz")
            continue
        figures[f"{prefix}phase_margin_deg"] = margin
        figures[f"{prefix}unity_gain_mhz"] = unity / 1e6
    if len(failed) == len(args.loops):
        raise MeasureError("no loop gave a margin")
    return figures


BENCHES = {"law": bench_law, "gain": bench_gain, "compression": bench_compression, "drift": bench_drift,
           "fine": bench_fine, "power": bench_power, "headroom": bench_headroom,
           "startup": bench_startup, "loop": bench_loop, "steer": bench_steer,
           "stage1": bench_stage1, "stage2": bench_stage2, "two_tone": bench_two_tone,
           "noise_budget": bench_noise_budget, "code": bench_code,
           "ramp": bench_ramp}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="humsteer.measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--frequency", type=float, default=1.55e9)
    parser.add_argument("--cycles", type=int, default=4)
    parser.add_argument("--tones", type=float, nargs=2, default=[959e6, 961e6], help="two-tone frequencies in Hz")
    parser.add_argument("--rated-dbm", type=float, default=-2.0)
    parser.add_argument("--safe-vce", type=float, help="print the highest level whose peak VCE stays at or under this")
    parser.add_argument("--up-to-p1db", action="store_true", help="read the peak VCE up to the 1 dB point, not the rated input")
    parser.add_argument("--vce-devices", nargs="*", default=[], help="instance paths whose npn13G2 peak VCE is read")
    parser.add_argument("--vb-node", default="xdut.vb")
    parser.add_argument("--top", default="xdut.", help="instance path of the top cell in the bench")
    parser.add_argument("--probes", nargs="*", default=[])
    parser.add_argument("--loops", nargs="*", default=[], help="FAMILY:COUNT, the runs expected of each loop")
    parser.add_argument("--span-only", action="store_true", help="fine: the span from the two ends alone (a mismatch sample)")
    parser.add_argument("--mid-only", action="store_true", help="drift: the spread at VCTRL 1.2 V alone (a mismatch sample)")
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
