# ----------------------------------------------------------------------------
# test_measure.py  Extractor cases with known answers
# ----------------------------------------------------------------------------
import argparse
import cmath
import json
import math

import tomllib
from pathlib import Path

import numpy as np
import pytest

from humsteer import loopbench, measure, netlist, plots, raw

FREQUENCY = 1.55e9


def tone_times(cycles, steps_per_cycle=41):
    """Uneven time points, as a transient with a varying step writes them."""
    period = 1 / FREQUENCY
    count = cycles * steps_per_cycle
    return [cycles * period * (k / count + 0.3 * math.sin(k) / count ** 2) for k in range(count + 1)]


def write_raw(path, plotname, names, rows, complex_values=False):
    lines = ["Title: * test deck", "Date: today", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        cells = [f"{v.real:.15e},{v.imag:.15e}" if complex_values else f"{v:.15e}" for v in row]
        lines.append(f" {point}\t{cells[0]}")
        lines += [f"\t{cell}" for cell in cells[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Gain and tone
# ----------------------------------------------------------------------------
def test_gain_of_known_level():
    assert measure.gain_db(0.5) == pytest.approx(0.0, abs=1e-12)
    assert measure.gain_db(1.0) == pytest.approx(6.0206, abs=1e-4)
    assert measure.gain_db(0.05) == pytest.approx(-20.0, abs=1e-9)


def test_gain_of_no_signal_fails():
    with pytest.raises(measure.MeasureError):
        measure.gain_db(0.0)


def test_fundamental_of_known_tone():
    times = tone_times(12)
    values = [0.3 + 0.2 * math.sin(2 * math.pi * FREQUENCY * t + 0.4)
              + 0.05 * math.sin(6 * math.pi * FREQUENCY * t) for t in times]
    assert measure.fundamental(times, values, FREQUENCY, 4) == pytest.approx(0.2, rel=5e-3)


def test_fundamental_too_short_fails():
    times = tone_times(2)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(times, [0.0] * len(times), FREQUENCY, 4)


def test_gain_bench_picks_band_worst_in_both_orders(tmp_path):
    magnitudes = [0.5 * 10 ** (g / 20) for g in [30, 28, 31, 29, 30, 30, 30, 30, 30, 30, 30, 30, 27.5]]
    bottoms = [0.5 * 10 ** (g / 20) for g in [-20, -18, -25, -22, -20, -20, -20, -20, -20, -20, -20, -20, -21]]
    frequencies = [950e6 + 100e6 * k for k in range(13)]
    for order in (1, -1):
        write_raw(tmp_path / "gain_max.raw", "AC Analysis", ["frequency", "vout"],
                  [[f, m] for f, m in zip(frequencies, magnitudes[::order])], True)
        write_raw(tmp_path / "gain_min.raw", "AC Analysis", ["frequency", "vout"],
                  [[f, -1j * m] for f, m in zip(frequencies, bottoms[::order])], True)
        figures = measure.bench_gain(tmp_path, None)
        assert figures["gain_max_db"] == pytest.approx(27.5)
        assert figures["gain_min_db"] == pytest.approx(-18.0)
        assert figures["range_db"] == pytest.approx(45.5)


def test_worst_picks_in_both_orders():
    assert measure.lowest([3.0, 1.0]) == measure.lowest([1.0, 3.0]) == 1.0
    assert measure.highest([3.0, 1.0]) == measure.highest([1.0, 3.0]) == 3.0
    assert measure.spread([2.0, -1.0]) == measure.spread([-1.0, 2.0]) == 3.0


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------
def cubic_sweep(folder, levels, linear=2.0, cubic=0.8):
    (folder / "levels.txt").write_text("levels\n" + "".join(f"{k} {level}\n" for k, level in enumerate(levels)))
    times = tone_times(8)
    for k, level in enumerate(levels):
        amplitude = measure.available_amplitude(level)
        rows = []
        for t in times:
            x = amplitude * math.sin(2 * math.pi * FREQUENCY * t)
            rows.append([t, linear * x - cubic * x ** 3])
        write_raw(folder / f"comp{k}.raw", "Transient Analysis", ["time", "vout"], rows)
    # 1 dB point of a1 x - a3 x^3: 1 - 0.75 (a3/a1) A^2 = 10^(-1/20)
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * cubic / linear))
    return 10 * math.log10(amplitude ** 2 / (2 * 75 * 1e-3))


def compression_args():
    return argparse.Namespace(frequency=FREQUENCY, cycles=4, rated_dbm=-2.0, vce_devices="", up_to_p1db=False,
                              safe_vce=None)


def test_compression_of_known_cubic(tmp_path):
    expected = cubic_sweep(tmp_path, list(range(-20, 13)))
    figures = measure.bench_compression(tmp_path, compression_args())
    assert figures["p1db_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["gain_small_db"] == pytest.approx(20 * math.log10(2.0), abs=0.05)


def test_compression_never_reached_fails(tmp_path):
    cubic_sweep(tmp_path, list(range(-20, 13)), cubic=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.bench_compression(tmp_path, compression_args())


def test_compression_point_from_unordered_levels():
    levels = [0.0, -10.0, 10.0, 5.0]
    gains = [10.0, 10.0, 8.0, 9.5]
    assert measure.compression_point(levels, gains) == pytest.approx(5 + 5 / 3)
    assert measure.compression_point(levels[::-1], gains[::-1]) == pytest.approx(5 + 5 / 3)


# ----------------------------------------------------------------------------
# Truncated and garbled output
# ----------------------------------------------------------------------------
def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, "AC Analysis", ["frequency", "vout"], [[1e9, 1 + 1j], [2e9, 2 + 0j]], True)
    text = path.read_text()
    path.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "bad.raw"
    write_raw(path, "Transient Analysis", ["time", "vout"], [[0.0, 1.0], [1e-9, 2.0]])
    path.write_text(path.read_text().replace("2.000000000000000e+00", "2.0000#0e+00"))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "fine.txt"
    path.write_text("fine\n0.2 0.01\n0.25 nan?\n")
    with pytest.raises(measure.MeasureError):
        measure.table(path, 2)


def test_typed_vector_found_by_bare_name(tmp_path):
    """ngspice writes a vector made by let as v(name) or i(name)."""
    path = tmp_path / "start.raw"
    write_raw(path, "Transient Analysis", ["time", "i(supply)", "v(ptat)"], [[0.0, 1e-3, 0.05], [1e-9, 2e-3, 0.06]])
    plot = raw.only(path)
    assert [value.real for value in plot["supply"]] == [1e-3, 2e-3]
    assert plot["ptat"][1].real == 0.06
    with pytest.raises(raw.RawError):
        plot["reference"]


def test_cli_fails_on_missing_output(tmp_path, capsys):
    assert measure.main(["fine", "--dir", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Control law, drift and power
# ----------------------------------------------------------------------------
def test_fine_span_and_step(tmp_path):
    rows = [(0.2 + 0.05 * k, 0.5 * 10 ** ((-10 + 0.55 * k) / 20)) for k in range(41)]
    rows[20] = (rows[20][0], rows[19][1] * 10 ** (0.002 / 20))
    (tmp_path / "fine.txt").write_text("fine\n" + "".join(f"{v} {m}\n" for v, m in reversed(rows)))
    figures = measure.bench_fine(tmp_path, None)
    assert figures["span_db"] == pytest.approx(22.0, abs=1e-6)
    assert figures["min_step_db"] == pytest.approx(0.002, abs=1e-6)


def law_rows(temp, wide, fine, points=41):
    lines = ["law"]
    for span, gain in ((0, wide), (1, fine)):
        for k in range(points):
            vctrl = 0.2 + 2.0 * k / (points - 1)
            lines.append(f"{temp} {span} {vctrl} {0.5 * 10 ** (gain(vctrl) / 20)}")
    return lines


def test_law_spans(tmp_path):
    lines = law_rows(27.0, lambda v: 20 * v, lambda v: 10 * v)
    (tmp_path / "law.txt").write_text("\n".join(reversed(lines[1:])).join(["law\n", "\n"]))
    figures = measure.bench_law(tmp_path, None)
    assert figures["wide_span_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["fine_span_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["fine_min_step_db"] == pytest.approx(0.5, abs=1e-6)


def test_law_at_two_temperatures_fails(tmp_path):
    lines = law_rows(27.0, lambda v: 20 * v, lambda v: 10 * v) + law_rows(120.0, lambda v: 20 * v, lambda v: 10 * v)[1:]
    (tmp_path / "law.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_law(tmp_path, None)


def folded(vctrl):
    """20 dB/V from 0.7 to 1.6 V, 0.5 dB/V outside, and 0.3 dB lost from 1.8 to 1.9 V."""
    gain = 0.5 * vctrl + 19.5 * min(max(vctrl - 0.7, 0.0), 0.9)
    return gain - 3.5 * min(max(vctrl - 1.8, 0.0), 0.1)


def test_law_useful_range_and_fold_in_both_orders(tmp_path):
    lines = law_rows(-20.0, folded, lambda v: 10 * v)
    for rows in (lines[1:], lines[:0:-1]):
        (tmp_path / "law.txt").write_text("law\n" + "\n".join(rows) + "\n")
        figures = measure.bench_law(tmp_path, None)
        assert figures["wide_useful_from_v"] == pytest.approx(0.7, abs=1e-9)
        assert figures["wide_useful_to_v"] == pytest.approx(1.6, abs=1e-9)
        assert figures["wide_fold_db"] == pytest.approx(0.3, abs=1e-6)
        assert figures["wide_fold_from_v"] == pytest.approx(1.8, abs=1e-9)
        assert figures["wide_fold_to_v"] == pytest.approx(1.9, abs=1e-9)


def test_law_with_too_few_points_fails(tmp_path):
    lines = law_rows(27.0, lambda v: 20 * v, lambda v: 10 * v, points=10)
    (tmp_path / "law.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_law(tmp_path, None)


def test_drift_spreads_in_both_orders(tmp_path):
    temps = [-20, 8, 36, 64, 92, 120]
    for order in (1, -1):
        lines = ["drift"]
        for temp in temps[::order]:
            for vctrl, slope in ((1.0, 0.02), (1.2, 0.01), (1.4, -0.005)):
                for frequency in (950e6, 1550e6, 2150e6):
                    extra = 0.5 if frequency == 2150e6 and vctrl == 1.2 else 0.0
                    gain = 5 + slope * temp + extra * temp / 140
                    lines.append(f"{temp} {vctrl} {frequency} {0.5 * 10 ** (gain / 20)}")
        (tmp_path / "drift.txt").write_text("\n".join(lines) + "\n")
        figures = measure.bench_drift(tmp_path, None)
        assert figures["drift_db"] == pytest.approx(1.4 + 0.5, abs=1e-6)
        assert figures["spread_1v0_db"] == pytest.approx(2.8, abs=1e-6)
        assert figures["spread_1v4_db"] == pytest.approx(0.7, abs=1e-6)


def test_steer_drift_in_both_orders(tmp_path):
    rows = [(-20, 1.0, -1.80), (120, 1.0, -1.55), (-20, 1.4, 1.62), (120, 1.4, 1.70)]
    for order in (1, -1):
        lines = ["steer"] + [f"{temp} {vctrl} {units}" for temp, vctrl, units in rows[::order]]
        (tmp_path / "steer.txt").write_text("\n".join(lines) + "\n")
        assert measure.bench_steer(tmp_path, None)["drift_vt"] == pytest.approx(0.25, abs=1e-9)


def test_steer_with_one_temperature_fails(tmp_path):
    (tmp_path / "steer.txt").write_text("steer\n-20 1.0 -1.8\n-20 1.4 1.6\n120 1.4 1.7\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_steer(tmp_path, None)


def test_power_picks_largest(tmp_path):
    rows = "0.2 2.5 -0.012 1.2 -2e-6\n1.2 2.5 -0.014 1.2 -1e-6\n2.2 2.5 -0.013 1.2 -3e-6\n"
    (tmp_path / "power.txt").write_text("power\n" + rows)
    figures = measure.bench_power(tmp_path, None)
    assert figures["power_mw"] == pytest.approx(35.0 + 1.2e-3)
    assert figures["dvdd_ua"] == pytest.approx(3.0)


def test_power_without_the_logic_supply_fails(tmp_path):
    (tmp_path / "power.txt").write_text("power\n0.2 2.5 -0.012\n1.2 2.5 -0.014\n2.2 2.5 -0.013\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_power(tmp_path, None)


# ----------------------------------------------------------------------------
# Start-up and loops
# ----------------------------------------------------------------------------
def test_settle_time_known():
    times = [k * 0.1e-6 for k in range(200)]
    values = [10e-3 * (1 - math.exp(-t / 1e-6)) for t in times]
    # within 2% once exp(-t/tau) < 0.02: t = tau ln 50
    assert measure.settle_time(times, values, 10e-3, 0.0) == pytest.approx(1e-6 * math.log(50), abs=0.11e-6)


def test_dead_start_fails():
    times = [k * 0.1e-6 for k in range(200)]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, [0.2e-3] * 200, 10e-3, 0.0)


def startup_run(folder, control_final=0.4, working_control=0.4, vdd=2.5):
    """Working point and both supply ramps, every probe settling from 1 us with a 1 us time constant."""
    (folder / "working.txt").write_text(f"working\n0.0115 0.0558 1.2 {working_control}\n")
    vce_runs(folder, vdd)
    times = [k * 0.1e-6 for k in range(300)]
    for index in range(2):
        rows = []
        for t in times:
            ramp = min(t / 1e-6, 1.0)
            settle = 1 - math.exp(-max(t - 1e-6, 0) / 1e-6)
            control = (control_final if index == 1 else 0.4) * settle
            rows.append([t, 2.5 * ramp, 0.0115 * settle, 0.0558 * settle, 1.2 * settle, control])
        write_raw(folder / f"start{index}.raw", "Transient Analysis",
                  ["time", "v(vcc)", "i(supply)", "v(ptat)", "v(reference)", "v(control)"], rows)
    dvdd_runs(folder)
    return argparse.Namespace(probes=["ptat:0.02", "reference:0.6", "control:0.1"], top="xdut.")


def vce_runs(folder, vdd=2.5, missing=None):
    """Collector and emitter records of the headroom test deck over both ramps.

    VCC ramps to vdd in 1 us. xdut.x2.xq2 reads vdd - 1 V throughout, except
    for two bumps: one over 0.84 to 0.86 us of ramp 0, while VCC is still
    under 2.25 V at every vdd tested, and one of 0.05 V at 2 us of ramp 1.
    """
    (folder / "run.sp").write_text(DECK)
    times = [k * 0.01e-6 for k in range(400)]
    names = ["time", "v(vcc)", "v(xdut.mid)", "v(out)", "v(xdut.x1.tail)", "v(xdut.x2.tail)"]
    for index in range(2):
        rows = []
        for t in times:
            vcc = vdd * min(t / 1e-6, 1.0)
            tail = 1.0
            if index == 0 and 0.84e-6 <= t <= 0.86e-6:
                tail = 0.1
            if index == 1 and abs(t - 2e-6) < 1e-9:
                tail = 0.95
            rows.append([t, vcc, 2.0, 2.0, 1.0, tail])
        kept = [k for k, name in enumerate(names) if name != missing]
        write_raw(folder / f"vce{index}.raw", "Transient Analysis", [names[k] for k in kept],
                  [[row[k] for k in kept] for row in rows])


def dvdd_runs(folder, late=0.03, early=0.02, reference=-1.5):
    """Steering records of the late and early DVDD runs, each off its VCTRL-mode value by a known bump."""
    (folder / "steering.txt").write_text(f"steering\n{reference}\n")
    times = [k * 0.1e-6 for k in range(400)]
    for name, vcc_at, bump_at, bump in (("start2", 0.0, 30e-6, late), ("start3", 5e-6, 20e-6, early)):
        rows = []
        for t in times:
            ramp = min(max(t - vcc_at, 0.0) / 1e-6, 1.0)
            # an excursion of 1 VT during the bias settling, which is not read
            wake = 1.0 if vcc_at <= t < vcc_at + 8e-6 else 0.0
            rows.append([t, 2.5 * ramp, 1.2, reference + wake + bump * math.exp(-((t - bump_at) / 1e-6) ** 2)])
        write_raw(folder / f"{name}.raw", "Transient Analysis", ["time", "v(vcc)", "v(dvdd)", "steering"], rows)


def test_startup_settles_known_time(tmp_path):
    figures = measure.bench_startup(tmp_path, startup_run(tmp_path))
    # from the 90% point of the ramp, 0.1 us before the probes start: 0.1 us + tau ln 50
    assert figures["settle_us"] == pytest.approx(0.1 + math.log(50), abs=0.11)


def test_startup_vce_reads_the_ramps_with_vcc_in_its_range(tmp_path, capsys):
    figures = measure.bench_startup(tmp_path, startup_run(tmp_path))
    # 2.5 - 0.95 at 2 us of ramp 1; the 2 V of ramp 0 comes with VCC near 2.1 V
    assert figures["vce_max_v"] == pytest.approx(1.55)
    assert "xdut.x2.xq2 at 2.000 us of ramp 1" in capsys.readouterr().out
    # a corner at 2.25 V is read from the end of its ramp
    figures = measure.bench_startup(tmp_path, startup_run(tmp_path, vdd=2.25))
    assert figures["vce_max_v"] == pytest.approx(1.30)


def test_startup_vce_without_a_collector_net_fails(tmp_path):
    args = startup_run(tmp_path)
    vce_runs(tmp_path, missing="v(out)")
    with pytest.raises(measure.MeasureError, match="lacks net out"):
        measure.bench_startup(tmp_path, args)


def test_startup_vce_with_vcc_short_of_its_range_fails(tmp_path):
    args = startup_run(tmp_path)
    vce_runs(tmp_path, vdd=2.2)
    with pytest.raises(measure.MeasureError, match="never reaches"):
        measure.bench_startup(tmp_path, args)


def test_startup_with_dead_control_path_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="control"):
        measure.bench_startup(tmp_path, startup_run(tmp_path, control_final=0.001))
    with pytest.raises(measure.MeasureError, match="floor"):
        measure.bench_startup(tmp_path, startup_run(tmp_path, control_final=0.001, working_control=0.001))


def test_dvdd_error_reads_the_larger_bump_after_settling(tmp_path):
    for late, early in ((0.03, 0.02), (0.02, 0.03)):
        dvdd_runs(tmp_path, late, early)
        assert measure.dvdd_error(tmp_path) == pytest.approx(0.03, abs=1e-4)


def test_dvdd_error_without_a_run_fails(tmp_path):
    dvdd_runs(tmp_path)
    (tmp_path / "start3.raw").unlink()
    with pytest.raises(raw.RawError):
        measure.dvdd_error(tmp_path)


def test_probe_floors():
    assert measure.probe_floors(["ptat", "control:0.1"]) == [("ptat", 0.0), ("control", 0.1)]
    with pytest.raises(measure.MeasureError):
        measure.probe_floors(["control:high"])


def test_startup_deck_writes_every_probe_of_the_post_line():
    root = Path(__file__).resolve().parent.parent
    with open(root / "signoff" / "humsteer.toml", "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    words = benches["startup"]["post"].split()
    probes = [name for name, _ in measure.probe_floors(words[words.index("--probes") + 1:])]
    assert "control" in probes
    deck = (root / benches["startup"]["deck"]).read_text().lower()
    writes = [line.split()[2:] for line in deck.splitlines() if line.startswith(("write start0", "write start1"))]
    assert len(writes) == 2 and all(written == ["v(vcc)", "supply", *probes] for written in writes)
    for name in ("start2", "start3"):
        assert f"write {name}.raw v(vcc) v(dvdd) steering" in deck
    for name in ("vce0", "vce1"):
        assert f"write {name}.raw $vcenets" in deck
    assert f'echo "$&supply {" ".join(f"$&{name}" for name in probes)}" >> working.txt' in deck


def test_startup_deck_saves_every_npn13g2_net_of_the_chain(tmp_path):
    """The deck's vcenets hold each collector and emitter net of the schematic chain."""
    root = Path(__file__).resolve().parent.parent
    deck = tmp_path / "chain.sp"
    deck.write_text("* chain\n" + "".join(f".include {path}\n" for path in sorted(CIRCUITS.glob("*.sp")))
                    + f".include {root / 'benches' / 'parts' / 'fixture.sp'}\n.end\n")
    nets = {device.nets[key] for device in netlist.devices(deck, [root])
            if device.model == "npn13g2" and device.name.startswith("xdut.") for key in "ce"}
    cards = netlist._cards(root / "benches" / "startup.sp", [root], set())
    listed = next(card for card in cards if card.startswith("set vcenets"))
    saved = set(listed.split("(", 1)[1].rsplit(")", 1)[0].split())
    assert nets - netlist.GLOBAL_NETS == saved


def two_pole(frequency, gain=1000.0, first=1e3, second=1e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    frequencies = [10 ** (1 + k / 50) for k in range(400)]
    loop = [two_pole(f) for f in frequencies]
    unity = next(f for f in (10 ** (3 + k / 10000) for k in range(50000)) if abs(two_pole(f)) <= 1)
    expected = 180 + math.degrees(cmath.phase(two_pole(unity)))
    assert measure.phase_margin(frequencies, loop) == pytest.approx(expected, abs=0.5)
    assert measure.unity_frequency(frequencies, loop) == pytest.approx(unity, rel=0.01)


def test_phase_margin_with_swapped_sign_fails():
    frequencies = [10 ** (1 + k / 50) for k in range(400)]
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, [-two_pole(f) for f in frequencies])


# ----------------------------------------------------------------------------
# Headroom scan
# ----------------------------------------------------------------------------
DECK = """* headroom test deck
.subckt pair VCC GND INP OUT
XQ1 OUT INP TAIL GND npn13G2 Nx=1
XQ2 VCC INP TAIL GND npn13G2 Nx=1
XM1 TAIL OUT GND GND sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=4u ps=4u
.ends pair
.subckt top VCC GND IN OUT
X1 VCC GND IN MID pair
X2 VCC GND MID OUT pair
.ends top
XDUT vcc 0 in out top
.control
op
.endc
.end
"""


def test_headroom_scan_in_both_orders(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    devices = netlist.devices(deck)
    assert [device.name for device in devices] == [
        "xdut.x1.xq1", "xdut.x1.xq2", "xdut.x1.xm1", "xdut.x2.xq1", "xdut.x2.xq2", "xdut.x2.xm1"]
    assert devices[3].nets == {"c": "out", "b": "xdut.mid", "e": "xdut.x2.tail", "bn": "0"}
    values = {"v(vcc)": 2.5, "v(in)": 1.6, "v(xdut.mid)": 1.9, "v(out)": 2.0,
              "v(xdut.x1.tail)": 0.8, "v(xdut.x2.tail)": 1.1}
    found = measure.headroom(devices, values)
    assert found["vce_max"] == (pytest.approx(1.7), "xdut.x1.xq2")
    assert found["vce_min"] == (pytest.approx(0.9), "xdut.x2.xq1")
    assert found["lv_mos_max"] == (pytest.approx(2.0), "xdut.x2.xm1")
    values.update({"v(xdut.x1.tail)": 1.1, "v(xdut.x2.tail)": 0.8, "v(in)": 1.9, "v(xdut.mid)": 1.6})
    found = measure.headroom(devices, values)
    assert found["vce_max"] == (pytest.approx(1.7), "xdut.x2.xq2")


def headroom_run(folder, deck):
    """A headroom run folder: the deck, one state and its operating point."""
    (folder / "run.sp").write_text(deck)
    (folder / "states.txt").write_text("states\n0 1.2 0\n")
    values = {"v(vcc)": 2.5, "v(in)": 1.6, "v(xdut.mid)": 1.9, "v(out)": 2.0,
              "v(xdut.x1.tail)": 0.8, "v(xdut.x2.tail)": 1.1, "v(xdut.vb)": 2.2}
    write_raw(folder / "head0.raw", "Operating Point", list(values), [list(values.values())])
    return argparse.Namespace(top="xdut.", vb_node="xdut.vb")


def kind_counts(figures):
    return tuple(figures[f"{kind}_count"] for kind in ("npn", "lv_nmos", "lv_pmos", "hv_nmos", "hv_pmos"))


def test_headroom_counts_devices_of_each_kind(tmp_path):
    figures = measure.bench_headroom(tmp_path, headroom_run(tmp_path, DECK))
    assert kind_counts(figures) == (4, 2, 0, 0, 0)
    assert figures["lv_mos_max_v"] == pytest.approx(2.0)

    # one pair of each MOS kind
    mixed = DECK.replace("XM1 TAIL OUT GND GND sg13_lv_nmos",
                         "XM2 TAIL OUT VCC VCC sg13_lv_pmos w=1u l=0.13u ad=1p as=1p pd=4u ps=4u\n"
                         "XM3 TAIL OUT GND GND sg13_hv_nmos w=1u l=0.45u ad=1p as=1p pd=4u ps=4u\n"
                         "XM4 TAIL OUT VCC VCC sg13_hv_pmos w=1u l=0.45u ad=1p as=1p pd=4u ps=4u\n"
                         "XM1 TAIL OUT GND GND sg13_lv_nmos")
    figures = measure.bench_headroom(tmp_path, headroom_run(tmp_path, mixed))
    assert kind_counts(figures) == (4, 2, 2, 2, 2)


def test_headroom_without_lv_mos_reads_none_present(tmp_path, capsys):
    high_voltage = DECK.replace("sg13_lv_nmos", "sg13_hv_nmos")
    figures = measure.bench_headroom(tmp_path, headroom_run(tmp_path, high_voltage))
    assert kind_counts(figures) == (4, 0, 0, 2, 0)
    assert figures["lv_mos_max_v"] == 0.0
    assert "no sg13_lv MOS scanned" in capsys.readouterr().out


def test_headroom_missing_node_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    with pytest.raises(netlist.NetlistError):
        measure.headroom(netlist.devices(deck), {"v(vcc)": 2.5})


def test_double_injection_recovers_loaded_loop():
    """A driver of gain A and output impedance Zs into a load ZL: T = A ZL/(Zs + ZL)."""
    class Plot(dict):
        def __getitem__(self, key):
            return dict.__getitem__(self, key)
    frequencies = [1e3, 1e6, 1e9]
    gain, source, load = 50.0, 2e3, 8e3
    # voltage run: the series source holds near - far = 1 V; the driver gives
    # -A v(far) behind Zs into the near side, the load draws v(far)/ZL
    far = -1 / (1 + gain + source / load)
    near = 1 + far
    voltage = Plot(frequency=[complex(f) for f in frequencies], near=[near + 0j] * 3, far=[far + 0j] * 3)
    # current run: 1 A into the near side, which splits between driver and load;
    # the probe is the share through the series source into the load
    level = 1 / (1 / load + (1 + gain) / source)
    probe = level / load
    current = Plot(frequency=[complex(f) for f in frequencies], probe=[probe + 0j] * 3)
    _, loop = measure.double_injection(voltage, current)
    assert loop[0] == pytest.approx(gain * load / (source + load))


# ----------------------------------------------------------------------------
# Loop opening
# ----------------------------------------------------------------------------
CELLS = """.subckt amp VCC GND IN OUT
XM1 OUT IN GND GND sg13_hv_nmos w=1u l=1u ad=1p as=1p pd=4u ps=4u
+ m=1
.ends amp
"""


def test_loop_opened_at_one_terminal():
    text = loopbench.opened(CELLS, "amp", "XM1", 2, "IN")
    assert "XM1 OUT IN_lgx GND GND" in text
    assert "VLGINJ IN IN_lgx dc 0 ac 0" in text and "ILGINJ 0 IN dc 0 ac 0" in text


def test_loop_opened_at_wrong_net_or_instance_fails():
    with pytest.raises(loopbench.LoopError):
        loopbench.opened(CELLS, "amp", "XM1", 2, "OUT")
    with pytest.raises(loopbench.LoopError):
        loopbench.opened(CELLS, "amp", "XM9", 2, "IN")


# ----------------------------------------------------------------------------
# Extracted input stage
# ----------------------------------------------------------------------------
EXTRACTED = Path(__file__).parent / "cases" / "extracted_input_stage.spice"
CHAIN = f"""* extracted chain test deck
.include {EXTRACTED}
.subckt chain VCC GND RFIP RFIN VB VBHI VBLO
XS1 VCC GND RFIP RFIN VB VBHI VBLO O1P O1N input_stage
.ends chain
XDUT vcc 0 rfip rfin vb vbhi vblo chain
.end
"""


def test_extracted_stage_keeps_every_npn(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(CHAIN)
    devices = netlist.devices(deck)
    assert len(devices) == 10
    assert all(device.model == "npn13g2" and device.name.startswith("xdut.xs1.") for device in devices)
    named = {device.name: device.nets for device in devices}
    assert named["xdut.xs1.x7"] == {"c": "xdut.o1p", "b": "rfin", "e": "xdut.xs1.ehi", "bn": "0"}
    assert named["xdut.xs1.xqtlp"] == {"c": "xdut.xs1.elop", "b": "vblo", "e": "xdut.xs1.etail", "bn": "0"}
    assert sum(nets["e"] == "xdut.xs1.ehi" for nets in named.values()) == 4


def test_unknown_model_fails(tmp_path):
    stage = tmp_path / "stage.spice"
    stage.write_text(EXTRACTED.read_text().replace("npn13g2 nx=8", "npn13g2_hv nx=8", 1))
    deck = tmp_path / "run.sp"
    deck.write_text(CHAIN.replace(str(EXTRACTED), str(stage)))
    with pytest.raises(netlist.NetlistError):
        netlist.devices(deck)


def extracted_sweep(folder, chain, rise=0.0):
    """Node voltages under a compressing tone, so that the peak VCE is known.

    The collector of the high-gain pair's positive side rises by rise volts a
    dB of input level above -20 dBm.
    """
    (folder / "run.sp").write_text(chain)
    levels = range(-20, 13)
    (folder / "levels.txt").write_text("levels\n" + "".join(f"{k} {level}\n" for k, level in enumerate(levels)))
    nodes = {"v(xdut.o1p)": 2.0, "v(xdut.o1n)": 1.9, "v(xdut.xs1.ehi)": 0.9, "v(xdut.xs1.elop)": 0.95,
             "v(xdut.xs1.elon)": 0.92, "v(xdut.xs1.etail)": 0.3}
    times = tone_times(8)
    for k, level in enumerate(levels):
        amplitude = measure.available_amplitude(level)
        tone = [amplitude * math.sin(2 * math.pi * FREQUENCY * t) for t in times]
        values = [*nodes.values()]
        values[0] += rise * (level + 20)
        rows = [[t, 2 * x - 0.8 * x ** 3, *values] for t, x in zip(times, tone)]
        write_raw(folder / f"comp{k}.raw", "Transient Analysis", ["time", "vout", *nodes], rows)


def test_compression_reads_extracted_stage(tmp_path):
    extracted_sweep(tmp_path, CHAIN)
    args = compression_args()
    args.vce_devices = ["xdut.xs1."]
    figures = measure.bench_compression(tmp_path, args)
    assert figures["vce_peak_v"] == pytest.approx(1.1)


def test_compression_peak_up_to_own_compression_point(tmp_path):
    extracted_sweep(tmp_path, CHAIN, rise=0.01)
    args = compression_args()
    args.vce_devices = ["xdut.xs1."]
    rated = measure.bench_compression(tmp_path, args)
    assert rated["vce_peak_v"] == pytest.approx(1.1 + 0.01 * 18)
    args.up_to_p1db = True
    swept = measure.bench_compression(tmp_path, args)
    last = math.floor(swept["p1db_dbm"])
    assert last > -2
    assert swept["vce_peak_v"] == pytest.approx(1.1 + 0.01 * (last + 20))


def test_compression_safe_level_of_a_rising_collector(tmp_path):
    extracted_sweep(tmp_path, CHAIN, rise=0.02)
    args = compression_args()
    args.vce_devices = ["xdut.xs1."]
    args.safe_vce = 1.5
    assert measure.bench_compression(tmp_path, args)["vce_safe_dbm"] == 0


def test_safe_level_stops_at_the_first_level_over_in_both_orders():
    levels = [-20, -2, 0, 2, 3, 4]
    vce = {-20: 1.2, -2: 1.4, 0: 1.45, 2: 1.49, 3: 1.52, 4: 1.48}
    peaks = [(vce[level] - 0.1 * k, f"x{k}", level) for level in levels for k in range(3)]
    for order in (1, -1):
        assert measure.safe_level(levels[::order], peaks[::order], 1.5) == 2


def test_safe_level_over_at_the_lowest_level_fails():
    with pytest.raises(measure.MeasureError):
        measure.safe_level([-20, -10], [(1.6, "x1", -20), (1.2, "x1", -10)], 1.5)


def test_compression_with_a_stage_missing_fails(tmp_path):
    extracted_sweep(tmp_path, CHAIN)
    args = compression_args()
    args.vce_devices = ["xdut.xs1.", "xdut.xs2."]
    with pytest.raises(measure.MeasureError):
        measure.bench_compression(tmp_path, args)


# ----------------------------------------------------------------------------
# Stage-1 gain
# ----------------------------------------------------------------------------
def test_stage1_picks_band_worst_in_both_orders(tmp_path):
    gains = [11.5, 11.2, 10.4, 11.0, 11.3, 11.4, 11.4, 11.3, 11.2, 11.1, 11.0, 10.9, 10.8]
    frequencies = [950e6 + 100e6 * k for k in range(13)]
    for order in (1, -1):
        write_raw(tmp_path / "stage1.raw", "AC Analysis", ["frequency", "vout"],
                  [[f, 0.5j * 10 ** (g / 20)] for f, g in zip(frequencies, gains[::order])], True)
        assert measure.bench_stage1(tmp_path, None)["gain_db"] == pytest.approx(10.4)


def test_stage1_short_sweep_fails(tmp_path):
    write_raw(tmp_path / "stage1.raw", "AC Analysis", ["frequency", "vout"],
              [[950e6 + 100e6 * k, 2.0] for k in range(12)], True)
    with pytest.raises(measure.MeasureError):
        measure.bench_stage1(tmp_path, None)


# ----------------------------------------------------------------------------
# Stage-2 gain
# ----------------------------------------------------------------------------
def stage2_raw(path, gains, source=0.2 - 0.1j):
    frequencies = [950e6 + 100e6 * k for k in range(len(gains))]
    rows = [[f, source, source * 1j * 10 ** (g / 20)] for f, g in zip(frequencies, gains)]
    write_raw(path / "stage2.raw", "AC Analysis", ["frequency", "vin", "vout"], rows, True)


def test_stage2_gain_of_known_ratio(tmp_path):
    stage2_raw(tmp_path, [9.37] * 13)
    assert measure.bench_stage2(tmp_path, None)["gain_db"] == pytest.approx(9.37)


def test_stage2_picks_band_worst_in_both_orders(tmp_path):
    gains = [9.9, 9.8, 9.6, 9.5, 9.4, 9.3, 9.2, 9.1, 9.0, 8.9, 8.7, 8.6, 8.54]
    for order in (1, -1):
        stage2_raw(tmp_path, gains[::order])
        assert measure.bench_stage2(tmp_path, None)["gain_db"] == pytest.approx(8.54)


def test_stage2_short_dead_or_garbled_sweep_fails(tmp_path):
    stage2_raw(tmp_path, [9.37] * 12)
    with pytest.raises(measure.MeasureError):
        measure.bench_stage2(tmp_path, None)
    stage2_raw(tmp_path, [9.37] * 13, source=0)
    with pytest.raises(measure.MeasureError):
        measure.bench_stage2(tmp_path, None)
    text = (tmp_path / "stage2.raw").read_text()
    (tmp_path / "stage2.raw").write_text(text.replace("vin", "vsig"))
    with pytest.raises(raw.RawError):
        measure.bench_stage2(tmp_path, None)
    stage2_raw(tmp_path, [9.37] * 13)
    text = (tmp_path / "stage2.raw").read_text()
    (tmp_path / "stage2.raw").write_text(text[:len(text) // 2])
    with pytest.raises(raw.RawError):
        measure.bench_stage2(tmp_path, None)

BANK = """.subckt bank VCC GND IN OUT
XQ1A OUT IN TAIL GND npn13G2 Nx=1 ; one of two units
XQ1B OUT IN TAIL GND npn13G2 Nx=1
XMP  OUT OUT VCC VCC sg13_hv_pmos w=2u l=1u ad=1p as=1p pd=4u ps=4u
XMT  TAIL VCC GND GND sg13_hv_nmos w=1u l=1u ad=1p as=1p pd=4u ps=4u
.ends bank
.subckt top VCC GND IN OUT
XB   VCC GND IN MID bank
XMO  OUT MID GND GND sg13_hv_nmos w=1u l=1u ad=1p as=1p pd=4u ps=4u
.ends top
"""


def test_loop_not_opened_at_one_unit_of_a_bank():
    with pytest.raises(loopbench.LoopError, match="bank"):
        loopbench.opened(BANK, "bank", "XQ1A", 2, "IN")
    assert "XMP OUT_lgx OUT VCC VCC" in loopbench.opened(BANK, "bank", "XMP", 1, "OUT")


def test_break_net_named_through_the_top_cell(monkeypatch):
    monkeypatch.setitem(loopbench.INSTANCES, "bank", "xdut.xb")
    assert loopbench.flat_net(BANK, BANK, "bank", "TAIL", "top") == "xdut.xb.tail"
    assert loopbench.flat_net(BANK, BANK, "bank", "OUT", "top") == "xdut.mid"
    with pytest.raises(loopbench.LoopError):
        loopbench.flat_net(BANK, BANK, "bank", "IN", "top")
    monkeypatch.setitem(loopbench.INSTANCES, "bank", "xdut.xc")
    with pytest.raises(loopbench.LoopError):
        loopbench.flat_net(BANK, BANK, "bank", "OUT", "top")


CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"


@pytest.mark.parametrize("loop", loopbench.LOOPS, ids=[entry[0] for entry in loopbench.LOOPS])
def test_every_loop_opens_in_its_cell(loop):
    _, cell, instance, position, net, _ = loop
    text = (CIRCUITS / f"{cell}.sp").read_text()
    result = loopbench.opened(text, cell, instance, position, net)
    assert f"VLGINJ {net} {net}_lgx dc 0 ac 0" in result
    near = loopbench.flat_net(text, (CIRCUITS / "humsteer.sp").read_text(), cell, net)
    assert near.startswith("xdut.")


# ----------------------------------------------------------------------------
# Noise budget
# ----------------------------------------------------------------------------
# output noise power of each device of the extracted chain deck, and the
# generators written under some of them
BUDGET = {
    "onoise_n.xdut.xs1.x0.nr1": 30.0,          # rppd INP to VB
    "onoise_n.xdut.xs1.x3.nr1": 10.0,          # rppd INN to VB
    "onoise_q.xdut.xs1.x7.qnpn13g2": 20.0,     # high-gain pair
    "onoise_r.xdut.xs1.x7.rsub": 1.0,
    "onoise_q.xdut.xs1.x11.qnpn13g2": 2.0,     # high-gain tail
    "onoise_n.xdut.xs1.x1.nr1": 1.0,           # RET
    "onoise_q.xdut.xs1.xqlp.qnpn13g2": 3.0,    # low-gain pair
    "onoise_n.xdut.xs1.x2.nr1": 8.0,           # load
    "onoise_n.xdut.xs1.x6.nr1": 2.0,           # common load
    "onoise_n.xdut.xs1.x4.nr1": 4.0,           # RE
    "onoise_r.xsrc.xlsp.rp": 5.0,
    "onoise_rrefs": 14.0,
}
GENERATORS = {
    "onoise_n.xdut.xs1.x0.nr1_body": 29.0,
    "onoise_q.xdut.xs1.x7.qnpn13g2_ic": 12.0,
    "onoise_q.xdut.xs1.x7.qnpn13g2_rbi": 5.0,
    "onoise_q.xdut.xs1.x7.qnpn13g2_rb": 2.0,
    "onoise_q.xdut.xs1.x7.qnpn13g2_re": 1.0,
    "onoise_q.xdut.xs1.x11.qnpn13g2_ic": 2.0,
    "onoise_r.xsrc.xlsp.rp_thermal": 5.0,
}


def budget_plot(total=100.0):
    powers = {"onoise_spectrum": total, **BUDGET, **GENERATORS}
    return raw.Plot("noise1", list(powers), [[math.sqrt(power)] for power in powers.values()])


def test_noise_budget_groups_extracted_stage_by_its_nets(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(CHAIN)
    shares = measure.noise_budget(budget_plot(), netlist.devices(deck, passives=True))
    assert shares["stage1_termination_pct"] == pytest.approx(40.0)
    assert shares["stage1_high_pair_pct"] == pytest.approx(21.0)
    assert shares["stage1_tails_pct"] == pytest.approx(3.0)
    assert shares["stage1_low_pair_pct"] == pytest.approx(3.0)
    assert shares["stage1_loads_pct"] == pytest.approx(10.0)
    assert shares["stage1_other_pct"] == pytest.approx(4.0)
    assert shares["source_pct"] == pytest.approx(5.0)
    assert shares["rest_pct"] == pytest.approx(14.0)
    assert shares["stage1_high_pair_collector_shot_pct"] == pytest.approx(12.0)
    assert shares["stage1_high_pair_base_resistance_pct"] == pytest.approx(7.0)
    assert shares["stage1_high_pair_emitter_resistance_pct"] == pytest.approx(1.0)
    assert shares["stage2_high_pair_pct"] == 0.0
    assert list(shares) == [f"{group}_pct" for group in measure.budget_groups()]


def test_noise_budget_that_misses_the_total_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(CHAIN)
    devices = netlist.devices(deck, passives=True)
    with pytest.raises(measure.MeasureError):
        measure.noise_budget(budget_plot(total=101.0), devices)
    plot = raw.Plot("noise1", list(BUDGET), [[math.sqrt(power)] for power in BUDGET.values()])
    with pytest.raises(measure.MeasureError):
        measure.noise_budget(plot, devices)


def test_noise_budget_bench_reads_its_raw_file(tmp_path):
    (tmp_path / "run.sp").write_text(CHAIN)
    source = 4 * 1.380649e-23 * 290 * 75
    powers = {"inoise_spectrum": source, "onoise_spectrum": 100.0, **BUDGET,
              "onoise_n.xdut.xs1.x0.nr1_body thermal noise": 29.0}
    write_raw(tmp_path / "budget.raw", "Noise Spectral Density Curves", list(powers),
              [[math.sqrt(power) for power in powers.values()]])
    figures = measure.bench_noise_budget(tmp_path, None)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2))
    assert figures["stage1_termination_pct"] == pytest.approx(40.0)


# ----------------------------------------------------------------------------
# Loop bench figures
# ----------------------------------------------------------------------------
LOOP_FREQUENCIES = [10 ** (1 + k / 50) for k in range(400)]


def loop_raws(folder, stem, loop_gains):
    """Voltage and current runs of a driver and load whose loop gain is loop_gains."""
    source, load = 2e3, 8e3
    voltage_rows, current_rows = [], []
    for frequency, wanted in zip(LOOP_FREQUENCIES, loop_gains):
        gain = wanted * (source + load) / load
        far = -1 / (1 + gain + source / load)
        level = 1 / (1 / load + (1 + gain) / source)
        voltage_rows.append([frequency, 1 + far, far])
        current_rows.append([frequency, level / load])
    write_raw(folder / f"{stem}_v.raw", "AC Analysis", ["frequency", "near", "far"], voltage_rows, True)
    write_raw(folder / f"{stem}_i.raw", "AC Analysis", ["frequency", "probe"], current_rows, True)


def expected_margin(second):
    unity = next(f for f in (10 ** (3 + k / 10000) for k in range(50000)) if abs(two_pole(f, second=second)) <= 1)
    return 180 + math.degrees(cmath.phase(two_pole(unity, second=second))), unity


def test_loop_bench_known_margin(tmp_path):
    loop_raws(tmp_path, "loop_squarer", [two_pole(f) for f in LOOP_FREQUENCIES])
    figures = measure.bench_loop(tmp_path, argparse.Namespace(loops=["squarer:1"]))
    margin, unity = expected_margin(1e6)
    assert figures["squarer_phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["squarer_unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["squarer_loop_gain_db"] == pytest.approx(60.0, abs=0.01)


def test_loop_bench_picks_least_margin_in_both_orders(tmp_path):
    margin, unity = expected_margin(1e6)
    for seconds in ((1e6, 1e8), (1e8, 1e6)):
        for index, second in enumerate(seconds):
            loop_raws(tmp_path, f"loop_bias{index}", [two_pole(f, second=second) for f in LOOP_FREQUENCIES])
        figures = measure.bench_loop(tmp_path, argparse.Namespace(loops=["bias:2"]))
        assert figures["bias_phase_margin_deg"] == pytest.approx(margin, abs=0.5)
        assert figures["bias_unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.01)


def test_loop_without_margin_leaves_its_own_figures_out(tmp_path, capsys):
    loop_raws(tmp_path, "loop_ref", [two_pole(f) for f in LOOP_FREQUENCIES])
    loop_raws(tmp_path, "loop_bias", [two_pole(f, gain=0.8) for f in LOOP_FREQUENCIES])
    figures = measure.bench_loop(tmp_path, argparse.Namespace(loops=["ref:1", "bias:1"]))
    assert "phase_margin_deg" in figures and "unity_gain_mhz" in figures
    assert "bias_phase_margin_deg" not in figures and "bias_unity_gain_mhz" not in figures
    assert figures["bias_loop_gain_db"] == pytest.approx(20 * math.log10(0.8), abs=0.01)
    note = capsys.readouterr().out
    assert "bias loop gives no phase margin" in note and "peaks at -1.94 dB" in note
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(tmp_path, argparse.Namespace(loops=["bias:1"]))


def test_loop_bench_with_missing_or_unknown_runs_fails(tmp_path):
    loop_raws(tmp_path, "loop_squarer", [two_pole(f) for f in LOOP_FREQUENCIES])
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(tmp_path, argparse.Namespace(loops=["squarer:2"]))
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(tmp_path, argparse.Namespace(loops=["mixer:1"]))
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(tmp_path, argparse.Namespace(loops=[]))
    (tmp_path / "loop_squarer_i.raw").unlink()
    with pytest.raises(raw.RawError):
        measure.bench_loop(tmp_path, argparse.Namespace(loops=["squarer:1"]))


# ----------------------------------------------------------------------------
# Two-tone IIP3
# ----------------------------------------------------------------------------
FIRST, SECOND = 959e6, 961e6
RECORD = [k * 1e-6 / 8192 for k in range(8192)]     # 1 us, 1 MHz bins


def cubic(x, linear=2.0, third=-0.8):
    return linear * x + third * x ** 3


def cubic_iip3(linear=2.0, third=-0.8):
    """IIP3 of a1 x + a3 x^3: the tone amplitude where |a1| A = 3/4 |a3| A^3."""
    amplitude = math.sqrt(4 / 3 * abs(linear / third))
    return 10 * math.log10(amplitude ** 2 / (2 * 75 * 1e-3))


def two_tones(level_dbm, frequencies=(FIRST, SECOND), times=RECORD):
    return measure.multitone(times, frequencies, measure.available_amplitude(level_dbm), seed=3)


def test_iip3_of_known_cubic_in_both_orders():
    output = cubic(two_tones(-20))
    for first, second in ((FIRST, SECOND), (SECOND, FIRST)):
        assert measure.two_tone_iip3(RECORD, output, first, second, -20) == pytest.approx(cubic_iip3(), abs=0.1)


def test_iip3_same_for_either_sign_of_cubic():
    compressing = measure.two_tone_iip3(RECORD, cubic(two_tones(-20), third=-0.8), FIRST, SECOND, -20)
    expanding = measure.two_tone_iip3(RECORD, cubic(two_tones(-20), third=0.8), FIRST, SECOND, -20)
    assert expanding == pytest.approx(compressing, abs=0.1)
    assert measure.two_tone_iip3(RECORD, cubic(two_tones(-20), third=-1.6), FIRST, SECOND, -20) \
        == pytest.approx(cubic_iip3(third=-1.6), abs=0.1)


def test_iip3_with_a_tone_missing_fails():
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.two_tone_iip3(RECORD, cubic(two_tones(-20, (FIRST,))), FIRST, SECOND, -20)


def test_iip3_of_linear_record_fails():
    with pytest.raises(measure.MeasureError, match="linear"):
        measure.two_tone_iip3(RECORD, cubic(two_tones(-20), third=0.0), FIRST, SECOND, -20)


def test_iip3_of_tone_off_its_bin_fails():
    output = cubic(two_tones(-20, (959.5e6, SECOND)))
    with pytest.raises(measure.MeasureError, match="between bins"):
        measure.two_tone_iip3(RECORD, output, 959.5e6, SECOND, -20)
    short = RECORD[:8000]
    with pytest.raises(measure.MeasureError, match="between bins"):
        measure.two_tone_iip3(short, cubic(two_tones(-20, times=short)), FIRST, SECOND, -20)


def test_iip3_of_uneven_record_fails():
    times = list(RECORD)
    times[100] += 0.3e-6 / 8192
    with pytest.raises(measure.MeasureError, match="uniformly"):
        measure.two_tone_iip3(times, cubic(two_tones(-20, times=times)), FIRST, SECOND, -20)


def two_tone_run(folder, level=-10.0):
    """A two-tone run folder as the deck writes it: both ends of a 1 us window."""
    (folder / "tone.txt").write_text(f"tone\n{level}\n")
    times = [20e-9 + k * 1e-6 / 8192 for k in range(8193)]
    output = cubic(two_tones(level, times=times))
    write_raw(folder / "two_tone.raw", "Transient Analysis (linearized)", ["time", "vout"],
              [[t, y] for t, y in zip(times, output)])
    return argparse.Namespace(tones=[FIRST, SECOND])


def test_two_tone_bench_reads_known_cubic(tmp_path):
    figures = measure.bench_two_tone(tmp_path, two_tone_run(tmp_path))
    assert figures["iip3_dbm"] == pytest.approx(cubic_iip3(), abs=0.1)
    assert figures["tone_dbm"] == -10.0


def test_two_tone_bench_truncated_raw_fails(tmp_path):
    args = two_tone_run(tmp_path)
    path = tmp_path / "two_tone.raw"
    text = path.read_text()
    path.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(raw.RawError):
        measure.bench_two_tone(tmp_path, args)


def test_two_tone_bench_garbled_raw_fails(tmp_path):
    args = two_tone_run(tmp_path)
    path = tmp_path / "two_tone.raw"
    lines = path.read_text().splitlines()
    output = lines.index("Values:") + 1 + 3 * 2000 + 1
    lines[output] = lines[output].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(raw.RawError):
        measure.bench_two_tone(tmp_path, args)


# ----------------------------------------------------------------------------
# Empty-channel ratio
# ----------------------------------------------------------------------------
EMPTY = 1510e6
CARRIERS = [950e6 + 40e6 * k for k in range(31) if 950e6 + 40e6 * k != EMPTY]
GRID = [k * 100e-9 / 4096 for k in range(4096)]     # 100 ns, 10 MHz bins, 41 GHz sampling


def carriers(frequencies=CARRIERS):
    return measure.multitone(GRID, frequencies, measure.available_amplitude(-20), seed=7)


def test_grid_has_thirty_carriers():
    assert len(CARRIERS) == 30 and CARRIERS[0] == 950e6 and CARRIERS[-1] == 2150e6


def test_empty_channel_ratio_is_third_order():
    stimulus = carriers()
    ratios = [measure.empty_channel_ratio(GRID, cubic(stimulus, linear=1.0, third=third), CARRIERS, EMPTY,
                                          20e6, stimulus) for third in (-0.005, -0.05)]
    assert ratios[0] - ratios[1] == pytest.approx(20.0, abs=0.1)
    assert ratios[1] > 0


def test_empty_channel_with_a_carrier_missing_fails():
    stimulus = carriers([f for f in CARRIERS if f != 1990e6])
    with pytest.raises(measure.MeasureError, match="1990 MHz is missing from the stimulus"):
        measure.empty_channel_ratio(GRID, cubic(stimulus, linear=1.0, third=-0.2), CARRIERS, EMPTY,
                                    20e6, stimulus)


def test_empty_channel_with_a_carrier_in_it_fails():
    stimulus = carriers(CARRIERS + [EMPTY])
    with pytest.raises(measure.MeasureError, match="not empty"):
        measure.empty_channel_ratio(GRID, cubic(stimulus, linear=1.0, third=-0.2), CARRIERS, EMPTY,
                                    20e6, stimulus)
    stimulus = carriers()
    output = cubic(stimulus, linear=1.0, third=-0.2)
    for empty, width in ((1550e6, 20e6), (1530e6, 40e6)):
        with pytest.raises(measure.MeasureError, match="inside"):
            measure.empty_channel_ratio(GRID, output, CARRIERS, empty, width, stimulus)



MODULATED_GRID = [k * 500e-9 / 8192 for k in range(8192)]     # 500 ns, 2 MHz bins, 16 GHz sampling


def test_modulated_carriers_hold_the_power_of_a_cosine():
    frequencies, amplitudes, phases = measure.modulated_components([1550e6], 0.1, seed=7)
    assert len(frequencies) == 17 and frequencies[0] == 1534e6 and frequencies[-1] == 1566e6
    assert sum(amplitudes ** 2) == pytest.approx(0.01)
    record = measure.modulated(MODULATED_GRID, [1550e6], 0.1, seed=7)
    assert sum(record ** 2) / len(record) == pytest.approx(0.005, rel=1e-6)


def test_modulated_empty_channel_ratio_is_third_order():
    stimulus = measure.modulated(MODULATED_GRID, CARRIERS, measure.available_amplitude(-20), seed=7)
    ratios = [measure.empty_channel_ratio(MODULATED_GRID, cubic(stimulus, linear=1.0, third=third), CARRIERS,
                                          EMPTY, 36e6, stimulus, carrier_width_hz=32e6) for third in (-0.005, -0.05)]
    assert ratios[0] - ratios[1] == pytest.approx(20.0, abs=0.1)
    with pytest.raises(measure.MeasureError, match="inside"):
        measure.empty_channel_ratio(MODULATED_GRID, stimulus, CARRIERS, EMPTY, 52e6, stimulus,
                                    carrier_width_hz=32e6)


# Datasheet plots
# ----------------------------------------------------------------------------
def gain_run(run):
    folder = run / "spec" / "gain" / "tt"
    folder.mkdir(parents=True)
    frequencies = [950e6 + 100e6 * k for k in range(13)]
    for name, gain in (("gain_max.raw", 30.0), ("gain_min.raw", -24.0)):
        write_raw(folder / name, "AC Analysis", ["frequency", "vout"],
                  [[f, 0.5 * 10 ** ((gain - k / 10) / 20)] for k, f in enumerate(frequencies)], True)
    return folder


def model_run(run, **changes):
    folder = run / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    record = {
        "temp_c": 27.0,
        "agreement": {"vctrl_v": [0.2, 1.2, 2.2, 0.2, 1.2, 2.2], "span": ["wide"] * 3 + ["fine"] * 3,
                      "model_db": [-24.0, 0.5, 30.0, 5.0, 16.0, 27.0],
                      "chain_db": [-24.2, 0.0, 30.1, 5.1, 16.2, 26.8]},
        "noise": {"vctrl_v": [0.2, 1.2, 2.2], "gain_db": [-24.0, 0.0, 30.0], "nf_db": [20.0, 11.0, 6.5]},
        "compression": {"input_dbm": [-20.0, 0.0, 10.0], "gain_db": [-24.0, -24.3, -26.0]},
        "two_tone": {"tones_hz": [959e6, 961e6], "input_dbm": -20.0, "iip3_dbm": 11.2},
        "channels": {"carriers_hz": [950e6 + 40e6 * k for k in range(31) if k != 14], "empty_hz": 1510e6,
                     "width_hz": 36e6, "input_dbm": -20.0, "ecr_dbc": 41.0},
    }
    for part, value in changes.items():
        record[part] = value
    (folder / "model.json").write_text(json.dumps(record))
    two_tone_hz = np.linspace(940e6, 980e6, 81)
    channels_hz = np.linspace(900e6, 2200e6, 261)
    np.savez(folder / "spectra.npz", two_tone_hz=two_tone_hz, two_tone_dbc=-100 + 0 * two_tone_hz,
             channels_hz=channels_hz, channels_dbc=-60 + 0 * channels_hz)
    return folder


def test_plot_is_small_and_written(tmp_path):
    gain_run(tmp_path / "run")
    model_run(tmp_path / "run")
    for name in ("gain_frequency", "model_agreement", "spectra"):
        assert plots.main([name, "--run", str(tmp_path / "run"), "--out", str(tmp_path)]) == 0
        png = tmp_path / f"{name}.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 2_000 < png.stat().st_size <= plots.MAX_BYTES


def test_plot_of_missing_run_fails_and_keeps_old_png(tmp_path, capsys):
    (tmp_path / "gain_frequency.png").write_bytes(b"old")
    assert plots.main(["gain_frequency", "--run", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    assert "no such run folder" in capsys.readouterr().err
    assert (tmp_path / "gain_frequency.png").read_bytes() == b"old"
    gain_run(tmp_path / "run")
    assert plots.main(["model_agreement", "--run", str(tmp_path / "run"), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "model_agreement.png").exists()


def test_plot_of_cut_or_garbled_input_fails(tmp_path):
    folder = gain_run(tmp_path / "run")
    text = (folder / "gain_min.raw").read_text()
    (folder / "gain_min.raw").write_text(text[:len(text) // 2])
    assert plots.main(["gain_frequency", "--run", str(tmp_path / "run"), "--out", str(tmp_path)]) == 1
    model_run(tmp_path / "short", agreement={"vctrl_v": [0.2, 1.2], "span": ["wide", "wide"],
                                             "model_db": [1.0, 2.0], "chain_db": [1.0]})
    assert plots.main(["model_agreement", "--run", str(tmp_path / "short"), "--out", str(tmp_path)]) == 1
    model_run(tmp_path / "no_iip3", two_tone={"tones_hz": [959e6, 961e6], "input_dbm": -20.0})
    assert plots.main(["spectra", "--run", str(tmp_path / "no_iip3"), "--out", str(tmp_path)]) == 1


def test_transistor_noise_figure_read_once(tmp_path):
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Note: noise\nnf_db = 6.27471\n\n")
    assert plots.transistor_nf(tmp_path) == pytest.approx(6.27471)
    (folder / "run.log").write_text("nf_db = 6.2\nnf_db = 7.1\n")
    with pytest.raises(plots.PlotError):
        plots.transistor_nf(tmp_path)
    (folder / "run.log").write_text("Transient op failed\n")
    with pytest.raises(plots.PlotError):
        plots.transistor_nf(tmp_path)


def test_compression_plot_reads_the_known_cubic(tmp_path):
    expected = cubic_sweep(tmp_path, list(range(-20, 13)))
    levels, gains = plots.compression_sweep(tmp_path)
    assert levels == list(range(-20, 13))
    assert gains[0] == pytest.approx(20 * math.log10(2.0), abs=0.05)
    assert measure.compression_point(levels, gains) == pytest.approx(expected, abs=0.1)


def code_table(gain, drift=lambda code, temp: 0.0, temp=27.0):
    """A code bench's table: gain(code) in dB at temp, then the drift codes over temperature."""
    magnitude = lambda db: measure.SOURCE_AVAILABLE_V * 10 ** (db / 20)
    lines = ["code"] + [f"{temp} {code} {magnitude(gain(code)):.12e}" for code in range(64)]
    lines += [f"{t} {code} {magnitude(gain(code) + drift(code, t)):.12e}"
              for t in (-20, 27, 120) for code in (16, 32, 48)]
    return lines


def test_code_figures_of_a_known_law(tmp_path):
    # 0.75 dB a code, one step of 0.25 dB at code 10 and one of 1.25 dB at code 40
    gain = lambda code: 0.75 * code - 0.5 * (code > 10) + 0.5 * (code > 40)
    drift = lambda code, temp: {16: 0.002, 32: 0.006, 48: 0.004}[code] * (temp + 20)
    (tmp_path / "code.txt").write_text("\n".join(code_table(gain, drift)) + "\n")
    figures = measure.bench_code(tmp_path, None)
    assert figures["range_db"] == pytest.approx(47.25, abs=1e-6)
    assert figures["min_step_db"] == pytest.approx(0.25, abs=1e-6)
    assert figures["max_step_db"] == pytest.approx(1.25, abs=1e-6)
    assert figures["linearity_db"] == pytest.approx(0.5, abs=1e-6)
    assert figures["drift_db"] == pytest.approx(0.84, abs=1e-6)


def test_code_linearity_against_the_end_point_line():
    # a bow of 1 dB at mid code on a straight 48 dB line, in both directions
    for sign in (1, -1):
        gains = [0.75 * code + sign * (1 - ((code - 31.5) / 31.5) ** 2) for code in range(64)]
        figures = measure.code_figures(gains)
        assert figures["linearity_db"] == pytest.approx(max(1 - ((c - 31.5) / 31.5) ** 2 for c in range(64)), abs=1e-9)
        assert figures["range_db"] == pytest.approx(47.25, abs=1e-9)


def test_code_step_down_reads_negative():
    gains = [0.75 * code for code in range(64)]
    gains[20] = gains[19] - 0.1
    figures = measure.code_figures(gains)
    assert figures["min_step_db"] == pytest.approx(-0.1, abs=1e-9)
    assert figures["max_step_db"] == pytest.approx(0.75 * 21 - gains[20], abs=1e-9)


def test_code_sweep_out_of_order_fails(tmp_path):
    lines = code_table(lambda code: 0.75 * code)
    lines[5], lines[6] = lines[6], lines[5]
    (tmp_path / "code.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_code(tmp_path, None)


def test_code_drift_reading_missing_fails(tmp_path):
    lines = code_table(lambda code: 0.75 * code)[:-1]
    (tmp_path / "code.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_code(tmp_path, None)


def test_code_truncated_row_fails(tmp_path):
    lines = code_table(lambda code: 0.75 * code)
    lines[30] = lines[30].rsplit(" ", 1)[0]
    (tmp_path / "code.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_code(tmp_path, None)


def ramp_record(final=4.0, overshoot=0.3, tau=200e-9):
    """Steering voltage rising from 2 to final VT at 1 us with a damped overshoot, and a step at 5 us."""
    times = [k * 5e-9 for k in range(1601)]
    values = []
    for t in times:
        if t < 1e-6:
            value = 2.0
        elif t < 5e-6:
            x = (t - 1e-6) / tau
            value = final - (final - 2.0) * math.exp(-x) * math.cos(x) + overshoot * math.exp(-x / 4) * math.sin(x)
        else:
            value = final + 0.5 * (1 - math.exp(-(t - 5e-6) / tau))
        values.append(value)
    return times, values


def test_ramp_settle_overshoot_and_step_of_a_known_record():
    times, values = ramp_record()
    gain = measure.law_lookup([0.0, 3.0, 10.0], [0.0, 3.0, 10.0])     # 1 dB per VT
    events = {"settle": (1e-6, 5e-6), "step": (5e-6, 8e-6)}
    figures = measure.ramp_figures(times, values, gain, events)
    window = [(t, v) for t, v in zip(times, values) if 1e-6 <= t <= 5e-6]
    final = window[-1][1]
    assert figures["overshoot_db"] == pytest.approx(max(v for _, v in window) - final, abs=1e-9)
    assert figures["overshoot_db"] > 0.1
    last_out = max(t for t, v in window if abs(v - final) > 0.05)
    assert figures["settle_us"] == pytest.approx((last_out - 1e-6) * 1e6, abs=1e-9)
    assert 0.3 < figures["settle_us"] < 3.0
    assert figures["max_step_db"] == pytest.approx(0.5, abs=5e-3)


def test_ramp_falling_load_reads_overshoot_below():
    times, values = ramp_record()
    mirrored = [4.0 - v for v in values]
    gain = measure.law_lookup([-10.0, 0.0, 10.0], [-10.0, 0.0, 10.0])
    events = {"settle": (1e-6, 5e-6), "step": (5e-6, 8e-6)}
    up = measure.ramp_figures(times, values, gain, events)
    down = measure.ramp_figures(times, mirrored, gain, events)
    assert down["overshoot_db"] == pytest.approx(up["overshoot_db"], abs=1e-9)
    assert down["settle_us"] == pytest.approx(up["settle_us"], abs=1e-9)


def test_ramp_law_lookup_halves_a_steeper_law():
    gain = measure.law_lookup([0.0, 1.0, 2.0], [0.0, 2.0, 3.0])
    assert gain(0.5) == pytest.approx(1.0)
    assert gain(1.5) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        gain(2.5)


def test_ramp_unsettled_window_fails():
    times, values = ramp_record(tau=3e-6)
    gain = measure.law_lookup([0.0, 10.0, 20.0], [0.0, 10.0, 20.0])
    with pytest.raises(measure.MeasureError):
        measure.ramp_figures(times, values, gain, {"settle": (1e-6, 5e-6), "step": (5e-6, 8e-6)})


def test_ramp_events_garbled_fails(tmp_path):
    (tmp_path / "ramp_steer.txt").write_text("steer\n0.8 1\n0.9 2\n1.0 3\n")
    (tmp_path / "ramp_law.txt").write_text("law\n0.8 0.1\n0.9 0.2\n1.0 0.3\n")
    (tmp_path / "ramp_events.txt").write_text("events\nsettle 2015\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_ramp(tmp_path, None)
