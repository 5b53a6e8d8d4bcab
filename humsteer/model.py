# ----------------------------------------------------------------------------
# model.py  Behavioural model of the Humsteer chain
# ----------------------------------------------------------------------------
"""Gain, noise figure and third-order response of the chain from its equations.

Control path. The divider gives vd = (VCTRL - V0) / N with N = 28, and the
PTAT-squared control pair and the span selection give the steering voltage

    v = A tanh(vd / (2 n VT)) + voff,

with A, V0, n and voff of each span fitted at -20, 27 and 120 C.

Stages. The tails split IT as the steering pair does,

    x = 1 / (1 + exp(-(v - vs) / VT)),

and each stage's gain is the sum of its two pairs' transconductances into the
shared loads, each pair with its own excess phase, and a feed-through,

    A(v, f) = H(f) gh + L(f) gl + F(f),
    gh = 1 / (rh + 2 VT / (x IT)),   gl = 1 / (RE + 4 VT / ((1 - x) IT)).

IT is the design's tail current, made PTAT. rh and RE are fitted at the
corner's temperature and held, and vs and the complex H, L and F at every
frequency are fitted from sweeps at -20, 27 and 120 C, so that they carry
what PTAT leaves out: the tails' rise over rsil and the interstage poles.
Every parameter fitted at the three temperatures follows the quadratic
through its fits,

    p(T) = p0 + p1 t + p2 t^2,   t = (T - 300.15 K) / 100 K,

which holds A's T^2 and voff's T exactly.

Large signal. At minimum gain the starved high-gain pair's emitter node
peak-detects at RF, so each stage's bias follows the envelope of its input.
Each stage is a memoryless polynomial with an envelope term ahead of its
linear gain A(v, f),

    w = u + c2 u^2 + c3 u^3 + k e u,   e = h * |u|,   h(f) = 1 / (1 + j f / fe),

where e is the rectified input seen through the envelope's single pole fe,
as a peak detector sees it. Its products grow as the square of the input
and not as the cube, as the transistors' two-tone products do. The terms
are fitted to an RF record of every stage in place in the chain at minimum
gain and the corner temperature, and hold only there.

Noise adds by the Friis formula, every stage's noise factor taken against the
source resistance at the stage-1 input and every gain as a voltage gain.
The balun and match are scikit-rf networks.

Gain code. Code c turns the DAC's units 0 to c-1 off, and each unit's current
moves the control pair's input through the DAC's output resistors in
proportion to its width. A code is taken to the VCTRL that gives the pair the
same input,

    VCTRL(c) = V0 + k (w0 + ... + w(c-1)),   widths in units of 1 um,

and from there through the control law and the stage laws. V0 and k come from
the steering voltage at codes 0 and 63 in the code mode.
"""

import math

import numpy as np
import skrf
from scipy import interpolate, optimize
from skrf.circuit import Circuit
from skrf.media import DefinedGammaZ0

from . import measure

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0 = 290.0
SOURCE_OHM = measure.SOURCE_OHM
DIVIDER_UNITS = 28
STAGES = ("stage1", "stage2", "stage3")
NOISE_GROUPS = ("source", "stage1", "stage2", "stage3", "mixer", "bias")

# balun and match, as in the benches' source
BALUN_L = 12e-9
BALUN_C = 1.1e-12
BLOCK_C = 47e-12
INDUCTOR_Q = 10.0

# time-domain records: 1 MHz bins up to the stage sweep's top frequency
RATE = 20.48e9
RECORD = 1e-6
SEED = 1510

BAND = np.linspace(950e6, 2150e6, 13)
TONES = (959e6, 961e6)
TONE_DBM = -20.0
CARRIER_DBM = -20.0
EMPTY = 1510e6
CHANNEL_WIDTH = 36e6
CARRIERS = [950e6 + 40e6 * k for k in range(31) if 950e6 + 40e6 * k != EMPTY]

# Carriers are noise-like, as modulated satellite carriers are: random phases
# on every 2 MHz bin within 16 MHz of each centre, periodic in 0.5 us.
# Unmodulated carriers hid 11 dB of the empty channel at slow_cold.
CARRIER_WIDTH = 32e6
CARRIER_SPACING = 2e6
DRIFT_CELSIUS = (-20.0, 8.0, 36.0, 64.0, 92.0, 120.0)

# sweep temperatures of the temperature laws, and the drift points that the
# model is held to against the transistor chain
FIT_CELSIUS = (-20.0, 27.0, 120.0)
LAW_SCALE_K = 100.0
DRIFT_VCTRL = (1.0, 1.2, 1.4)
DRIFT_HZ = (950e6, 1550e6, 2150e6)

# largest miss of a stage's fitted law on its own sweep, above which the sweep
# is taken as broken (an operating point that settled in another state)
FIT_LIMIT_DB = 1.0

# design tail currents at 27 C, from the stages' tail resistors
TAIL_CURRENT = {"stage1": 4.3e-3, "stage2": 3.25e-3, "stage3": 3.25e-3}

# RF record of the large-signal fit: the bins fitted, and the envelope time
# constants tried
FIT_BAND = (700e6, 2600e6)
ENVELOPE_SECONDS = np.geomspace(0.1e-9, 30e-9, 25)


class ModelError(ValueError):
    """A fit or an evaluation that can't be made from the block sweeps."""


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def noise_group(device):
    """Group of a device's noise, from its flat instance name."""
    device = device.lower()
    for stage in ("1", "2", "3"):
        if device.startswith(f"xdut.xs{stage}."):
            return f"stage{stage}"
    if device.startswith("xsrc.") or device.startswith("rsrc"):
        return "source"
    if device.startswith("xmix."):
        return "mixer"
    return "bias"


# ----------------------------------------------------------------------------
# Temperature laws
# ----------------------------------------------------------------------------
def _law_variable(celsius):
    return (np.asarray(celsius, dtype=float) - 27.0) / LAW_SCALE_K


def quadratic(celsius, values):
    """p0, p1 and p2 of the quadratic through values at three temperatures.

    values holds one row (of any shape) for each temperature, and so does
    the result, one row for each coefficient.
    """
    values = np.asarray(values)
    if len(celsius) != 3 or len(set(celsius)) != 3 or values.shape[0] != 3:
        raise ModelError(f"a temperature law needs fits at three temperatures, not {list(celsius)}")
    matrix = np.vander(_law_variable(celsius), 3, increasing=True)
    return np.linalg.solve(matrix, values.reshape(3, -1)).reshape(values.shape)


def at_temperature(coefficients, celsius):
    if not FIT_CELSIUS[0] - 1e-9 <= celsius <= FIT_CELSIUS[-1] + 1e-9:
        raise ModelError(f"{celsius:g} C is outside the temperature laws' {FIT_CELSIUS[0]:g} to {FIT_CELSIUS[-1]:g} C")
    t = _law_variable(celsius)
    return coefficients[0] + coefficients[1] * t + coefficients[2] * t ** 2


# ----------------------------------------------------------------------------
# Control path
# ----------------------------------------------------------------------------
def _control_curve(vctrl, amplitude, centre, slope, offset, thermal):
    return amplitude * np.tanh((vctrl - centre) / (2 * slope * DIVIDER_UNITS * thermal)) + offset


class ControlLaw:
    def __init__(self, spans, celsius, drift=None, swept=None):
        self.spans = spans              # span: (amplitude, centre, slope, offset) at Tc
        self.celsius = celsius
        self.drift = drift              # span: quadratics of the four over temperature
        self.swept = swept              # VCTRL range of the sweeps that the law is fitted to

    @classmethod
    def fit(cls, sweeps, celsius):
        thermal = thermal_voltage(celsius)
        spans, ends = {}, []
        for span, (vctrl, steering) in sweeps.items():
            vctrl, steering = np.asarray(vctrl), np.asarray(steering)
            if len(vctrl) < 20:
                raise ModelError(f"{span} control sweep has {len(vctrl)} points")
            guess = (np.ptp(steering) / 2 / math.tanh(0.5), 1.2, 1.0, float(np.median(steering)))
            try:
                found, _ = optimize.curve_fit(
                    lambda v, a, c, s, o: _control_curve(v, a, c, s, o, thermal), vctrl, steering, p0=guess)
            except (RuntimeError, ValueError) as error:
                raise ModelError(f"{span} control law did not fit: {error}") from None
            spans[span] = tuple(float(value) for value in found)
            ends.append((float(np.min(vctrl)), float(np.max(vctrl))))
        return cls(spans, celsius, swept=(max(low for low, _ in ends), min(high for _, high in ends)))

    @classmethod
    def over_temperature(cls, laws, celsius):
        """The law at Tc, its parameters following quadratics through laws fitted at three temperatures."""
        if celsius not in laws:
            raise ModelError(f"no control law fitted at the corner's {celsius:g} C")
        temperatures = sorted(laws)
        spans = laws[celsius].spans
        drift = {span: quadratic(temperatures, [laws[t].spans[span] for t in temperatures]) for span in spans}
        return cls(spans, celsius, drift, laws[celsius].swept)

    def parameters(self, span, celsius):
        if self.drift is not None:
            return tuple(float(value) for value in at_temperature(self.drift[span], celsius))
        amplitude, centre, slope, offset = self.spans[span]
        ratio = (celsius + KELVIN) / (self.celsius + KELVIN)
        return amplitude * ratio ** 2, centre, slope, offset * ratio

    def steering(self, vctrl, span, celsius=None):
        celsius = self.celsius if celsius is None else celsius
        return _control_curve(np.asarray(vctrl, dtype=float), *self.parameters(span, celsius),
                              thermal_voltage(celsius))

    def residual(self, sweeps):
        return max(float(np.max(np.abs(self.steering(vctrl, span) - np.asarray(steering))))
                   for span, (vctrl, steering) in sweeps.items())


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------
def share(steering, offset, thermal):
    return 1.0 / (1.0 + np.exp(-(np.asarray(steering) - offset) / thermal))


class Stage:
    def __init__(self, name, celsius, current, high_ohm, low_ohm, offset, frequency, coefficients):
        self.name = name
        self.celsius = celsius
        self.current = current          # tail current IT at Tc
        self.high_ohm = high_ohm        # rh
        self.low_ohm = low_ohm          # RE and the lo pair's own series resistance
        self.offset = offset            # vs
        self.frequency = frequency
        self.coefficients = coefficients  # H, L, F on the frequency grid, shape (3, n)
        self.large = None               # steering, c2, c3, k and the envelope time constant
        self.drift = None               # quadratics over temperature of (rh, RE, vs) and of H, L, F

    def follow(self, stages):
        """Take rh, RE, vs, H, L and F as quadratics through this stage fitted at three temperatures."""
        if stages.get(self.celsius) is not self:
            raise ModelError(f"{self.name} temperature fits do not include its own at {self.celsius:g} C")
        temperatures = sorted(stages)
        fits = [stages[t] for t in temperatures]
        if any(not np.array_equal(fit.frequency, self.frequency) for fit in fits):
            raise ModelError(f"{self.name} temperature fits are on different frequency grids")
        self.drift = (quadratic(temperatures, [(fit.high_ohm, fit.low_ohm, fit.offset) for fit in fits]),
                      quadratic(temperatures, [fit.coefficients for fit in fits]))

    def law(self, celsius):
        """rh, RE, vs and H, L, F at one temperature."""
        if self.drift is None:
            return self.high_ohm, self.low_ohm, self.offset * self.celsius_ratio(celsius), self.coefficients
        resistances, coefficients = self.drift
        high_ohm, low_ohm, offset = at_temperature(resistances, celsius)
        return high_ohm, low_ohm, offset, at_temperature(coefficients, celsius)

    def conductances(self, steering, celsius=None):
        celsius = self.celsius if celsius is None else celsius
        high_ohm, low_ohm, offset, _ = self.law(celsius)
        thermal = thermal_voltage(celsius)
        current = self.current * self.celsius_ratio(celsius)
        x = share(steering, offset, thermal)
        high = 1.0 / (high_ohm + 2 * thermal / (x * current))
        low = 1.0 / (low_ohm + 4 * thermal / ((1 - x) * current))
        return high, low

    def gain(self, steering, frequency, celsius=None):
        celsius = self.celsius if celsius is None else celsius
        high, low = self.conductances(steering, celsius)
        terms = [np.interp(frequency, self.frequency, row.real) + 1j * np.interp(frequency, self.frequency, row.imag)
                 for row in self.law(celsius)[3]]
        return terms[0] * high + terms[1] * low + terms[2]

    def distort(self, signal, rate):
        """w = u + c2 u^2 + c3 u^3 + k e u of a periodic record at rate, e = h * |u|."""
        if self.large is None:
            raise ModelError(f"{self.name} has no large-signal fit")
        c2, c3, k, seconds = (self.large[name] for name in ("c2", "c3", "k", "tau_s"))
        return signal + c2 * signal ** 2 + c3 * signal ** 3 + k * envelope(np.abs(signal), rate, seconds) * signal

    def celsius_ratio(self, celsius):
        return (celsius + KELVIN) / (self.celsius + KELVIN)


def fit_stage(name, steering, frequency, gains, celsius, reference, start=None):
    """Stage parameters from its gain at every steering point.

    gains has shape (steering points, frequencies). The tail current is the
    design's, made PTAT, because H and L take up any scale of the
    transconductances and only the loop gains IT rh and IT RE shape the law.
    rh, RE and vs are fitted at the reference frequency, and at every
    frequency the complex H, L and F then follow by linear least squares.
    Given start, a fit of the same stage at another temperature, rh and RE
    are held at its values and vs alone is fitted, because rh, RE and vs
    trade against H, L and F, and fits that wander along that trade at each
    temperature give no law between them.
    """
    thermal = thermal_voltage(celsius)
    current = TAIL_CURRENT[name] * (celsius + KELVIN) / (27.0 + KELVIN)
    steering = np.asarray(steering)
    column = int(np.argmin(np.abs(frequency - reference)))
    measured = gains[:, column]
    weights = 1.0 / np.abs(gains)

    def design(parameters):
        stage = Stage(name, celsius, current, parameters[0], parameters[1], parameters[2], frequency, None)
        high, low = stage.conductances(steering)
        return np.stack([high, low, np.ones_like(high)], axis=1)

    def solve(matrix, values, weight):
        found, *_ = np.linalg.lstsq(matrix * weight[:, None], values * weight, rcond=None)
        return found

    def full(parameters):
        """rh, RE and vs from the parameters that the fit moves."""
        return tuple(parameters) if start is None else (start.high_ohm, start.low_ohm, parameters[0])

    if start is None:
        first, scale = (5.0, 250.0, 0.0), (5.0, 100.0, thermal)
        bounds = ((0.0, 0.0, -5 * thermal), (200.0, 5e3, 5 * thermal))
    else:
        offset = start.offset * (celsius + KELVIN) / (start.celsius + KELVIN)
        first, scale = (float(np.clip(offset, -4.9 * thermal, 4.9 * thermal)),), (thermal,)
        bounds = ((-5 * thermal,), (5 * thermal,))

    def residual(parameters):
        matrix = design(full(parameters))
        found = solve(matrix, measured, weights[:, column])
        error = (matrix @ found - measured) * weights[:, column]
        return np.concatenate([error.real, error.imag])

    try:
        result = optimize.least_squares(residual, first, x_scale=scale, max_nfev=400, bounds=bounds)
    except ValueError as error:
        raise ModelError(f"{name} gain fit failed: {error}") from None
    if not result.success:
        raise ModelError(f"{name} gain fit did not converge: {result.message}")
    worst = 20 * math.log10(1 + float(np.max(np.abs(result.fun))))
    if worst > FIT_LIMIT_DB:
        raise ModelError(f"{name} gain law misses its own sweep by {worst:.2f} dB at {reference / 1e6:.0f} MHz")
    matrix = design(full(result.x))
    coefficients = np.stack([solve(matrix, gains[:, k], weights[:, k]) for k in range(len(frequency))], axis=1)
    high_ohm, low_ohm, offset = (float(value) for value in full(result.x))
    return Stage(name, celsius, current, high_ohm, low_ohm, offset, frequency, coefficients)


def envelope(values, rate, seconds):
    """A periodic record seen through a single pole of time constant seconds."""
    frequency = np.fft.rfftfreq(len(values), 1 / rate)
    return np.fft.irfft(np.fft.rfft(values) / (1 + 2j * np.pi * frequency * seconds), len(values))


def fit_large_signal(stage, steering, rate, inputs, outputs, tones):
    """c2, c3, k and the envelope time constant of a stage from its RF record.

    inputs and outputs are the stage's input and output over one period of
    the tones, in steady state. Its distortion, the output less the linear gain times the
    input, is fitted on the bins of FIT_BAND that hold no tone, by linear
    least squares at each envelope time constant, keeping the best.
    """
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    frequency = np.fft.rfftfreq(len(inputs), 1 / rate)
    gain = stage.gain(steering, frequency)
    distortion = np.fft.rfft(outputs) - gain * np.fft.rfft(inputs)
    tone_bins = {int(round(tone / frequency[1])) for tone in tones}
    bins = [k for k in range(len(frequency)) if FIT_BAND[0] <= frequency[k] <= FIT_BAND[1] and k not in tone_bins]
    if len(bins) < 8:
        raise ModelError(f"{stage.name} RF record has {len(bins)} bins to fit")

    def solve(seconds):
        power = inputs ** 2
        columns = [power, power * inputs, envelope(np.abs(inputs), rate, seconds) * inputs]
        matrix = np.stack([(gain * np.fft.rfft(column))[bins] for column in columns], axis=1)
        matrix = np.concatenate([matrix.real, matrix.imag])
        target = np.concatenate([distortion[bins].real, distortion[bins].imag])
        found, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        return found, float(np.linalg.norm(matrix @ found - target) / np.linalg.norm(target))

    fits = [(solve(seconds), seconds) for seconds in ENVELOPE_SECONDS]
    (found, residual), seconds = min(fits, key=lambda fit: fit[0][1])
    stage.large = {"steering": float(steering), "c2": float(found[0]), "c3": float(found[1]),
                   "k": float(found[2]), "tau_s": float(seconds), "residual": residual}
    return stage.large


# ----------------------------------------------------------------------------
# Balun and match
# ----------------------------------------------------------------------------
def balun(frequency):
    """Z matrix of the source's lattice balun and DC blocks: ports SRC, RFP, RFN."""
    grid = skrf.Frequency.from_f(np.maximum(frequency, 1e6), unit="hz")
    media = DefinedGammaZ0(grid, z0=50)
    omega = 2 * np.pi * grid.f

    def inductor(name):
        network = media.inductor(BALUN_L) ** media.resistor(omega * BALUN_L / INDUCTOR_Q)
        network.name = name
        return network

    top, bottom = inductor("lsp"), inductor("lgn")
    cross = media.capacitor(BALUN_C, name="csn")
    shunt = media.capacitor(BALUN_C, name="cgp")
    block_p = media.capacitor(BLOCK_C, name="cbp")
    block_n = media.capacitor(BLOCK_C, name="cbn")
    source = Circuit.Port(grid, "src", z0=SOURCE_OHM)
    positive = Circuit.Port(grid, "rfp", z0=50)
    negative = Circuit.Port(grid, "rfn", z0=50)
    ground = Circuit.Ground(grid, "gnd", z0=50)
    connections = [[(source, 0), (top, 0), (cross, 0)],
                   [(top, 1), (shunt, 1), (block_p, 0)],
                   [(cross, 1), (bottom, 1), (block_n, 0)],
                   [(block_p, 1), (positive, 0)],
                   [(block_n, 1), (negative, 0)],
                   [(shunt, 0), (bottom, 0), (ground, 0)]]
    return Circuit(connections).network.z


def balun_gain(impedance, positive, negative):
    """Differential voltage at RFP-RFN per volt of open-circuit source.

    Each output is loaded to ground by its side of the stage-1 input, whose
    termination sets both its differential and its common-mode impedance.
    """
    loads = np.zeros(impedance.shape, dtype=complex)
    loads[:, 0, 0] = SOURCE_OHM
    loads[:, 1, 1] = positive
    loads[:, 2, 2] = negative
    drive = np.zeros(impedance.shape[:2], dtype=complex)
    drive[:, 0] = 1.0
    currents = np.linalg.solve(impedance + loads, drive[..., None])[..., 0]
    return -positive * currents[:, 1] + negative * currents[:, 2]


# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------
def stage_gains(responses):
    return {"stage1": np.array([r["o1"] / r["vin"] for r in responses]),
            "stage2": np.array([r["o2"] / r["o1"] for r in responses]),
            "stage3": np.array([r["mix"] / r["o2"] for r in responses])}


class Amplifier:
    def __init__(self, law, stages, steering, frequency, inputs, noise, celsius):
        self.law = law
        self.stages = stages
        self.steering = np.asarray(steering)
        self.frequency = frequency
        self.inputs = inputs            # stage-1 input impedance of each side, (steering, side, frequency)
        self.noise = noise              # (steering, input-referred density of each group at 2150 MHz)
        self.celsius = celsius
        self.balun_z = balun(frequency)

    @classmethod
    def fit(cls, law, steering, frequency, responses, noise, record, celsius, others=None):
        """others maps each other temperature of the laws to its stage sweep (steering, responses)."""
        gains = stage_gains(responses)
        stages = [fit_stage(name, steering, frequency, gains[name], celsius, 1550e6) for name in STAGES]
        if others:
            for stage in stages:
                fits = {celsius: stage}
                for other, (points, found) in others.items():
                    fits[other] = fit_stage(stage.name, points, frequency, stage_gains(found)[stage.name], other,
                                            1550e6, stage)
                stage.follow(fits)
        minimum = float(law.steering(record["vctrl"], record["span"]))
        for stage, (into, out) in zip(stages, (("vin", "o1"), ("o1", "o2"), ("o2", "mix"))):
            fit_large_signal(stage, minimum, record["rate"], record[into], record[out], record["tones"])
        inputs = np.array([[r["vip"] / r["iip"], r["vin_n"] / r["iin_n"]] for r in responses])
        column = int(np.argmin(np.abs(frequency - 2150e6)))
        referred = []
        for index, groups in noise:
            response = responses[index]
            after = {"source": response["mix"] / response["vin"], "stage1": response["mix"] / response["vin"],
                     "bias": response["mix"] / response["vin"], "stage2": response["mix"] / response["o1"],
                     "stage3": response["mix"] / response["o2"], "mixer": np.ones_like(response["mix"])}
            referred.append((steering[index], {name: groups[name] / abs(after[name][column]) ** 2
                                               for name in NOISE_GROUPS}))
        return cls(law, stages, steering, frequency, inputs, referred, celsius)

    # small signal
    def input_impedance(self, steering, frequency):
        spline = interpolate.interp1d(self.steering, self.inputs, axis=0, bounds_error=False,
                                      fill_value=(self.inputs[0], self.inputs[-1]))
        sides = spline(steering)
        return [np.interp(frequency, self.frequency, side.real) + 1j * np.interp(frequency, self.frequency, side.imag)
                for side in sides]

    def front(self, steering, frequency):
        z = np.stack([np.stack([np.interp(frequency, self.frequency, self.balun_z[:, i, j].real)
                                + 1j * np.interp(frequency, self.frequency, self.balun_z[:, i, j].imag)
                                for j in range(3)], axis=-1) for i in range(3)], axis=-2)
        return balun_gain(z, *self.input_impedance(steering, frequency))

    def gains(self, steering, frequency, celsius=None):
        return [stage.gain(steering, frequency, celsius) for stage in self.stages]

    def response(self, vctrl, span, frequency, celsius=None):
        steering = float(self.law.steering(vctrl, span, celsius))
        total = self.front(steering, frequency)
        for gain in self.gains(steering, frequency, celsius):
            total = total * gain
        return total

    def gain_db(self, vctrl, span, frequency, celsius=None):
        return 20 * np.log10(np.abs(self.response(vctrl, span, np.atleast_1d(frequency), celsius))
                             / measure.SOURCE_AVAILABLE_V)

    # noise
    def noise_figure_db(self, vctrl, span, frequency=2150e6):
        """Friis: F = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + (Fmix - 1)/(G1 G2 G3)."""
        steering = float(self.law.steering(vctrl, span))
        frequency = np.atleast_1d(float(frequency))
        source = 4 * BOLTZMANN * T0 * SOURCE_OHM * abs(self.front(steering, frequency)[0]) ** 2
        points = [point for point, _ in self.noise]
        density = {name: float(np.exp(np.interp(steering, points, np.log([groups[name] for _, groups in self.noise]))))
                   for name in NOISE_GROUPS}
        first, second, third = (abs(gain[0]) ** 2 for gain in self.gains(steering, frequency))
        excess = [(density["source"] + density["stage1"] + density["bias"]) / source,
                  density["stage2"] / source, density["stage3"] / source, density["mixer"] / source]
        factor = 1 + excess[0] + excess[1] / first + excess[2] / (first * second) + excess[3] / (first * second * third)
        return 10 * math.log10(factor)

    # large signal
    def output(self, source, vctrl, span, celsius=None):
        """Voltage at the mixer bases for an open-circuit source record at RATE.

        Only the steering voltage and temperature of the large-signal fit,
        minimum gain at the corner temperature, are modelled.
        """
        steering = float(self.law.steering(vctrl, span, celsius))
        fitted = self.stages[0].large["steering"]
        if abs(steering - fitted) > 1e-3 * thermal_voltage(self.celsius) or (celsius not in (None, self.celsius)):
            raise ModelError(f"large-signal terms are fitted at steering {fitted:.4f} V and {self.celsius:g} C only")
        frequency = np.fft.rfftfreq(len(source), 1 / RATE)
        signal = np.fft.irfft(np.fft.rfft(source) * self.front(steering, frequency), len(source))
        for stage, gain in zip(self.stages, self.gains(steering, frequency, celsius)):
            signal = np.fft.irfft(np.fft.rfft(stage.distort(signal, RATE)) * gain, len(source))
        return signal


def record_times():
    return np.arange(int(round(RATE * RECORD))) / RATE


def compression(amplifier, levels_dbm, vctrl=0.2, span="wide", frequency=1550e6):
    times = record_times()
    gains = []
    for dbm in levels_dbm:
        amplitude = 2 * measure.available_amplitude(dbm)
        spectrum = measure.Spectrum(times, amplifier.output(amplitude * np.cos(2 * np.pi * frequency * times),
                                                            vctrl, span))
        tone = spectrum.amplitudes[spectrum.bin(frequency, "tone")]
        gains.append(20 * math.log10(tone / (amplitude / 2)))
    return gains


def spectrum_dbc(times, output, frequencies):
    """Power of every bin against the mean of the tones or carriers, in dB."""
    spectrum = measure.Spectrum(times, output)
    reference = np.mean([spectrum.power(spectrum.bin(f, "tone")) for f in frequencies])
    bins = np.arange(len(spectrum.amplitudes)) * spectrum.resolution
    return bins, 10 * np.log10(np.maximum(spectrum.amplitudes ** 2 / reference, 1e-30))


def drift_record(amplifier, drift):
    """Gains and spreads over FIT_CELSIUS at the drift points, transistors' and model's.

    drift maps (celsius, vctrl, frequency) to the transistor chain's gain in dB.
    """
    try:
        chain = np.array([[[drift[(celsius, vctrl, frequency)] for celsius in FIT_CELSIUS] for frequency in DRIFT_HZ]
                          for vctrl in DRIFT_VCTRL])
    except KeyError as missing:
        raise ModelError(f"no transistor gain at drift point {missing}") from None
    modelled = np.array([[[float(amplifier.gain_db(vctrl, "wide", frequency, celsius)[0]) for celsius in FIT_CELSIUS]
                          for frequency in DRIFT_HZ] for vctrl in DRIFT_VCTRL])
    curve = [float(celsius) for celsius in np.arange(FIT_CELSIUS[0], FIT_CELSIUS[-1] + 1, 10.0)]
    return {"temp_c": list(FIT_CELSIUS), "vctrl_v": list(DRIFT_VCTRL), "frequency_hz": list(DRIFT_HZ),
            "chain_db": chain.tolist(), "model_db": modelled.tolist(),
            "chain_spread_db": np.ptp(chain, axis=2).tolist(), "model_spread_db": np.ptp(modelled, axis=2).tolist(),
            "curve_temp_c": curve,
            "curve_db": [[[float(amplifier.gain_db(vctrl, "wide", frequency, celsius)[0]) for celsius in curve]
                          for frequency in DRIFT_HZ] for vctrl in DRIFT_VCTRL]}


def temperature_laws(amplifier):
    """p0, p1 and p2 of every scalar parameter's quadratic over temperature."""
    if amplifier.law.drift is None or any(stage.drift is None for stage in amplifier.stages):
        raise ModelError("the model has no temperature laws")
    def rows(names, coefficients):
        return {name: [float(value) for value in coefficients[:, k]] for k, name in enumerate(names)}

    return {"variable": "(T - 300.15 K) / 100 K",
            "control": {span: rows(("amplitude_v", "centre_v", "slope", "offset_v"), coefficients)
                        for span, coefficients in amplifier.law.drift.items()},
            "stages": {stage.name: rows(("high_ohm", "low_ohm", "offset_v"), stage.drift[0])
                       for stage in amplifier.stages}}


def figures(amplifier, chain, drift, code):
    """Figures of the model, the record for the datasheet and the spectra.

    drift maps (celsius, vctrl, frequency) to the transistor chain's gain in
    dB, and code holds the code law and the transistor chain's steering
    voltage and gain at each of its codes in the code mode.
    """
    found = {}
    temp = amplifier.celsius
    modelled = [float(amplifier.gain_db(vctrl, span, 1550e6)[0]) for span, vctrl, _ in chain]
    found["gain_error_db"] = max(abs(m - c) for m, (_, _, c) in zip(modelled, chain))
    found["gain_max_db"] = float(np.min(amplifier.gain_db(2.2, "wide", BAND)))
    found["gain_min_db"] = float(np.max(amplifier.gain_db(0.2, "wide", BAND)))
    found["nf_db"] = amplifier.noise_figure_db(2.2, "wide")

    times = record_times()
    tone_amplitude = 2 * measure.available_amplitude(TONE_DBM)
    two_tone = tone_amplitude * sum(np.cos(2 * np.pi * f * times) for f in TONES)
    tone_output = amplifier.output(two_tone, 0.2, "wide")
    found["iip3_dbm"] = measure.two_tone_iip3(times, tone_output, TONES[0], TONES[1], TONE_DBM)

    carrier_amplitude = 2 * measure.available_amplitude(CARRIER_DBM)
    stimulus = measure.modulated(times, CARRIERS, carrier_amplitude, SEED, CARRIER_WIDTH, CARRIER_SPACING)
    carrier_output = amplifier.output(stimulus, 0.2, "wide")
    found["ecr_dbc"] = measure.empty_channel_ratio(times, carrier_output, CARRIERS, EMPTY, CHANNEL_WIDTH,
                                                   stimulus, CARRIER_WIDTH)
    unmodulated = measure.multitone(times, CARRIERS, carrier_amplitude, SEED)
    found["ecr_unmodulated_dbc"] = measure.empty_channel_ratio(
        times, amplifier.output(unmodulated, 0.2, "wide"), CARRIERS, EMPTY, CHANNEL_WIDTH, unmodulated)

    # spreads over temperature at the drift bench's controls and frequencies
    for vctrl, name in ((1.2, "drift_db"), (1.0, "spread_1v0_db"), (1.4, "spread_1v4_db")):
        found[name] = max(float(np.ptp([amplifier.gain_db(vctrl, "wide", f, celsius)[0] for celsius in DRIFT_CELSIUS]))
                          for f in DRIFT_HZ)

    # against the transistor chain's spreads
    spreads = drift_record(amplifier, drift)
    found["drift_error_db"] = float(np.max(np.abs(np.array(spreads["model_spread_db"])
                                                  - np.array(spreads["chain_spread_db"]))))

    controls = [round(0.2 + 0.1 * k, 2) for k in range(21)]
    levels = [-20.0, -12.0, -8.0, -6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0, 8.0, 10.0, 12.0]
    record = {
        "temp_c": temp,
        "agreement": {"vctrl_v": [c for _, c, _ in chain], "span": [s for s, _, _ in chain],
                      "model_db": modelled, "chain_db": [g for _, _, g in chain]},
        "noise": {"vctrl_v": controls,
                  "gain_db": [float(amplifier.gain_db(c, "wide", 2150e6)[0]) for c in controls],
                  "nf_db": [amplifier.noise_figure_db(c, "wide") for c in controls]},
        "compression": {"input_dbm": levels, "gain_db": compression(amplifier, levels)},
        "two_tone": {"tones_hz": list(TONES), "input_dbm": TONE_DBM, "iip3_dbm": found["iip3_dbm"]},
        "channels": {"carriers_hz": CARRIERS, "empty_hz": EMPTY, "width_hz": CHANNEL_WIDTH,
                     "carrier_width_hz": CARRIER_WIDTH, "spacing_hz": CARRIER_SPACING, "seed": SEED,
                     "input_dbm": CARRIER_DBM, "ecr_dbc": found["ecr_dbc"],
                     "ecr_unmodulated_dbc": found["ecr_unmodulated_dbc"]},
        "law": {"temp_c": list(FIT_CELSIUS), "vctrl_v": controls,
                "wide_db": [[float(amplifier.gain_db(c, "wide", 1550e6, t)[0]) for c in controls] for t in FIT_CELSIUS],
                "fine_db": [[float(amplifier.gain_db(c, "fine", 1550e6, t)[0]) for c in controls] for t in FIT_CELSIUS]},
        "drift": spreads,
        "parameters": {"control": amplifier.law.spans,
                       "stages": {s.name: {"current_a": s.current, "high_ohm": s.high_ohm, "low_ohm": s.low_ohm,
                                           "offset_v": s.offset,
                                           "large_signal": s.large}
                                  for s in amplifier.stages}},
        "temperature_laws": temperature_laws(amplifier),
    }
    found["code_error_db"], record["code"] = code_agreement(amplifier, *code)

    tone_bins, tone_dbc = spectrum_dbc(times, tone_output, TONES)
    carrier_bins, carrier_dbc = spectrum_dbc(times, carrier_output, CARRIERS)
    keep = (tone_bins >= 900e6) & (tone_bins <= 1020e6)
    band = (carrier_bins >= 800e6) & (carrier_bins <= 2300e6)
    spectra = {"two_tone_hz": tone_bins[keep], "two_tone_dbc": tone_dbc[keep],
               "channels_hz": carrier_bins[band], "channels_dbc": carrier_dbc[band]}
    return found, record, spectra


# ----------------------------------------------------------------------------
# Gain code
# ----------------------------------------------------------------------------
CODES = 64
CODE_SPAN = "wide"
CODE_FREQUENCY = 1550e6
CALIBRATION_CODES = (0, 63)

# the DAC's unit device, w=1u l=8u, in which its widths are counted
UNIT_WIDTH = 1e-6

def equivalent_control(law, steering, span=CODE_SPAN):
    """VCTRL at which the control law gives a steering voltage."""
    if law.swept is None:
        raise ModelError("the control law holds no range of VCTRL that it was fitted over")
    low, high = law.swept

    def miss(vctrl):
        return float(law.steering(vctrl, span)) - steering

    if miss(low) * miss(high) > 0:
        raise ModelError(f"steering voltage {steering * 1e3:.2f} mV is outside the {span} law "
                         f"over VCTRL {low} to {high} V")
    return optimize.brentq(miss, low, high, xtol=1e-9)


class CodeLaw:
    """Equivalent VCTRL of every code, from the widths of the DAC's units.

    V0 (code 0) and k (VCTRL per unit) are found from the steering voltage at
    the two calibration codes, taken back through the control law.
    """

    def __init__(self, widths, bottom, per_unit):
        widths = np.asarray(widths, dtype=float)
        if widths.shape != (CODES - 1,) or not np.all(widths > 0):
            raise ModelError(f"the code DAC needs {CODES - 1} units of positive width, got {widths.size}")
        self.widths = widths
        self.bottom = bottom            # V0
        self.per_unit = per_unit        # k
        self.switched = np.concatenate([[0.0], np.cumsum(widths)]) / UNIT_WIDTH

    @classmethod
    def calibrate(cls, law, widths, steering):
        """Law through the steering voltages read at CALIBRATION_CODES, given as {code: volts}."""
        missing = [code for code in CALIBRATION_CODES if code not in steering]
        if missing:
            raise ModelError(f"no steering voltage at calibration code {', '.join(map(str, missing))}")
        code_law = cls(widths, 0.0, 0.0)
        low, high = CALIBRATION_CODES
        controls = {code: equivalent_control(law, steering[code]) for code in CALIBRATION_CODES}
        code_law.per_unit = (controls[high] - controls[low]) / (code_law.switched[high] - code_law.switched[low])
        if not code_law.per_unit > 0:
            raise ModelError(f"code {high} steers no higher than code {low} "
                             f"({steering[high] * 1e3:.2f} against {steering[low] * 1e3:.2f} mV)")
        code_law.bottom = controls[low] - code_law.per_unit * code_law.switched[low]
        return code_law

    def vctrl(self, code):
        return self.bottom + self.per_unit * self.switched[code]


def code_agreement(amplifier, code_law, steering, measured):
    """Largest miss of the model's gain at the transistors' codes, and the record.

    steering and measured map each code of the transistor chain in the code
    mode to its steering voltage and its gain in dB.
    """
    if not measured:
        raise ModelError("no transistor gain in the code mode to compare with")
    controls = [float(code_law.vctrl(code)) for code in range(CODES)]
    modelled = [float(amplifier.gain_db(vctrl, CODE_SPAN, CODE_FREQUENCY)[0]) for vctrl in controls]
    error = max(abs(modelled[code] - gain) for code, gain in measured.items())
    codes = sorted(measured)
    record = {"temp_c": amplifier.celsius, "frequency_hz": CODE_FREQUENCY, "span": CODE_SPAN,
              "code": list(range(CODES)), "vctrl_v": controls,
              "steering_v": [float(amplifier.law.steering(vctrl, CODE_SPAN)) for vctrl in controls],
              "model_db": modelled,
              "chain_code": codes, "chain_steering_v": [steering[code] for code in codes],
              "chain_db": [measured[code] for code in codes],
              "calibration_code": list(CALIBRATION_CODES), "bottom_v": code_law.bottom,
              "per_unit_v": code_law.per_unit,
              "unit_width_um": [float(width / UNIT_WIDTH) for width in code_law.widths]}
    return error, record
