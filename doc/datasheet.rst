.. ----------------------------------------------------------------------------
.. datasheet.rst  Humsteer datasheet
.. ----------------------------------------------------------------------------

=====================================================
Humsteer: L-band current-steering variable-gain amp
=====================================================

1 Design
========

Humsteer amplifies 950 to 2150 MHz for the front end of a satellite tuner on
IHP SG13G2. It takes a 75 ohm feed through an off-chip lattice balun and match
into its 150 ohm differential input, and drives the npn13G2 input pair of a
mixer. Three stages each sum a non-degenerated npn13G2 pair (gain and low
noise) and an emitter-degenerated pair (linearity) in shared rsil loads. A
single steering pair divides a PTAT current between the two, and mirrors copy
the shares into the tails of all three stages, so the gain in dB follows the
control voltage VCTRL over more than 50 dB.

The steering voltage comes from a control pair biased by a PTAT-squared
current, which a translinear squarer makes from the PTAT core's current and a
reference current set by VREF across rsil. The control pair's output is
therefore PTAT, and the steering ratio exp(v/VT) does not move with
temperature. RANGE high switches an attenuator in front of the steering pair,
which gives a fine span of about 22 dB over the same VCTRL range.

The signal path and the bias loop are shown below.

::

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

Every block is a transistor-level ngspice subcircuit. The three RF stages
are drawn with the kit's cells: the input stage, and the gain stage, one
cell placed twice as stages 2 and 3. Every bench simulates them from their
extracted layouts, and every other block from its schematic.

A behavioural model of the chain (``humsteer/model.py``) is fitted at every
corner by the command bench ``model`` from block sweeps on the same netlist.
The control path is swept in DC against VCTRL in both spans, and its steering
voltage follows v = A tanh((VCTRL - V0) / (2 n N VT)) + voff with N = 28 and
A growing as T squared with the control pair's PTAT-squared current. The
stages are swept in place in the chain at twelve VCTRL points of the wide span
(AC from 50 MHz to 10.19 GHz, and noise at 2150 MHz at four of them), and
each stage's DC transfer is taken at minimum, mid and maximum gain. The tails
split as 1 / (1 + exp(-v / VT)), each stage's gain is the sum of its two
pairs' transconductances into the shared loads, noise adds by the Friis
formula, and each stage's cubic is fitted over the swing that the 30 carriers
give it. The balun and match are scikit-rf networks with inductors of Q 10.
The two-tone and carrier records are 1 us long at 20.48 GS/s, and the
carriers' phases come from a generator seeded with 1510.

2 Ports
=======

The top cell humsteer has the ports in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - VCC, GND
     - supply
     - 2.25 to 2.75 V
   * - RFIP, RFIN
     - input
     - RF input, 150 ohm differential, biased on chip at VB (2.14 V at tt), so
       it is coupled through capacitors
   * - RFOP, RFON
     - output
     - RF output from the last stage's rsil loads to VCC, coupled through
       capacitors
   * - VCTRL
     - input
     - Gain control, 0.2 V (minimum gain) to 2.2 V (maximum gain)
   * - VREF
     - input
     - 1.20 V reference, which sets the control law's centre and the reference
       current
   * - RANGE
     - input
     - Static CMOS level, low for the wide span and high (VCC) for the fine span

3 Operating conditions
======================

The supply is 2.5 V ±10% and the junction temperature runs from -20 to
120 C. The testbenches feed the input from a 75 ohm source through a lumped
balun and match whose 12 nH inductors hold a Q between 9.45 and 10.27 over
the band, and load the output with a mixer pair of npn13G2 with its own MIM
coupling and rppd bias at 1.3 V. Sign-off runs at the five corners in the
following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - HBT
     - Resistors, capacitors
     - Supply
     - Temperature
   * - tt
     - tt
     - typical
     - typical
     - 2.50 V
     - 27 C
   * - slow_hot
     - ss
     - wcs
     - wcs
     - 2.25 V
     - 120 C
   * - fast_cold
     - ff
     - bcs
     - bcs
     - 2.75 V
     - -20 C
   * - slow_cold
     - ss
     - wcs
     - wcs
     - 2.25 V
     - -20 C
   * - fast_hot
     - ff
     - bcs
     - bcs
     - 2.75 V
     - 120 C

4 Electrical characteristics
============================

Run ``ci-3f965e8`` ran ``.ci/run`` on a fresh clone of commit 3f965e8 with
an empty HOME. It drew the input stage and ran ``signoff run`` on both
configurations, and both ended in SIGNOFF PASS with nothing pending.
``signoff/humsteer.toml`` holds the chain's rows and
``signoff/input_stage.toml`` the drawn stage's checks. Every transistor
figure in this datasheet comes from the whole chain with the input stage
simulated from its extraction and every other block from its schematic (the
run's cell netlist reads "input_stage, extracted by Magic", although signoff
words each chain row "on the schematic"). Every model figure comes from the
model bench of the same run, fitted at each corner from block sweeps on the
same netlist. The figures are the worst case over the corners named and
their range over those corners. Mismatch rows ran ten samples at tt, and
stretch rows gate nothing. Both planted circuit faults were caught at every
corner: RR drawn in rppd moved the steering drift to 0.64 to 0.67 VT, and RE
of the gain stages drawn at a quarter of its length moved the model's
minimum gain to -8.35 to -7.71 dB. The figures are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 17 25 12 11 13 11 11

   * - Parameter
     - Conditions
     - From
     - Run
     - Worst case
     - Over the corners
     - Limit
   * - Gain range
     - 950 to 2150 MHz, VCTRL 0.2 to 2.2 V, wide span, tt
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 55.14 dB
     -
     - at least 40 dB
   * - Gain range
     - as above, five corners
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 53.35 dB (slow_cold)
     - 53.35 to 56.59 dB
     - at least 40 dB
   * - Maximum gain
     - VCTRL 2.2 V, lowest over the band, five corners
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 28.87 dB (slow_cold)
     - 28.87 to 32.06 dB
     - at least 26 dB
   * - Minimum gain
     - VCTRL 0.2 V, highest over the band, five corners
     - schematic, stage 1 extracted
     - ci-3f965e8
     - -24.46 dB (slow_hot)
     - -24.61 to -24.46 dB
     - at most -14 dB
   * - Noise figure
     - VCTRL 2.2 V, 2150 MHz, source at 290 K, slow_hot and fast_hot
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 7.59 dB (slow_hot)
     - 7.31 to 7.59 dB
     - at most 8 dB
   * - Input P1dB
     - VCTRL 0.2 V, 1550 MHz, five corners
     - schematic, stage 1 extracted
     - ci-3f965e8
     - +4.63 dBm (slow_cold)
     - +4.63 to +10.09 dBm
     - at least -2 dBm
   * - Gain drift
     - VCTRL 1.2 V, wide, -20 to 120 C, 950, 1550 and 2150 MHz, five corners
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 0.63 dB (slow_hot)
     - 0.44 to 0.63 dB
     - at most 2 dB
   * - Gain drift, mismatch (stretch)
     - as above, ten samples at tt
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 1.91 dB (sample 2)
     - 0.30 to 1.91 dB
     - at most 2 dB
   * - Gain drift at VCTRL 1.0 V
     - as for gain drift
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 0.68 dB (fast_cold)
     - 0.38 to 0.68 dB
     - at most 2 dB
   * - Gain drift at VCTRL 1.4 V
     - as for gain drift
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 1.01 dB (tt)
     - 0.87 to 1.01 dB
     - at most 2 dB
   * - Steering-input drift
     - VCTRL 1.0 and 1.4 V, between -20 and 120 C
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 0.058 VT (fast_cold)
     - 0.013 to 0.058 VT
     - at most 0.15 VT
   * - Fine span
     - RANGE high, 1550 MHz, VCTRL 0.2 to 2.2 V, five corners
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 23.84 dB (fast_hot)
     - 21.54 to 23.84 dB
     - 18 to 26 dB
   * - Fine span, mismatch
     - as above, ten samples at tt
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 23.62 dB (sample 8)
     - 21.37 to 23.62 dB
     - 18 to 26 dB
   * - Smallest fine step
     - 40 equal VCTRL steps, five corners
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 0.198 dB (slow_cold)
     - 0.198 to 0.236 dB
     - at least 0.01 dB
   * - Supply power
     - tt, largest of VCTRL 0.2, 1.2 and 2.2 V, from a transient
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 30.24 mW
     -
     - at most 50 mW
   * - Largest npn13G2 VCE
     - operating points at VCTRL 0.2, 1.2 and 2.2 V, both spans, five corners
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 1.381 V (fast_cold)
     - 1.109 to 1.381 V
     - at most 1.5 V
   * - Largest VCE under drive
     - three stages, VCTRL 0.2 V, inputs up to -2 dBm, five corners
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 1.406 V (fast_cold)
     - 1.095 to 1.406 V
     - at most 1.5 V
   * - Largest sg13_lv MOS voltage
     - the chain holds no sg13_lv MOS
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 0 V
     -
     - at most 1.3 V
   * - Bias settling
     - 1 us and 50 us supply ramps from zero, to 2% of the working point
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 2.70 us (slow_cold)
     - 1.32 to 2.70 us
     - at most 10 us
   * - Reference-loop phase margin
     - with its real load, five corners
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 69.6 deg (fast_hot)
     - 69.6 to 93.9 deg
     - at least 60 deg
   * - Base-drive loop phase margin
     - both loops, VCTRL 0.2, 1.2 and 2.2 V, five corners
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 87.5 deg (fast_cold)
     - 87.5 to 88.6 deg
     - at least 60 deg
   * - Squarer-loop phase margin
     - with its real load, five corners
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 66.4 deg (fast_cold)
     - 66.4 to 82.7 deg
     - at least 60 deg
   * - Stage-bias loop phase margin
     - shunt clamp opened at its base, five corners
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 97.9 deg (fast_cold)
     - 97.9 to 114.0 deg
     - at least 60 deg
   * - Input-stage gain
     - VCTRL 2.2 V, lowest over the band, tt, slow_hot and fast_cold
     - schematic, stage 1 extracted
     - ci-3f965e8
     - 11.20 dB (slow_hot)
     - 11.20 to 11.81 dB
     - at least 10 dB
   * - Input-stage DRC and LVS
     - the kit's rules, 17 devices and 9 ports
     - layout
     - ci-3f965e8
     - no error, match
     -
     - no error, match
   * - Model against transistors
     - gain against VCTRL at 1550 MHz, both spans
     - model and schematic, stage 1 extracted
     - ci-3f965e8
     - 0.340 dB (fast_hot)
     - 0.245 to 0.340 dB
     - at most 1 dB
   * - Maximum gain
     - VCTRL 2.2 V, lowest over the band
     - model
     - ci-3f965e8
     - 29.03 dB (slow_cold)
     - 29.03 to 32.19 dB
     - no row
   * - Minimum gain
     - VCTRL 0.2 V, highest over the band
     - model
     - ci-3f965e8
     - -24.41 dB (slow_hot)
     - -24.57 to -24.41 dB
     - at most -14 dB (project row model_gain_min)
   * - Noise figure
     - VCTRL 2.2 V, 2150 MHz, source at 290 K
     - model
     - ci-3f965e8
     - 7.57 dB (slow_hot)
     - 5.50 to 7.57 dB
     - no row
   * - Gain drift
     - VCTRL 1.2 V, wide, -20 to 120 C
     - model
     - ci-3f965e8
     - 0.0002 dB (fast_cold)
     - 0.0001 to 0.0002 dB
     - no row
   * - IIP3 (stretch)
     - VCTRL 0.2 V, tones at 959 and 961 MHz
     - model
     - ci-3f965e8
     - +17.5 dBm (slow_cold)
     - +17.5 to +23.3 dBm
     - at least +8 dBm
   * - Empty-channel ratio (stretch)
     - VCTRL 0.2 V, 30 carriers at -20 dBm on the 40 MHz grid, 1510 MHz empty
     - model
     - ci-3f965e8
     - 39.6 dBc (slow_cold)
     - 39.6 to 50.9 dBc
     - at least 20 dBc

The gain over the band at both ends of the control range is shown below at
tt, against the limits of maximum and minimum gain.

.. image:: gain_frequency.png

5 Gain law over temperature
===========================

The gain law at 1550 MHz is shown below in both spans at -20, 27 and 120 C
(bench ``law`` at tt in 0.05 V steps, run by ``make law`` on commit
36578ba).

.. image:: gain_law.png

At 27 C the wide law runs from -24.4 to +33.8 dB. Its midpoint in dB lies
between 1.00 and 1.05 V rather than at VREF, because the gain in dB is the
log of the steered share. Its slope at VCTRL 1.2 V is 71.6, 73.4 and
75.0 dB/V at -20, 27 and 120 C. The fine law spans 20.9, 22.2 and 23.5 dB
at the three temperatures. At every VCTRL the three temperatures lie within
1.09 dB of each other in the wide span (largest at 0.85 V) and within
1.74 dB in the fine span (largest at 0.2 V).

The wide law's useful control range, where its slope exceeds 1 dB/V at
every temperature, is 0.25 to 1.65 V, as the following table gives from the
same run. Above it the gain folds slightly near maximum gain: moving the
last of the tail current from the starved low-gain pairs into the
high-gain pairs lowers the sum, most of all cold (Humsteer design notes,
section 1.18). A control loop that needs slope should stay inside the
useful range.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Slope over 1 dB/V
     - Fold above it
   * - -20 C
     - 0.20 to 1.65 V
     - 0.021 dB, from 1.70 to 1.95 V
   * - 27 C
     - 0.20 to 1.65 V
     - 0.007 dB, from 1.75 to 1.90 V
   * - 120 C
     - 0.25 to 1.65 V
     - none

The model's law is drawn over the transistors' below at tt, with the
difference in the lower panel (run ``ci-3f965e8``). Over the five corners it
stays within 0.34 dB of the transistors. The model's temperature terms are
VT and the PTAT tail currents, which cancel at mid control, so its drift at
VCTRL 1.2 V is under 0.001 dB against the transistors' 0.44 to 0.63 dB. The
transistors' drift comes from what the model leaves out, mainly the pairs'
capacitances and the reference pair's ohmic drops over temperature (Humsteer
design notes, section 5.8).

.. image:: model_agreement.png

6 Noise
=======

The noise figure is taken from ``.noise`` at 2150 MHz at maximum gain, with
the 75 ohm source's noise added at 290 K whatever the junction temperature.
It reads 6.27 dB at tt (``signoff sim`` of bench noise at tt on commit
4ba4830). The highest figure over the nine crossing corners is 7.886 dB, at
ss transistors with fast passives, 120 C and 2.25 V (``make crossings`` on
commit 148dba3, Humsteer design notes, section 5.1).
The model's noise figure at maximum gain reads 7.57 dB at slow_hot and
7.29 dB at fast_hot, against the transistors' 7.59 and 7.31 dB (run
``ci-3f965e8``). Its noise figure against gain in the wide span is shown
below at slow_hot, with the transistors' figure at maximum gain as a marker.

.. image:: noise_gain.png

7 Linearity
===========

Compression is read from transients at 1550 MHz at minimum gain, with 21
input levels from -20 to +12 dBm of 5.2 ns each. At fast_cold and slow_hot,
60 ns a level moved P1dB by under 0.03 dB and the peak VCE by under 1 mV
(``make compression-long`` on an earlier stage_bias, Humsteer design notes,
section 5.4). The gain against input level is shown below at tt with the
model's curve. The model follows the transistors within 0.1 dB up to
+4 dBm and compresses too little above, because each stage's cubic is fitted
over the swing of the 30 carriers and not over the compression range, so
P1dB is read from the transistors only.

.. image:: compression.png

Above the rated -2 dBm the starved tail of stage 1 follows the input's
peaks, so its VCE passes 1.5 V before the 1 dB point at every corner but
slow_hot. The largest input at minimum gain for which every npn13G2 stays
at or under 1.5 V collector-emitter is given in the following table, from
sweeps in 1 dB steps (``make vce-sweep`` on commit 36578ba, Humsteer
design notes, section 5.3). No row covers inputs above -2 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest safe input
     - P1dB
     - Largest VCE up to P1dB
   * - tt
     - +4 dBm
     - +8.69 dBm
     - 1.674 V
   * - slow_hot
     - +9 dBm
     - +9.31 dBm
     - 1.500 V
   * - fast_cold
     - +1 dBm
     - +7.78 dBm
     - 1.763 V
   * - slow_cold
     - +5 dBm
     - +6.32 dBm
     - 1.534 V
   * - fast_hot
     - +3 dBm
     - +11.21 dBm
     - 1.872 V

At minimum gain the model's IIP3 reads +17.5 to +23.3 dBm over the corners
and its empty-channel ratio 39.6 to 50.9 dBc, both lowest at slow_cold (run
``ci-3f965e8``, tones and carriers at -20 dBm each). The transistors' own
two-tone IIP3 at tt reads +16.6, +19.3 and +20.7 dBm at -15, -10 and -5 dBm a
tone, against +20.2 dBm from the model at every level. Part of the
transistors' third-order product grows slower than the cube of the input,
which a cubic can't follow, so the model reads high at low levels (Humsteer
design notes, section 5.7). The two-tone and 30-carrier output spectra of
the model at tt are shown below, with the IIP3 and the empty-channel ratio in
the panel titles.

.. image:: spectra.png

8 Mismatch
==========

Every device is mismatched in the sample runs. The kit gives each npn13G2
instance 10% sigma of area whatever its size, so every ratio-critical device
is built from repeated unit instances. The fine span is proportional to the
control gain, which rests on the device areas of the PTAT core, the squarer
and the steering reference pair, so it is the figure most exposed. The runs
outside CI are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Samples
     - Result
   * - ``make fine30`` on commit f2164cd
     - Fine span at tt
     - 30
     - 18.87 to 23.80 dB, mean 21.81 dB, sigma 1.21 dB
   * - ``make vce-samples`` on commit f2164cd
     - Largest VCE under drive up to -2 dBm at fast_cold
     - 10
     - 1.403 to 1.424 V
   * - ``signoff sim`` of bench drift at fast_hot on commit f2164cd
     - Gain drift at VCTRL 1.2 V
     - 10
     - 0.21 to 1.82 dB

The circuits have not changed since commit f2164cd. The stretch row of drift
under mismatch keeps little margin, because the steering reference pair runs
at an eighth of the tail unit's current density, so its share tracks the
tails' only as far as their ohmic drops match over temperature.

9 Start-up and stability
========================

Start-up is read from supply ramps of 1 us and 50 us from zero, with every
control and the mixer's supply rising with VCC. The supply current and three
probes (PTAT core, reference current and the control pair's load drop) must
each reach a least working value and settle within 2% of the working point.
At the nine crossing corners settling took 1.28 to 2.73 us (commit f2164cd).

Each loop is opened at one terminal inside its own cell and read by voltage
and current injection with its real load. The reference loop is opened at
its error amplifier's input and the stage-bias loop at the shunt clamp's
base. The lowest margins at the crossings were 69.7 deg for the reference
loop (ff, 120 C, 2.25 V) and 67.5 deg for the squarer loop (ss transistors
with fast passives at -20 C, ``make crossings`` on commit 148dba3).

10 Layout
=========

The input stage is drawn by a KLayout script from the kit's npn13G2, rsil and
rppd cells and is shown below. The high-gain quad is placed in
common-centroid order above the tail row, mirrored about the vertical axis,
with the load resistors side by side at the top. The cell is 12257 um2.

.. image:: input_stage.png

Extraction is of capacitance only and gives 306 fF of wiring. Against its
schematic the drawn stage cost 0.056 dB of stage gain at slow_hot and
0.037 dB of chain gain at tt, and moved P1dB and the peak VCE at fast_cold by
under 0.005 dB and 1 mV (Humsteer design notes, section 5.5). A planted
layout fault that crosses the collectors of the second quad row stays DRC
clean and is caught by LVS.

11 What is not run
==================

The following are not covered by a run:

- The crossing corners are run once outside CI, not on every landing, and
  the law bench runs at tt alone.
- Mismatch runs only at tt in CI. Drift samples at the other corners and
  thirty drift samples at tt were run once outside CI (section 8).
- The three RF stages are drawn and extracted for capacitance only: no wire
  resistance or inductance is extracted. Every bias and control block is
  simulated from its schematic with estimated wire loads.
- The kit flow's own LVS target is not used, because it fails as installed.
  LVS comes from signoff's drawn checks.
- The npn13G2 in the bias and control cells and in the mixer load run without
  self-heating, to avoid a solver failure at zero current. Their rise is
  about 2 K or less in the bias cells.
- Inputs above -2 dBm are outside every row. The largest safe input at
  each corner is given in section 7 from one run outside CI.
- The transistors' two-tone IIP3 was run once at tt, outside CI, on an
  earlier input stage, and no empty-channel record was run on transistors.
  Both stretch figures come from the model.
- The model's temperature terms are VT and the PTAT currents only, so its
  drift is not a prediction of the transistors' (section 5).
- The on-chip bandgap for VREF and a stepped gain code are later work.
