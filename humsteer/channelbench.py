# ----------------------------------------------------------------------------
# channelbench.py  Empty channel of the transistor chain under carriers
# ----------------------------------------------------------------------------
"""Command bench for the transistors' empty-channel ratio, run by signoff at each corner.

The chain is driven with the model's own carriers and phases, so that its
figure stands beside model.ecr_dbc at the same corner.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure, model, modelbench, raw, spice

ROOT = Path(__file__).resolve().parent.parent

# minimum gain, as in the model's carrier records
VCTRL = 0.2
RANGE = 0

# one period of the modulated carriers after the settling time, on a fixed step
SETTLE_S = 0.1e-6
RECORD_S = 0.5e-6
STEP_S = 10e-12

# output spectrum kept for the datasheet, as the model bench keeps its own
BAND_HZ = (800e6, 2300e6)


class BenchError(RuntimeError):
    """A record that is not the one the deck was asked for."""


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def carrier_amplitude():
    return 2 * measure.available_amplitude(model.CARRIER_DBM)


def carrier_width(unmodulated):
    # A comb of zero width is one bin per carrier, drawn from the seed exactly
    # as multitone draws its phases.
    return 0.0 if unmodulated else model.CARRIER_WIDTH


def components(unmodulated=False):
    """Frequency, peak amplitude and phase of every cosine of the model's carrier record."""
    return measure.modulated_components(model.CARRIERS, carrier_amplitude(), model.SEED,
                                        carrier_width(unmodulated), model.CARRIER_SPACING)


def stimulus(times, unmodulated=False):
    """The model's own record of the open-circuit source voltage."""
    return measure.modulated(times, model.CARRIERS, carrier_amplitude(), model.SEED, carrier_width(unmodulated),
                             model.CARRIER_SPACING)


def source_cards(frequencies, amplitudes, phases):
    """SIN sources in series from node sig to ground, one for each cosine."""
    return spice.cosine_sources("sig", frequencies, amplitudes, phases)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(header, netlist, celsius, sources, title, settle=SETTLE_S, record=RECORD_S, probes=()):
    lines = [f"* Humsteer channel bench, {title}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'benches/parts/fixture.sp'}",
             f".include {ROOT / 'benches/parts/controls.sp'}",
             ".option gmin=1e-11"]

    # operating point as in the model bench's chain deck
    lines += [*modelbench.first_guess(celsius),
              "VCC  vcc 0 {vdd}",
              *sources]

    # Only the mixer bases are saved, because ngspice otherwise keeps every
    # node of the chain and the source over 60,000 steps in memory. The step
    # is held at STEP_S, and linearize puts the output on that grid from the
    # settling time to the end, both ends written.
    lines += [*modelbench.CONTROL,
              f"alter VCTRLS dc = {VCTRL}",
              f"alter VRANGES dc = {RANGE}",
              " ".join(["save v(xmix.bp) v(xmix.bn)", *probes]),
              f"tran {STEP_S:g} {settle + record:g} {settle:g} {STEP_S:g}",
              "let vout = v(xmix.bp) - v(xmix.bn)",
              " ".join(["linearize vout", *probes]),
              " ".join(["write channels.raw vout", *probes]),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def read_record(folder, settle=SETTLE_S, record=RECORD_S):
    """Times and output of the linearized record, the repeated last sample dropped."""
    plot = raw.only(folder / "channels.raw")
    times = np.real(np.asarray(plot["time"]))[:-1]
    output = np.real(np.asarray(plot["vout"]))[:-1]
    count = int(round(record / STEP_S))
    if len(times) != count:
        raise BenchError(f"channels.raw holds {len(times)} samples, not {count}")
    if abs(times[0] - settle) > STEP_S / 100:
        raise BenchError(f"channels.raw starts at {times[0]:.6g} s, not {settle:.6g} s")
    return times, output


def figures(times, output, unmodulated=False):
    source = stimulus(times, unmodulated)
    ratio = measure.empty_channel_ratio(times, output, model.CARRIERS, model.EMPTY, model.CHANNEL_WIDTH, source,
                                        carrier_width(unmodulated))
    bins, dbc = model.spectrum_dbc(times, output, model.CARRIERS)
    band = (bins >= BAND_HZ[0]) & (bins <= BAND_HZ[1])
    return {"ecr_dbc": ratio}, {"channels_hz": bins[band], "channels_dbc": dbc[band]}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="humsteer.channelbench")
    parser.add_argument("--unmodulated", action="store_true", help="one cosine a carrier, as multitone makes")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, celsius = spice.environment("channel")
        sources = source_cards(*components(args.unmodulated))
        title = "unmodulated carriers" if args.unmodulated else "modulated carriers"
        spice.run(folder, "channels", deck(header, netlist, celsius, sources, title), ["channels.raw"])
        times, output = read_record(folder)
        found, spectra = figures(times, output, args.unmodulated)
    except (BenchError, spice.DeckError, measure.MeasureError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    np.savez(folder / "spectra.npz", **spectra)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
