# ----------------------------------------------------------------------------
# test_model.py  Model fits against synthetic block sweeps
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from humsteer import model, modelbench, raw, spice

ROOT = Path(__file__).resolve().parent.parent
CELSIUS = 27.0


# ----------------------------------------------------------------------------
# Control path
# ----------------------------------------------------------------------------
def control_sweep(amplitude=0.52, centre=1.21, slope=1.07, offset=2.6e-3):
    vctrl = np.linspace(0.1, 2.3, 111)
    thermal = model.thermal_voltage(CELSIUS)
    return vctrl, amplitude * np.tanh((vctrl - centre) / (2 * slope * model.DIVIDER_UNITS * thermal)) + offset


def test_control_law_recovers_known_parameters():
    known = (0.52, 1.21, 1.07, 2.6e-3)
    law = model.ControlLaw.fit({"wide": control_sweep(*known), "fine": control_sweep(0.08, 1.2, 1.0, 0.0)}, CELSIUS)
    assert law.spans["wide"] == pytest.approx(known, rel=1e-6, abs=1e-9)
    assert law.residual({"wide": control_sweep(*known)}) < 1e-9


def test_control_law_amplitude_goes_with_temperature_squared():
    law = model.ControlLaw.fit({"wide": control_sweep(slope=1.0, offset=0.0)}, CELSIUS)
    hot = model.thermal_voltage(120.0)
    ratio = (120.0 + 273.15) / (CELSIUS + 273.15)
    expected = 0.52 * ratio ** 2 * math.tanh((1.4 - 1.21) / (2 * model.DIVIDER_UNITS * hot))
    assert float(law.steering(1.4, "wide", 120.0)) == pytest.approx(expected, rel=1e-6)


def test_control_law_with_a_short_sweep_fails():
    vctrl, steering = control_sweep()
    with pytest.raises(model.ModelError):
        model.ControlLaw.fit({"wide": (vctrl[:10], steering[:10])}, CELSIUS)


# ----------------------------------------------------------------------------
# Temperature laws
# ----------------------------------------------------------------------------
def test_temperature_law_passes_its_fits_and_holds_a_square_law():
    kelvin = lambda celsius: celsius + 273.15
    coefficients = model.quadratic(model.FIT_CELSIUS, [0.5 * (kelvin(t) / 300.15) ** 2 for t in model.FIT_CELSIUS])
    for celsius in (-20.0, 27.0, 64.0, 120.0):
        assert model.at_temperature(coefficients, celsius) == pytest.approx(0.5 * (kelvin(celsius) / 300.15) ** 2)
    with pytest.raises(model.ModelError):
        model.at_temperature(coefficients, 125.0)


def test_control_law_over_temperature_follows_its_three_fits():
    known = {t: (0.52 * (1 + 0.4 * (t - 27) / 100) ** 2, 1.21 + 0.01 * (t - 27) / 100, 1.07, 2.6e-3 * (t + 273.15) / 300.15)
             for t in (-20.0, 27.0, 64.0, 120.0)}
    sweep = lambda t: (np.linspace(0.1, 2.3, 111), known[t][0] * np.tanh((np.linspace(0.1, 2.3, 111) - known[t][1])
                       / (2 * known[t][2] * model.DIVIDER_UNITS * model.thermal_voltage(t))) + known[t][3])
    laws = {t: model.ControlLaw.fit({"wide": sweep(t)}, t) for t in model.FIT_CELSIUS}
    law = model.ControlLaw.over_temperature(laws, CELSIUS)
    assert law.parameters("wide", 64.0) == pytest.approx(known[64.0], rel=1e-6)
    vctrl, steering = sweep(64.0)
    assert law.steering(vctrl, "wide", 64.0) == pytest.approx(steering, abs=1e-9)


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------
def known_stage(name="stage2"):
    frequency = np.array([950e6, 1550e6, 2150e6])
    coefficients = np.array([[80 + 5j, 78 + 9j, 75 + 14j],
                             [55 - 3j, 54 - 5j, 52 - 8j],
                             [0.05 + 0.1j, 0.06 + 0.15j, 0.07 + 0.2j]])
    return model.Stage(name, CELSIUS, model.TAIL_CURRENT[name], 3.0, 230.0, -4e-3, frequency, coefficients)


def test_stage_fit_reproduces_known_stage_between_its_points():
    # rh, RE and vs trade against H, L and F, so the fit is judged on the gain
    # it gives between the sweep's steering points and not on each parameter
    stage = known_stage()
    thermal = model.thermal_voltage(CELSIUS)
    steering = np.linspace(-9, 9, 11) * thermal
    gains = np.array([stage.gain(v, stage.frequency) for v in steering])
    fitted = model.fit_stage("stage2", steering, stage.frequency, gains, CELSIUS, 1550e6)
    between = np.linspace(-8.1, 8.1, 10) * thermal
    for frequency in stage.frequency:
        expected = np.array([stage.gain(v, np.array([frequency]))[0] for v in between])
        found = np.array([fitted.gain(v, np.array([frequency]))[0] for v in between])
        assert np.max(np.abs(20 * np.log10(np.abs(found / expected)))) < 0.01
        assert np.max(np.abs(np.angle(found / expected))) < 1e-3


def test_stage_follows_its_fits_over_temperature():
    fits = {}
    for celsius in model.FIT_CELSIUS:
        stage = known_stage()
        stage.celsius = celsius
        stage.current *= (celsius + 273.15) / (CELSIUS + 273.15)
        stage.offset = -4e-3 + 2e-5 * (celsius - 27)
        stage.coefficients = stage.coefficients * (1 - 1e-3 * (celsius - 27))
        fits[celsius] = stage
    stage = fits[CELSIUS]
    stage.follow(fits)
    thermal = model.thermal_voltage(120.0)
    hot = fits[120.0]
    hot.drift = None
    for steering in np.linspace(-6, 6, 5) * thermal:
        assert stage.gain(steering, stage.frequency, 120.0) == pytest.approx(hot.gain(steering, hot.frequency, 120.0))
    assert stage.law(64.0)[2] == pytest.approx(-4e-3 + 2e-5 * 37)


def test_stage_gain_swings_from_low_pair_to_high_pair():
    stage = known_stage()
    thermal = model.thermal_voltage(CELSIUS)
    low = abs(stage.gain(-12 * thermal, np.array([1550e6]))[0])
    high = abs(stage.gain(12 * thermal, np.array([1550e6]))[0])
    current = model.TAIL_CURRENT["stage2"]
    assert low == pytest.approx(abs((54 - 5j) / (230 + 4 * thermal / current) + 0.06 + 0.15j), rel=0.01)
    assert high == pytest.approx(abs((78 + 9j) / (3 + 2 * thermal / current) + 0.06 + 0.15j), rel=0.01)


def stage_record(stage, steering, c2, c3, k, seconds, count=2000, rate=100e9):
    frequencies, phases = modelbench.record_tones()
    times = np.arange(count) / rate
    inputs = 0.08 * sum(np.cos(2 * np.pi * f * times + p) for f, p in zip(frequencies, phases))
    shaped = inputs + c2 * inputs ** 2 + c3 * inputs ** 3 + k * model.envelope(np.abs(inputs), rate, seconds) * inputs
    gain = stage.gain(steering, np.fft.rfftfreq(count, 1 / rate))
    return rate, inputs, np.fft.irfft(np.fft.rfft(shaped) * gain, count), frequencies


def test_large_signal_fit_recovers_known_terms():
    stage = known_stage("stage1")
    seconds = model.ENVELOPE_SECONDS[10]
    rate, inputs, outputs, tones = stage_record(stage, 0.0, -0.01, 0.14, -0.23, seconds)
    found = model.fit_large_signal(stage, 0.0, rate, inputs, outputs, tones)
    assert (found["c2"], found["c3"], found["k"]) == pytest.approx((-0.01, 0.14, -0.23), rel=1e-6)
    assert found["tau_s"] == seconds and found["residual"] < 1e-6


def test_large_signal_terms_of_a_memoryless_stage_have_no_envelope():
    stage = known_stage("stage1")
    rate, inputs, outputs, tones = stage_record(stage, 0.0, 0.0, -0.5, 0.0, 1e-9)
    found = model.fit_large_signal(stage, 0.0, rate, inputs, outputs, tones)
    assert found["c3"] == pytest.approx(-0.5, rel=1e-6) and abs(found["k"]) < 1e-6


def test_large_signal_fit_on_a_short_record_fails():
    stage = known_stage("stage1")
    rate, inputs, outputs, tones = stage_record(stage, 0.0, 0.0, -0.5, 0.0, 1e-9, count=200, rate=100e9)
    with pytest.raises(model.ModelError):
        model.fit_large_signal(stage, 0.0, rate, inputs, outputs, tones)


def test_record_tones_fall_on_the_record_grid():
    frequencies, phases = modelbench.record_tones()
    assert len(set(frequencies)) == modelbench.RECORD_TONES == len(phases)
    steps = np.array(frequencies) * modelbench.RECORD_PERIOD
    assert np.allclose(steps, np.round(steps)) and min(frequencies) >= 950e6 and max(frequencies) <= 2150e6


# ----------------------------------------------------------------------------
# Balun, cascade and noise
# ----------------------------------------------------------------------------
def nodal_balun(frequency, load):
    omega = 2 * np.pi * frequency
    inductor = 1 / (1j * omega * model.BALUN_L * (1 + 1 / model.INDUCTOR_Q * -1j))
    capacitor, block = 1j * omega * model.BALUN_C, 1j * omega * model.BLOCK_C
    matrix = np.zeros((5, 5), dtype=complex)
    for a, b, admittance in ((0, 1, inductor), (0, 2, capacitor), (1, None, capacitor), (2, None, inductor),
                             (1, 3, block), (2, 4, block), (3, None, 1 / load), (4, None, 1 / load),
                             (0, None, 1 / model.SOURCE_OHM)):
        matrix[a, a] += admittance
        if b is not None:
            matrix[b, b] += admittance
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance
    current = np.zeros(5, dtype=complex)
    current[0] = 1 / model.SOURCE_OHM
    voltage = np.linalg.solve(matrix, current)
    return voltage[3] - voltage[4]


def test_balun_matches_nodal_analysis():
    frequency = np.array([950e6, 1550e6, 2150e6])
    found = model.balun_gain(model.balun(frequency), np.full(3, 75.0 + 0j), np.full(3, 75.0 + 0j))
    expected = [nodal_balun(f, 75.0) for f in frequency]
    assert found == pytest.approx(expected, rel=1e-9)


def test_noise_groups_sum_each_device_once():
    plot = raw.Plot("noise1", ["onoise_spectrum", "onoise_q.xdut.xs2.xq1.qnpn13g2", "onoise_q.xdut.xs2.xq1.qnpn13g2_ic",
                               "onoise_q.xdut.xs2.xq1.qnpn13g2_ib", "onoise_r.xsrc.xlsp.rs", "onoise_r.xsrc.xlsp.rs_thermal",
                               "onoise_q.xmix.xqp.qnpn13g2"],
                    [[5.0], [3.0], [2.4], [1.8], [2.0], [2.0], [2.0 * math.sqrt(2)]])
    groups, total = modelbench.noise_groups(plot)
    assert total == pytest.approx(25.0)
    assert groups["stage2"] == pytest.approx(9.0)
    assert groups["source"] == pytest.approx(4.0)
    assert groups["mixer"] == pytest.approx(8.0)
    assert sum(groups.values()) == pytest.approx(21.0)


def test_noise_run_without_total_fails():
    plot = raw.Plot("noise1", ["onoise_r.xsrc.xlsp.rs"], [[2.0]])
    with pytest.raises(modelbench.BenchError):
        modelbench.noise_groups(plot)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def test_short_chain_table_fails(tmp_path):
    (tmp_path / "chain.txt").write_text("chain\n0 0.2 0.03\n0 0.4 0.05\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.read_chain(tmp_path)


def test_failed_deck_raises(tmp_path):
    with pytest.raises(spice.DeckError):
        spice.run(tmp_path, "broken", "* broken deck\n.include no_such_file.sp\n.end\n", ["broken.raw"])


def test_a_comparison_read_as_a_redirection_fails(tmp_path):
    deck = ("* redirection\nV1 a 0 1\nR1 a 0 1k\n.control\nlet k = 1\nlet code = 2\n"
            "let line = (k < code)*2\nop\nwrite broken.raw v(a)\n.endc\n.end\n")
    with pytest.raises(spice.DeckError, match="No such file"):
        spice.run(tmp_path, "broken", deck, ["broken.raw"])


def test_chain_deck_guesses_the_core_at_its_temperature():
    guesses = {celsius: [card for card in modelbench.chain_deck("h.spice", "n.spice", celsius, [("wide", 1.2)],
                                                                True).splitlines()
                         if card.startswith(".nodeset")] for celsius in (-20.0, 27.0, 120.0)}
    assert guesses == {-20.0: [".nodeset v(xdut.xptat.vbn)=0.766"], 27.0: [".nodeset v(xdut.xptat.vbn)=0.707"],
                       120.0: [".nodeset v(xdut.xptat.vbn)=0.591"]}


# ----------------------------------------------------------------------------
# Gain code
# ----------------------------------------------------------------------------
def design_widths():
    return modelbench.unit_widths((ROOT / "circuits/code_dac.sp").read_text())


def test_code_law_meets_its_calibration_and_rises_at_every_code():
    law = model.ControlLaw.fit({"wide": control_sweep()}, CELSIUS)
    ends = {0: 0.676, 63: 1.288}
    steering = {code: float(law.steering(vctrl, "wide")) for code, vctrl in ends.items()}
    code_law = model.CodeLaw.calibrate(law, design_widths(), steering)
    assert [code_law.vctrl(code) for code in ends] == pytest.approx(list(ends.values()), abs=1e-6)
    controls = [code_law.vctrl(code) for code in range(model.CODES)]
    assert min(np.diff(controls)) > 0
    step = (1.288 - 0.676) / 110.5
    assert controls[1] - controls[0] == pytest.approx(4.15 * step, rel=1e-6)


def test_code_law_outside_the_control_law_fails():
    law = model.ControlLaw.fit({"wide": control_sweep()}, CELSIUS)
    with pytest.raises(model.ModelError):
        model.CodeLaw.calibrate(law, design_widths(), {0: -0.6, 63: 0.1})


def test_unit_widths_of_an_extracted_dac_add_fingers_on_either_terminal():
    text = (ROOT / "circuits/code_dac.sp").read_text()
    text = text.replace("XU62  VDPD VB   TH62  GND sg13_hv_nmos w=2.75u",
                        "X7 TH62 VB VDPD GND sg13_hv_nmos w=1.5u m=1\nX8 VDPD VB TH62 GND sg13_hv_nmos w=0.00125m")
    assert modelbench.unit_widths(text)[62] == pytest.approx(2.75e-6)


def test_unit_widths_of_a_dac_with_a_unit_missing_fail():
    text = "\n".join(line for line in (ROOT / "circuits/code_dac.sp").read_text().splitlines()
                     if not line.startswith("XU31 "))
    with pytest.raises(modelbench.BenchError, match="TH31"):
        modelbench.unit_widths(text)


def test_code_deck_compares_with_no_redirection_in_let():
    deck = modelbench.code_deck("h.spice", "n.spice", 27.0)
    assert [line for line in deck.splitlines() if line.strip().startswith("let") and ("<" in line or ">" in line)] == []


def test_code_tables_with_a_flat_steering_voltage_fail(tmp_path):
    codes = modelbench.CHAIN_CODES
    (tmp_path / "code_steering.txt").write_text("steering\n" + "".join(f"{code} -0.120263\n" for code in codes))
    (tmp_path / "code_chain.txt").write_text("chain\n" + "".join(f"{code} 0.047246\n" for code in codes))
    with pytest.raises(modelbench.BenchError, match="does not rise"):
        modelbench.read_code(tmp_path)


def test_seeded_deck_starts_from_the_sweep_and_not_the_guess():
    plot = raw.Plot("dc", ["v-sweep", "v(xdut.xptat.vbn)", "v(xdut.xs1.vtop)", "v(xdut.xs1.x0.nr1)",
                           "v(n.xdut.xs1.x0.nr1#i1)", "v(vcc)"],
                    [[1.1, 1.2, 1.3], [0.70, 0.71, 0.72], [2.0, 2.1, 2.2], [1.0] * 3, [1.0] * 3, [2.5] * 3])
    deck = modelbench.chain_deck("h.spice", "n.spice", 27.0, [("wide", 1.2)], True, modelbench.seeds(plot, 1.2))
    assert [card for card in deck.splitlines() if card.startswith(".nodeset")] == \
        [".nodeset v(xdut.xptat.vbn)=0.71", ".nodeset v(xdut.xs1.vtop)=2.1"]
    with pytest.raises(modelbench.BenchError):
        modelbench.seeds(plot, 1.25)


def test_bench_without_signoff_environment_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(spice.DeckError, match="SIGNOFF_TEMP"):
        spice.environment("model")
