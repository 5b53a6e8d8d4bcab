# Humsteer

Humsteer is an L-band current-steering variable-gain amplifier for the front
end of a satellite tuner, designed at transistor level on IHP SG13G2. It takes
950 to 2150 MHz from a 75 ohm feed through an off-chip balun into a 150 ohm
differential input and drives a mixer's input pair. Three steered
differential stages set the gain from the control voltage VCTRL: a PTAT-squared
control pair, driven from VCTRL against the reference VREF, steers each stage's
tail current between a high-gain and a low-gain pair, so that the gain in dB
follows VCTRL with a slope that does not drift with temperature. RANGE selects
the wide span or a fine span of about a sixth of it. With DMODE high the gain
follows a 6-bit code instead, in steps of about 0.76 dB: gain-code logic on
a 1.2 V supply (DVDD) ramps the applied code one step every 2^RAMP clocks
towards the code loaded on CODE, and a DAC of 63 current units, one per code
step, moves the control pair's input.

Every block is a schematic of transistors, and the three RF stages are also
drawn with the kit's cells by KLayout scripts: the input stage, and the gain
stage, one cell placed twice as stages 2 and 3. The chain simulates all
three from their extraction. A behavioural model of the chain in Python
(`humsteer/model.py`, on numpy, scipy and scikit-rf) is fitted at every
corner from block sweeps at -20, 27 and 120 C and from an RF record of
every stage in place. It is held against the transistors on gain against
VCTRL, on gain spread over temperature and on gain against code, and gives
the two-tone IIP3 and the empty-channel ratio, which are too long to
simulate on transistors in CI.

## Block diagram

```
 VREF ──► ref_current ──IREF──┐
             │ PG             ▼
             │   ptat_core ──IPSQ──► squarer ──ISQ──┐
             │      │ │                             ▼
             │      │ │   VCTRL ─► ctrl_divider ─VDPA,VDNA─► mode_switch ─VDP,VDN─► ctrl_pair ─VSP,VSN─► span_select ◄─ RANGE
             │      │ │                                        ▲  ▲ SEL                                      │ VFP,VFN
             └──────┼─┼──────────────────────► code_dac ─VDPD,VDND  │                                        │
                    │ │                          ▲ TH0..TH62        │                                        │
 CLK,RSTN,CODE,     │ │       gain_code logic ───┘      DSEL ─► level_shifter ◄─ HOLD ◄─ dvdd_detect ◄─ DVDD │
 LOAD,RAMP,DMODE ──►│ │       (rtl/gain_code.sv, DVDD) ──┘                                                   │
                    │ └──IPST──────────────────────────────────────────────────────────────────────────► steering
                    │                                                                                        │ VBHI,VBLO
                    └──IPVB─► stage_bias ──VB──────────────┬──────────────┬──────────────────────────────────┤
                                                           ▼              ▼                                  ▼
 RFIP,RFIN ──────────────────────────────────────────► input_stage ─► gain_stage ─────────────────────► gain_stage ─► RFOP,RFON
```

Each block is one hand-written ngspice subcircuit in `circuits/`, with the
reason for each size beside the device; `circuits/humsteer.sp` is the
amplifier's top cell, whose ports take the logic's lines TH0 to TH62 and
DSEL. The gain-code logic is synthesisable SystemVerilog in `rtl/`, with its
self-checking testbench and reset test in `tb/` (Icarus), and `flow/run.sh`
places and routes it with the kit's stock OpenROAD flow. Devices are sized
from the kit sweeps in `char/` (gm/IC and fT of the npn13G2, gm/ID of the
sg13 MOS). The benches are plain ngspice decks in
`benches/`, with the balun, the mixer load and the control sources in
`benches/parts/`. The figures that ngspice does not print itself come from the
Python package `humsteer/` (tested in `tests/`).

## Results

Run `ci-33cc922`: `.ci/run` on a fresh clone of commit 33cc922 with an empty HOME, 2026-12-25, 5560 s (93 minutes) on all eight cores, while three single-thread exploration runs, at low priority, shared the machine for its first 25 minutes. It drew the input stage and the gain stage, built the gain-code logic for d_cosim and ran `signoff run` on all three configurations, and all three ended in SIGNOFF PASS. The chain's configuration spent 3938 s on its rows and 1476 s on its four faults. Runs `ci-f84cfa0` and `ci-88875db` (fresh clones of commits f84cfa0 and 88875db, whose circuits and decks are those of 33cc922, empty HOME, all eight cores, nothing else running) took 5734 s and 3975 s, ended in SIGNOFF PASS on all three configurations, and printed the same table of rows. All three RF stages are extracted: every chain bench simulated the input stage and both gain stages from their drawings (the run's cells.spice reads "input_stage, extracted by Magic" and "gain_stage, extracted by Magic"), and every other block from its schematic, although signoff's table words every chain row "on the schematic".

`signoff/input_stage.toml`: DRC, LVS and extraction of the drawn stage passed (17 devices, 9 ports, 291.9 fF of wiring), the planted layout fault was caught by LVS, and stage1_gain read 12.667 dB at slow_hot (12.667 to 13.616 dB over tt, slow_hot and fast_cold; at least 10 dB).

`signoff/gain_stage.toml`: DRC, LVS and extraction of the drawn stage passed (19 devices, 9 ports, 348.1 fF of wiring), the planted layout fault (crossed bases of the second quad row) was caught by LVS, and stage2_gain read 8.514 dB at slow_hot (8.514 to 9.887 dB over tt, slow_hot and fast_cold; at least 8 dB).

`signoff/humsteer.toml`: all 42 rows were checked and every gating row was met. Of the three stretch rows, which gate nothing, drift_mismatch and empty_channel were met and iip3 was missed: the model reads +7.698 dBm at slow_cold against at least +8 dBm, where the transistors read +8.03 dBm (`sim two_tone slow_cold` on commit 036748a), so it stands in the pending list. The four planted faults were caught: RR drawn in rppd by steer_drift at every corner (0.628 to 0.655 VT), RE of the gain stage drawn at a quarter of its length by model_gain_min at every corner (-8.07 to -7.61 dB), one current unit of the code DAC left out by code_monotonic at every corner (its smallest step read 0 dB), and the ramp stopping one code short by logic_failures. CI printed three pending rows: bandgap, ci_time and iip3_model. The rows model_agreement, iip3, empty_channel, model_gain_min and the other model rows are figures of the model, fitted at each corner by the model bench from block sweeps on that netlist; logic_failures, logic_unknown and the flow rows come from the logic's RTL benches and the OpenROAD flow, run once; every other row is a transistor figure. Gain is the differential voltage at the mixer pair's bases over the available voltage of the 75 ohm source, half its open-circuit voltage. Rows without a corner list ran at all five corners (tt, slow_hot, fast_cold, slow_cold, fast_hot), shifters at both ends of DVDD at each, and mismatch rows ran ten samples at tt. At a mismatch sample the fine and drift benches run only the points that their sampled rows read (Humsteer design notes, section 2.31).

| Row | About | Limit | Worst | Where | Over the corners | Verdict |
|---|---|---|---|---|---|---|
| range_tt | Gain range, 950 to 2150 MHz, typical corner | at least 40 dB | 56.686 dB | tt | 56.686 to 56.686 | met |
| range | Gain range, 950 to 2150 MHz | at least 40 dB | 54.827 dB | slow_cold | 54.827 to 58.113 | met |
| gain_max | Maximum gain, 950 to 2150 MHz | at least 26 dB | 30.634 dB | slow_hot | 30.634 to 33.687 | met |
| gain_min | Minimum gain, 950 to 2150 MHz | at most -14 dB | -24.186 dB | slow_cold | -24.426 to -24.186 | met |
| noise_figure | Noise figure at maximum gain, 2150 MHz, hot | at most 8 dB | 7.0328 dB | slow_hot | 6.8511 to 7.0328 | met |
| p1db | Input 1 dB compression at minimum gain, 1550 MHz | at least -2 dBm | 6.3092 dBm | slow_cold | 6.3092 to 11.212 | met |
| drift | Wide-range gain at mid control, spread over -20 to 120 C | at most 2 dB | 0.42347 dB | slow_hot | 0.22761 to 0.42347 | met |
| drift_mismatch (stretch) | Wide-range gain at mid control over -20 to 120 C, every device mismatched | at most 2 dB | 1.0687 dB | tt sample 10 | 0.43304 to 1.0687 | met (stretch) |
| fine_span | Fine-range gain span over the control range | at least 18, at most 26 dB | 24.709 dB | fast_hot | 20.75 to 24.709 | met |
| fine_span_mismatch | Fine-range gain span, with mismatch | at least 18, at most 26 dB | 20.203 dB | tt sample 5 | 20.203 to 23.496 | met |
| fine_monotonic | Smallest fine-range gain rise over 40 equal control steps | at least 0.01 dB | 0.16784 dB | slow_cold | 0.16784 to 0.21952 | met |
| power | Supply power | at most 50 mW | 33.213 mW | tt | 33.213 to 33.213 | met |
| vce_max | Largest npn13G2 collector-emitter voltage | at most 1.5 V | 1.3849 V | fast_cold | 1.1086 to 1.3849 | met |
| vce_peak | Largest npn13G2 collector-emitter voltage in the three stages, minimum gain, inputs up to -2 dBm | at most 1.5 V | 1.39 V | fast_cold | 1.0833 to 1.39 | met |
| lv_mos_max | Largest voltage across any sg13_lv MOS | at most 1.3 V | 1.26 V | fast_cold | 1.14 to 1.26 | met |
| startup | Bias settling after the supply ramp | at most 10 us | 2.515 us | slow_cold | 1.115 to 2.515 | met |
| vce_startup | Largest npn13G2 collector-emitter voltage over the 1 us and 50 us supply ramps, with VCC at 2.25 V or more | at most 1.5 V | 1.3786 V | fast_cold | 1.1899 to 1.3786 | met |
| reference_loop | Phase margin of the reference-current loop | at least 60 deg | 68.344 deg | fast_hot | 68.344 to 92.712 | met |
| base_drive_loops | Lowest phase margin of the two tail base-drive loops at VCTRL 0.2, 1.2 and 2.2 V | at least 60 deg | 87.757 deg | fast_cold | 87.757 to 88.75 | met |
| squarer_loop | Phase margin of the squarer's current loop | at least 60 deg | 66.405 deg | fast_cold | 66.405 to 82.678 | met |
| bias_loop | Phase margin of the stage-bias shunt regulator | at least 60 deg | 97.915 deg | fast_cold | 97.915 to 114.5 | met |
| model_agreement | Model against transistors, gain against control at 1550 MHz | at most 1 dB | 0.32532 dB | fast_hot | 0.23847 to 0.32532 | met |
| iip3 (stretch) | IIP3 at minimum gain, tones at 959 and 961 MHz (model) | at least 8 dBm | 7.6979 dBm | slow_cold | 7.6979 to 11.53 | missed (stretch) |
| empty_channel (stretch) | Empty-channel ratio at minimum gain, 30 carriers at -20 dBm (model) | at least 20 dBc | 38.849 dBc | slow_cold | 38.849 to 45.827 | met (stretch) |
| slope_drift_low | Wide-range gain at VCTRL 1.0 V, spread over -20 to 120 C | at most 2 dB | 1.0635 dB | fast_cold | 0.70269 to 1.0635 | met |
| slope_drift_high | Wide-range gain at VCTRL 1.4 V, spread over -20 to 120 C | at most 2 dB | 0.80911 dB | tt | 0.67693 to 0.80911 | met |
| steer_drift | Steering input in units of VT at VCTRL 1.0 and 1.4 V, spread between -20 and 120 C | at most 0.15 VT | 0.07139 VT | fast_cold | 0.01001 to 0.07139 | met |
| model_gain_min | Minimum gain from the model, 950 to 2150 MHz | at most -14 dB | -24.193 dB | slow_cold | -24.41 to -24.193 | met |
| model_code_error | Model against transistors, gain at every sixteenth code and code 63, 1550 MHz | at most 1 dB | 0.71432 dB | fast_cold | 0.41325 to 0.71432 | met |
| model_drift_error | Model against transistors, gain spread over -20 to 120 C at VCTRL 1.0, 1.2 and 1.4 V | at most 0.3 dB | 0.13743 dB | slow_cold | 0.056432 to 0.13743 | met |
| code_range | Gain at code 63 over code 0, 1550 MHz | at least 45 dB | 46.44 dB | slow_cold | 46.44 to 50.199 | met |
| code_monotonic | Smallest gain step between adjacent codes | at least 0.2 dB | 0.69303 dB | slow_hot | 0.69303 to 0.74029 | met |
| code_step | Largest gain step between adjacent codes | at most 1.5 dB | 0.86425 dB | fast_hot | 0.81014 to 0.86425 | met |
| code_linearity | Largest distance of a code's gain from the line through codes 0 and 63 | at most 1.5 dB | 1.215 dB | fast_hot | 0.34038 to 1.215 | met |
| code_drift | Gain at codes 16, 32 and 48, spread over -20 to 120 C | at most 1 dB | 0.45648 dB | fast_cold | 0.12943 to 0.45648 | met |
| ramp_settle | Steering voltage within 0.05 VT of its final value after a load eight codes away, RAMP at 0 | at most 2 us | 0.35211 us | slow_hot | 0.27111 to 0.35211 | met |
| ramp_overshoot | Gain beyond the target during that ramp, from the static law | at most 0.5 dB | 9.192e-08 dB | slow_cold | 0 to 9.192e-08 | met |
| ramp_step | Largest gain step, from the static law, on the step from 31 to 32 and on either change of mode | at most 1.5 dB | 1.0429 dB | fast_cold | 0.69613 to 1.0429 | met |
| shifters | Shifter edges that miss 10% of their rail 20 ns after the input crossing, at both ends of DVDD | at most 0 | 0 | tt dvdd=1.14 | 0 to 0 | met |
| dvdd_absent | Steering input away from its VCTRL-mode value while DVDD is absent or the logic is in reset | at most 0.1 VT | 0.015838 VT | fast_cold | 0.0074681 to 0.015838 | met |
| logic_failures | Gain-code outputs that differ from the reference model, or a step of more than one line | at most 0 | 0 | tt | 0 to 0 | met |
| logic_unknown | Gain-code output bits unknown or floating after reset, over every sample | at most 0 | 0 | tt | 0 to 0 | met |
| flow_setup | Worst setup slack of the routed gain-code logic, slow library, 5% derate | at least 0 ns | 8.8707 ns | tt | 8.8707 to 8.8707 | met |
| flow_hold | Worst hold slack of the routed gain-code logic, fast library, 5% derate | at least 0 ns | 0.1175 ns | tt | 0.1175 to 0.1175 | met |
| flow_violations | Routing, antenna and DRC violations of the routed gain-code logic | at most 0 | 0 | tt | 0 to 0 | met |

VCC may rise from zero in 1 us or longer. A 0.5 us ramp takes npn13G2 over 1.5 V, and on the 1 us ramp the margin at ss, 2.75 V and -20 C is 21 ns (Humsteer design notes, sections 1.23 and 4.3).

The design also aims at margins that no row holds: a noise figure of at most 7.5 dB at every corner (met, 7.033 dB at slow_hot) and 7.7 dB at every crossing (met, 7.336 dB, `make crossings`), and a nominal drift of at most 0.4 dB at every corner, which the slow corners miss at 0.423 dB after three recorded attempts (Humsteer design notes, sections 1.14 and 4.1).

![Gain against VCTRL at 1550 MHz](doc/gain_law.png)

The gain law at 1550 MHz in both spans at -20, 27 and 120 C, from `make law`
at tt on commit 36578ba, whose circuits are the design's.

![Gain against code at 1550 MHz](doc/code_law.png)

The gain against code at 1550 MHz at -20, 27 and 120 C, with the step between
adjacent codes, from the code bench at tt at the three temperatures as `make
code` runs it, on the circuits of commit 77f43b1.

![Model against transistors](doc/model_agreement.png)

The model against the transistor chain at tt, from the model bench of run
`ci-4d1fdaf`. Every plot in `doc/` is drawn by `make plots` from the runs'
own output and says so in its footer.

![Drawn input stage](doc/input_stage.png)

The drawn input stage: the high-gain quad in common-centroid order above the
tail row, mirrored about the vertical axis, with the load resistors side by
side at the top.

![Drawn gain stage](doc/gain_stage.png)

The drawn gain stage (stages 2 and 3): the high-gain quad in common-centroid
order above the low-gain pair and the tail row, mirrored about the vertical
axis, with the coupling MIMs and base-bias resistors at the sides and the
loads side by side at the top.

## Sign-off

The project's sign-off is the `signoff` command, which must be on the PATH
with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. The chain's
configuration is `signoff/humsteer.toml`, which includes the locked limits
`signoff/humsteer.limits.toml`. Each drawn stage has its own:
`signoff/input_stage.toml` with `signoff/input_stage.limits.toml`, and
`signoff/gain_stage.toml` with `signoff/gain_stage.limits.toml`. Each runs
the kit's DRC, LVS and extraction of its drawing, its stage's gain row and a
planted layout fault. Only a run whose last line reads SIGNOFF PASS
is signed off; SIGNOFF OPEN means that rows or parts are still listed in
`signoff/pending`, each with its reason.

## Commands

On a fresh machine with `signoff`, ngspice, KLayout, Python 3, Icarus
Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the
kit:

```
make chain    # sets up the Python packages, draws both RF cells, runs the gain law at 27 C and the band gain at tt
make test     # the tests of the measurement package and the model
```

`make chain` takes about a minute and a half (83 s on this machine once the
Python packages are installed): the law bench in 0.2 V steps at 27 C and
the gain bench at tt, drawn together in `build/chain/gain_law.png`. `make
law` runs the datasheet's law, in 0.05 V steps at -20, 27 and 120 C, in
325 s with three jobs.

`make logic` runs the gain-code testbench and reset test, `make flow` the
stock OpenROAD flow on the logic (about a minute and a half), `make cosim`
builds the logic for ngspice's d_cosim, which the ramp bench reads, and `make
code` the code bench at -20, 27 and 120 C for the datasheet's gain against
code. `make bench BENCH=gain CORNER=slow_hot` runs one bench at one corner,
`make signoff` the chain's sign-off, and `.ci/run` the continuous integration
(install, tables, tests, layout, the logic's cosim build, sign-off of all
three configurations, pending list). `make plots` draws the datasheet's curves
from a sign-off run (`RUN`, by default `build/signoff/humsteer`), from `make
law` (`LAW`, by default `build/law`), from `make code` (`CODE`, by default
`build/code`) and from the drawn cells (`LAYOUT`, by default `build/layout`).

The checks outside CI have their own targets, and their results are in the
design notes:

| Target | Runs |
|---|---|
| `make crossings` | every chain bench at the nine crossing corners of `sweeps/crossings.toml` |
| `make fine30` | the fine span with 30 mismatch samples at tt |
| `make drift30` | the mid-control gain drift with 30 mismatch samples at tt |
| `make vce-samples` | the peak VCE under drive with ten mismatch samples at fast_cold |
| `make vce-sweep` | the peak VCE up to each corner's own 1 dB point |
| `make compression-long` | the compression bench with 60 ns a level at fast_cold and slow_hot |
| `make two-tone` | the transistors' own two-tone IIP3 at minimum gain at tt, tones at -20 dBm |
| `make channels` | the transistor chain under the model's own carriers and phases, modulated and unmodulated, at tt and slow_cold |
| `make noise-budget` | the output noise at maximum gain by device group, at slow_hot (`BUDGET_CORNERS`) |
| `make law` | the gain law in both spans at -20, 27 and 120 C, with its useful range and fold |
| `make layout-png` | the drawings of both drawn cells as PNG in `doc/` |

## Documents

- `doc/datasheet.rst`: the datasheet.
- `doc/design_notes.rst`: each design failure met, with cause and fix, the
  run time of each bench, and the checks outside CI.
- `doc/design_review.rst`: the review findings and what covers each.
