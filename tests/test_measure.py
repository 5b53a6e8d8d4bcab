# ----------------------------------------------------------------------------
# test_measure.py  Extractor cases with known answers
# ----------------------------------------------------------------------------
import argparse
import cmath
import math

import pytest

from humsteer import measure, netlist, raw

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
    return argparse.Namespace(frequency=FREQUENCY, cycles=4, rated_dbm=-2.0, vce_devices="")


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


def test_law_spans_at_27_c_only(tmp_path):
    lines = ["law"]
    for temp, slope in ((-20.0, 2.0), (27.0, 1.0), (120.0, 3.0)):
        for span, scale in ((0, 1.0), (1, 0.5)):
            for k in range(41):
                vctrl = 0.2 + 0.05 * k
                lines.append(f"{temp} {span} {vctrl} {0.5 * 10 ** (slope * scale * k / 20)}")
    (tmp_path / "law.txt").write_text("\n".join(reversed(lines[1:])).join(["law\n", "\n"]))
    figures = measure.bench_law(tmp_path, None)
    assert figures["wide_span_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["fine_span_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["fine_min_step_db"] == pytest.approx(0.5, abs=1e-6)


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
    (tmp_path / "power.txt").write_text("power\n0.2 2.5 -0.012\n1.2 2.5 -0.014\n2.2 2.5 -0.013\n")
    assert measure.bench_power(tmp_path, None)["power_mw"] == pytest.approx(35.0)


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
    from humsteer import loopbench
    text = loopbench.opened(CELLS, "amp", "XM1", 2, "IN")
    assert "XM1 OUT IN_lgx GND GND" in text
    assert "VLGINJ IN IN_lgx dc 0 ac 0" in text and "ILGINJ 0 IN dc 0 ac 0" in text


def test_loop_opened_at_wrong_net_or_instance_fails():
    from humsteer import loopbench
    with pytest.raises(loopbench.LoopError):
        loopbench.opened(CELLS, "amp", "XM1", 2, "OUT")
    with pytest.raises(loopbench.LoopError):
        loopbench.opened(CELLS, "amp", "XM9", 2, "IN")
