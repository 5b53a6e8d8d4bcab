# Humsteer

Humsteer is an L-band current-steering variable-gain amplifier for the front
end of a satellite tuner, designed at transistor level on IHP SG13G2. It takes
950 to 2150 MHz from a 75 ohm feed through an off-chip balun into a 150 ohm
differential input and drives a mixer's input pair. Three steered
differential stages set the gain from the control voltage VCTRL: a PTAT-squared
control pair, driven from VCTRL against the reference VREF, steers each stage's
tail current between a high-gain and a low-gain pair, so that the gain in dB
follows VCTRL with a slope that does not drift with temperature. RANGE selects
the wide span or a fine span of about a sixth of it.

This is the first cut of the whole chain, every block as schematic
transistors. No block is drawn yet.

## Block diagram

```
 VREF ──► ref_current ──IREF──┐
                              ▼
 ptat_core ──IPSQ──────────► squarer ──ISQ──┐
    │ │                                     ▼
    │ │   VCTRL ─► ctrl_divider ─VDP,VDN─► ctrl_pair ─VSP,VSN─► span_select ◄─ RANGE
    │ │                                                              │ VFP,VFN
    │ └──IPST──────────────────────────────────────────────────► steering
    │                                                                │ VBHI,VBLO
    └──IPVB─► stage_bias ──VB──────────────┬──────────────┬──────────┤
                                           ▼              ▼          ▼
 RFIP,RFIN ─────────────────────────► input_stage ─► gain_stage ─► gain_stage ─► RFOP,RFON
```

Each block is one hand-written ngspice subcircuit in `circuits/`, with the
reason for each size beside the device; `circuits/humsteer.sp` is the top
cell. Devices are sized from the kit sweeps in `char/` (gm/IC and fT of the
npn13G2, gm/ID of the sg13 MOS). The benches are plain ngspice decks in
`benches/`, with the balun, the mixer load and the control sources in
`benches/parts/`. The figures that ngspice does not print itself come from the
Python package `humsteer/` (tested in `tests/`).

## Results

Run `ci-1e029fb`: `.ci/run` on a fresh clone of commit 1e029fb, 2026-12-22, 379 s on 8 cores, which ran `signoff run signoff/humsteer.toml`. It ended in SIGNOFF OPEN: 18 of 20 rows met, every figure from the schematic (no block is drawn yet). Rows without a corner list ran at all five corners (tt, slow_hot, fast_cold, slow_cold, fast_hot); mismatch rows ran ten samples at tt. lv_mos_max reads 0 V because the design holds no sg13_lv MOS.

| Row | About | Result (worst case over the corners run) | Verdict |
|---|---|---|---|
| range_tt | Gain range, 950 to 2150 MHz, typical corner | 53.9593 dB (at least 40) at tt | met |
| range | Gain range, 950 to 2150 MHz | 52.3304 dB (at least 40) at slow_hot; 5 values from 52.33 to 55.235 | met |
| gain_max | Maximum gain, 950 to 2150 MHz | 27.7928 dB (at least 26) at slow_hot; 5 values from 27.793 to 30.614 | met |
| gain_min | Minimum gain, 950 to 2150 MHz | -24.4216 dB (at most -14) at slow_cold; 5 values from -24.621 to -24.422 | met |
| noise_figure | Noise figure at maximum gain, 2150 MHz, hot (slow_hot and fast_hot) | 7.60755 dB (at most 8) at slow_hot; 2 values from 7.3158 to 7.6075 | met |
| p1db | Input 1 dB compression at minimum gain, 1550 MHz | 3.88758 dBm (at least -2) at slow_cold; 5 values from 3.8876 to 9.2727 | met |
| drift | Wide-range gain at mid control, spread over -20 to 120 C | 0.440136 dB (at most 2) at slow_hot; 5 values from 0.32224 to 0.44014 | met |
| fine_span | Fine-range gain span over the control range | 19.6395 dB (at least 18, at most 26) at slow_hot; 5 values from 19.64 to 21.439 | met |
| fine_span_mismatch | Fine-range gain span, with mismatch | 17.5659 dB (at least 18, at most 26) at tt sample 8; 10 values from 17.566 to 25.473, 1 outside | open (pending) |
| fine_monotonic | Smallest fine-range gain rise over 40 equal control steps | 0.197073 dB (at least 0.01) at slow_cold; 5 values from 0.19707 to 0.23568 | met |
| power | Supply power (typical corner) | 29.0515 mW (at most 50) at tt | met |
| vce_max | Largest npn13G2 collector-emitter voltage | 1.38071 V (at most 1.5) at fast_cold; 5 values from 1.1971 to 1.3807 | met |
| lv_mos_max | Largest voltage across any sg13_lv MOS | 0 V (at most 1.3) at tt; 5 values from 0 to 0 | met |
| startup | Bias settling after the supply ramp | 2.545 us (at most 10) at slow_cold; 5 values from 0.33149 to 2.545 | met |
| reference_loop | Phase margin of the reference-current loop | 65.7123 deg (at least 60) at fast_hot; 5 values from 65.712 to 85.337 | met |
| model_agreement | Model against transistors, gain against control at 1550 MHz | there is no [[bench]] named model yet | open (pending) |
| vce_peak | Largest npn13G2 collector-emitter voltage in the input stage up to -2 dBm | 1.48172 V (at most 1.5) at fast_cold; 5 values from 1.3144 to 1.4817 | met |
| slope_drift_low | Wide-range gain at VCTRL 1.0 V, spread over -20 to 120 C | 0.75533 dB (at most 2) at slow_hot; 5 values from 0.15688 to 0.75533 | met |
| slope_drift_high | Wide-range gain at VCTRL 1.4 V, spread over -20 to 120 C | 0.585971 dB (at most 2) at tt; 5 values from 0.53255 to 0.58597 | met |
| base_drive_loops | Lowest phase margin of the two tail base-drive loops at VCTRL 0.2, 1.2 and 2.2 V | 87.2327 deg (at least 60) at fast_cold; 5 values from 87.233 to 88.148 | met |

Stretch rows of the same run: drift_mismatch met, 1.34 dB at most over ten samples at tt (0.38 to 1.34 dB); iip3 and empty_channel not measured, as the model bench is not built yet.


![Gain against VCTRL at 1550 MHz](doc/gain_law.png)

The gain-law plot is made by `make chain` (bench `law`, typical corner, three
temperatures, both spans).

## Sign-off

The project's sign-off is the `signoff` command, which must be on the PATH
with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Its configuration is
`signoff/humsteer.toml`, which includes the locked limits
`signoff/humsteer.limits.toml`. Only a run whose last line reads SIGNOFF PASS
is signed off; SIGNOFF OPEN means that rows or parts are still listed in
`signoff/pending`, each with its reason.

## Commands

On a fresh machine with `signoff`, ngspice, Python 3 and the kit:

```
make chain    # the main job: gain law and gain at the typical corner, writes doc/gain_law.png
make test     # the tests of the measurement package
```

`make bench BENCH=gain CORNER=slow_hot` runs one bench at one corner,
`make signoff` the whole sign-off, and `.ci/run` the continuous integration
(install, tables, tests, sign-off, pending list).

## Documents

- `doc/datasheet.rst`: the datasheet.
- `doc/design_notes.rst`: each design failure met, with cause and fix, and the
  run time of each bench.
- `doc/design_review.rst`: the review findings and what covers each.
