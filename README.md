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

RESULTS_TABLE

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
