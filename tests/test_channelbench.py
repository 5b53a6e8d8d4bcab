# ----------------------------------------------------------------------------
# test_channelbench.py  Channel bench sources against the model's records
# ----------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from humsteer import channelbench, measure, model

TIMES = np.array([0.0, 1.234e-9, 0.1e-6, 0.2345678e-6, 0.4999e-6, 0.6e-6])
SIN = re.compile(r"(\S+) (\S+) (\S+) dc 0 sin\(0 (\S+) (\S+) 0 0 (\S+)\)$")


def parsed(cards):
    found = []
    for card in cards:
        match = SIN.match(card)
        assert match, f"unparsed source card: {card}"
        name, plus, minus, amplitude, frequency, degrees = match.groups()
        found.append((name, plus, minus, float(amplitude), float(frequency), float(degrees)))
    return found


def record_times():
    count = int(round(channelbench.RECORD_S / channelbench.STEP_S))
    return channelbench.SETTLE_S + np.arange(count) * channelbench.STEP_S


def source_voltage(cards, times):
    """Open-circuit voltage of the series sources as ngspice's SIN gives it."""
    total = np.zeros(len(times))
    for _, _, _, amplitude, frequency, degrees in parsed(cards):
        total += amplitude * np.sin(2 * math.pi * frequency * times + math.radians(degrees))
    return total


# ----------------------------------------------------------------------------
# Source cards
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("unmodulated", [False, True])
def test_sources_give_the_model_record(unmodulated):
    cards = channelbench.source_cards(*channelbench.components(unmodulated))
    amplitude = 2 * measure.available_amplitude(model.CARRIER_DBM)
    if unmodulated:
        record = measure.multitone(TIMES, model.CARRIERS, amplitude, model.SEED)
    else:
        record = measure.modulated(TIMES, model.CARRIERS, amplitude, model.SEED, model.CARRIER_WIDTH,
                                   model.CARRIER_SPACING)
    assert np.max(np.abs(record)) > 0.05
    assert source_voltage(cards, TIMES) == pytest.approx(record, abs=1e-9)


def test_source_counts():
    bins = int(round(model.CARRIER_WIDTH / model.CARRIER_SPACING)) + 1
    assert len(channelbench.source_cards(*channelbench.components())) == bins * len(model.CARRIERS)
    assert len(channelbench.source_cards(*channelbench.components(True))) == len(model.CARRIERS)


def test_sources_form_one_chain_from_sig_to_ground():
    cards = parsed(channelbench.source_cards(*channelbench.components()))
    names = [card[0].lower() for card in cards]
    assert len(set(names)) == len(names)
    assert cards[0][1] == "sig" and cards[-1][2] == "0"
    for before, after in zip(cards, cards[1:]):
        assert before[2] == after[1]
    inner = [node for card in cards for node in card[1:3] if node not in ("sig", "0")]
    assert all(inner.count(node) == 2 for node in inner)


def test_source_phases_stay_within_a_turn():
    for unmodulated in (False, True):
        degrees = [card[5] for card in parsed(channelbench.source_cards(*channelbench.components(unmodulated)))]
        assert min(degrees) >= 0 and max(degrees) < 360


# ----------------------------------------------------------------------------
# Deck and record
# ----------------------------------------------------------------------------
def test_deck_holds_the_record_window_and_saves_only_the_mixer_bases(tmp_path):
    sources = channelbench.source_cards(*channelbench.components())
    text = channelbench.deck(tmp_path / "header.spice", tmp_path / "cells.spice", 27.0, sources,
                             "modulated carriers")
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert "tran 1e-11 6e-07 1e-07 1e-11" in lines
    assert "save v(xmix.bp) v(xmix.bn)" in lines
    assert "write channels.raw vout" in lines
    assert "alter VCTRLS dc = 0.2" in lines and "alter VRANGES dc = 0" in lines
    assert "set num_threads=1" in lines
    assert sum(line.startswith("VSIG") for line in lines) == len(sources)
    assert not any("klu" in line.lower() for line in lines)


def test_a_distorted_record_gives_a_finite_ratio():
    times = record_times()
    source = channelbench.stimulus(times)
    output = 0.03 * source + 0.3 * (0.03 * source) ** 3
    found, spectra = channelbench.figures(times, output)
    assert 20 < found["ecr_dbc"] < 120
    assert spectra["channels_hz"][0] >= channelbench.BAND_HZ[0]
    assert len(spectra["channels_hz"]) == len(spectra["channels_dbc"])


def test_a_linear_record_fails():
    times = record_times()
    with pytest.raises(measure.MeasureError):
        channelbench.figures(times, 0.03 * channelbench.stimulus(times, True), True)
