# ----------------------------------------------------------------------------
# test_sweepbench.py  Fine and drift commands: full decks at corners, the
#                     sampled rows' points at mismatch samples
# ----------------------------------------------------------------------------
import argparse
import re

import pytest

from humsteer import measure, spice, sweepbench

CORNER_HEADER = """* run at tt, 2.5 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
"""
SAMPLE_HEADER = """* run at tt, 2.5 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerHBT.lib hbt_typ_mismatch
.lib /kit/models/cornerDIO.lib dio_tt
"""


def options(**given):
    return argparse.Namespace(**{"span_only": False, "mid_only": False, **given})


def test_sample_told_by_the_header():
    assert sweepbench.is_sample(SAMPLE_HEADER)
    assert not sweepbench.is_sample(CORNER_HEADER)
    # a comment that names a mismatch section loads nothing
    assert not sweepbench.is_sample(CORNER_HEADER + "* hbt_typ_mismatch\n")


@pytest.mark.parametrize("bench", sorted(sweepbench.BENCHES))
def test_project_decks_hold_their_card_once(bench):
    card, replacement, _ = sweepbench.BENCHES[bench]
    text = (spice.ROOT / "benches" / f"{bench}.sp").read_text()
    changed = sweepbench.sample_deck(text, card, replacement)
    assert replacement in changed and not re.search(card, changed, re.M)


def test_deck_without_its_card_fails():
    card, replacement, _ = sweepbench.BENCHES["fine"]
    with pytest.raises(spice.DeckError):
        sweepbench.sample_deck("* no card\n.end\n", card, replacement)
    with pytest.raises(spice.DeckError):
        sweepbench.sample_deck(".param fine_steps = 40\n.param fine_steps = 40\n", card, replacement)


def test_command_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert sweepbench.main(["fine"]) == 1
    assert "needs" in capsys.readouterr().err
    assert sweepbench.main(["law"]) == 2


def test_fine_span_from_the_two_ends(tmp_path):
    (tmp_path / "fine.txt").write_text("fine\n2.2 5.0\n0.2 0.5\n")
    figures = measure.bench_fine(tmp_path, options(span_only=True))
    assert figures == {"span_db": pytest.approx(20.0, abs=1e-9)}
    # a full sweep read as two ends, or two ends read as a full sweep, fails
    (tmp_path / "fine.txt").write_text("fine\n0.2 0.5\n1.2 1.0\n2.2 5.0\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_fine(tmp_path, options(span_only=True))
    (tmp_path / "fine.txt").write_text("fine\n2.2 5.0\n0.2 0.5\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_fine(tmp_path, options())


def test_drift_mid_control_alone(tmp_path):
    lines = ["drift"]
    for temp in (-20, 8, 36, 64, 92, 120):
        for frequency in (950e6, 1550e6, 2150e6):
            lines.append(f"{temp} 1.2 {frequency} {0.5 * 10 ** ((5 + 0.01 * temp) / 20)}")
    (tmp_path / "drift.txt").write_text("\n".join(lines) + "\n")
    assert measure.bench_drift(tmp_path, options(mid_only=True)) == {"drift_db": pytest.approx(1.4, abs=1e-6)}
    # the corner's figures need all three controls
    with pytest.raises(measure.MeasureError):
        measure.bench_drift(tmp_path, options())
    (tmp_path / "drift.txt").write_text("\n".join(lines + ["120 1.0 950e6 1.0"]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_drift(tmp_path, options(mid_only=True))
