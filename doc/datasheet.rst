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

With DMODE high the control pair takes its input from a code DAC instead of
the control divider, and the gain follows a 6-bit code in steps of about
0.76 dB over about 48 dB (section 11). Gain-code logic on its own 1.2 V
supply ramps the applied code towards the loaded one, one step at a time,
and drives one thermometer line for each of the DAC's 63 current units.

The signal path and the bias loop are shown below.

::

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

Every block is a transistor-level ngspice subcircuit. The three RF stages
are drawn with the kit's cells: the input stage, and the gain stage, one
cell placed twice as stages 2 and 3. Every bench simulates them from their
extracted layouts, and every other block from its schematic.

A behavioural model of the chain (``humsteer/model.py``) is fitted at every
corner by the command bench ``model`` from block sweeps on the same netlist.
The control path is swept in DC against VCTRL in both spans at -20, 27 and 120
C, and its steering voltage follows v = A tanh((VCTRL - V0) / (2 n N VT)) +
voff with N = 28. The stages are swept in place in the chain at twelve VCTRL
points of the wide span at the corner's own temperature (AC from 50 MHz to
10.19 GHz, and noise at 2150 MHz at four of them) and at six at each other
temperature. The tails split as 1 / (1 + exp(-v / VT)), each stage's gain is
the sum of its two pairs' transconductances into the shared loads, and noise
adds by the Friis formula. Every parameter of the control and stage laws
follows the quadratic in absolute temperature through its fits at the three
temperatures, except the stages' series resistances rh and RE, which are
fitted at the corner's own temperature and held. The balun and match are
scikit-rf networks with inductors of Q 10.

At minimum gain each stage is a cubic with an envelope term,
w = u + c2 u^2 + c3 u^3 + k (h * |u|) u, where h is a single pole, ahead of
its linear gain. The terms are fitted to an RF record of every stage in
place in the chain: 12 tones from a 50 MHz grid at -16 dBm each, seeded with
1550, faded in over 2 ns, with one 20 ns period recorded after 8 ns. They
hold at minimum gain and the corner's temperature only, where the linearity
rows are read. In the digital mode the model maps each code to an
equivalent VCTRL through the code DAC's unit widths, calibrated by the
steering voltage at codes 0 and 63, and compares its gain with the
transistors' at every sixteenth code and code 63. The two-tone and carrier
records are 1 us long at 20.48 GS/s, and the carriers' phases come from a
generator seeded with 1510.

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
   * - DVDD
     - supply
     - Supply of the gain-code logic, 1.14 to 1.26 V
   * - CLK, RSTN, CODE[5:0], LOAD, RAMP[2:0], DMODE
     - input
     - Gain-code pins on DVDD, given in section 11

In the netlists the logic and the amplifier are two cells: the amplifier's
top cell humsteer takes DVDD, the logic's 63 thermometer lines TH0 to TH62
and its mode line DSEL in place of the logic's pins.

3 Operating conditions
======================

The supply is 2.5 V ±10% and the junction temperature runs from -20 to
120 C. The testbenches feed the input from a 75 ohm source through a lumped
balun and match whose 12 nH inductors hold a Q between 9.45 and 10.27 over
the band, and load the output with a mixer pair of npn13G2 with its own MIM
coupling and rppd bias at 1.3 V. Gain is the differential voltage at the
mixer pair's bases over the available voltage of the 75 ohm source, half its
open-circuit voltage. Sign-off runs at the five corners in the following
table.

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

Run ``ci-4d1fdaf`` ran ``.ci/run`` on a fresh clone of commit 4d1fdaf with
an empty HOME. It drew the input stage and the gain stage and ran ``signoff
run`` on all three configurations, and all three ended in SIGNOFF PASS with
nothing pending. ``signoff/humsteer.toml`` holds the chain's rows, and
``signoff/input_stage.toml`` and ``signoff/gain_stage.toml`` the drawn
stages' checks. Every transistor figure in this datasheet comes from the
whole chain with all three RF stages simulated from their extraction and
every other block from its schematic (the run's cell netlist reads
"input_stage, extracted by Magic" and "gain_stage, extracted by Magic",
although signoff words each chain row "on the schematic"). Every model
figure comes from the model bench of the same run, fitted at each corner
from block sweeps on the same netlist. The figures are the worst case over
the corners named and their range over those corners. Mismatch rows ran ten
samples at tt, and stretch rows gate nothing. Both planted circuit faults
were caught at every corner: RR drawn in rppd moved the steering drift to
0.62 to 0.65 VT, and RE of the gain stage drawn at a quarter of its length
moved the model's minimum gain to -8.07 to -7.61 dB.

Run ``ci-f5cd4ed`` (``.ci/run`` on a fresh clone of commit f5cd4ed) reran
every row with the gain code in the chain, in the VCTRL mode, and met every
row. Against the table below, the amplifier's nominal rows moved by at most
0.02 dB (gain, noise figure and drift) and 0.006 dB of P1dB, the reference
loop's margin fell by 1.2 deg to 68.3 deg at fast_hot, because the
reference's pass-device gate now also drives the DAC's copies, and the
DSEL shifter's input inverter gave the chain its first sg13_lv MOS, whose
largest voltage the table gives. The mismatch samples drew other values
with the new devices in the chain: drift_mismatch read 0.433 to 1.069 dB
and fine_span_mismatch 20.20 to 23.50 dB. Section 11 gives that run's
gain-code rows.

The following table names the run of each figure. Most are from run
``ci-4d1fdaf``. The others are from later runs: ``ci-f5cd4ed`` (above),
``ci-be1d9a5`` (a fresh clone of commit be1d9a5, which checked every chain
row but did not reach its end, with the model's present large-signal
terms) and ``ci-33cc922`` (a fresh clone
of commit 33cc922, empty HOME, eight cores, SIGNOFF PASS on all three
configurations, after the bias core's start-up was strengthened). Run
``ci-33cc922`` read the same figures as ``ci-f5cd4ed`` and ``ci-be1d9a5``
on their rows, and the README gives its every row.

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
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 56.69 dB
     -
     - at least 40 dB
   * - Gain range
     - as above, five corners
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 54.83 dB (slow_cold)
     - 54.83 to 58.11 dB
     - at least 40 dB
   * - Maximum gain
     - VCTRL 2.2 V, lowest over the band, five corners
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 30.64 dB (slow_hot)
     - 30.64 to 33.69 dB
     - at least 26 dB
   * - Minimum gain
     - VCTRL 0.2 V, highest over the band, five corners
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - -24.19 dB (slow_cold)
     - -24.43 to -24.19 dB
     - at most -14 dB
   * - Noise figure
     - VCTRL 2.2 V, 2150 MHz, source at 290 K, slow_hot and fast_hot
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 7.03 dB (slow_hot)
     - 6.85 to 7.03 dB
     - at most 8 dB
   * - Input P1dB
     - VCTRL 0.2 V, 1550 MHz, five corners
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - +6.32 dBm (slow_cold)
     - +6.32 to +11.21 dBm
     - at least -2 dBm
   * - Gain drift
     - VCTRL 1.2 V, wide, -20 to 120 C, 950, 1550 and 2150 MHz, five corners
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 0.42 dB (slow_hot)
     - 0.24 to 0.42 dB
     - at most 2 dB
   * - Gain drift, mismatch (stretch)
     - as above, ten samples at tt
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 1.30 dB (sample 4)
     - 0.35 to 1.30 dB
     - at most 2 dB
   * - Gain drift at VCTRL 1.0 V
     - as for gain drift
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 1.04 dB (fast_cold)
     - 0.78 to 1.04 dB
     - at most 2 dB
   * - Gain drift at VCTRL 1.4 V
     - as for gain drift
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 0.82 dB (tt)
     - 0.69 to 0.82 dB
     - at most 2 dB
   * - Steering-input drift
     - VCTRL 1.0 and 1.4 V, between -20 and 120 C
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 0.070 VT (fast_cold)
     - 0.004 to 0.070 VT
     - at most 0.15 VT
   * - Fine span
     - RANGE high, 1550 MHz, VCTRL 0.2 to 2.2 V, five corners
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 24.72 dB (fast_hot)
     - 20.78 to 24.72 dB
     - 18 to 26 dB
   * - Fine span, mismatch
     - as above, ten samples at tt
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 24.12 dB (sample 8)
     - 20.53 to 24.12 dB
     - 18 to 26 dB
   * - Smallest fine step
     - 40 equal VCTRL steps, five corners
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 0.168 dB (slow_cold)
     - 0.168 to 0.220 dB
     - at least 0.01 dB
   * - Supply power
     - tt, largest of VCTRL 0.2, 1.2 and 2.2 V, from a transient
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 33.20 mW
     -
     - at most 50 mW
   * - Largest npn13G2 VCE
     - operating points at VCTRL 0.2, 1.2 and 2.2 V, both spans, five corners
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 1.382 V (fast_cold)
     - 1.109 to 1.382 V
     - at most 1.5 V
   * - Largest VCE under drive
     - three stages, VCTRL 0.2 V, inputs up to -2 dBm, five corners
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 1.390 V (fast_cold)
     - 1.084 to 1.390 V
     - at most 1.5 V
   * - Largest sg13_lv MOS voltage
     - DSEL level shifter's input inverter (XMIP, XMIN) on DVDD, five
       corners, both ends of DVDD
     - transistors, RF stages extracted
     - ci-f5cd4ed
     - 1.26 V (fast_cold)
     - 1.14 to 1.26 V
     - at most 1.3 V
   * - Largest VCE on supply ramps
     - 1 us and 50 us supply ramps from zero, from VCC = 2.25 V, five corners
     - transistors, RF stages extracted
     - ci-33cc922
     - 1.379 V (fast_cold)
     - 1.190 to 1.379 V
     - at most 1.5 V
   * - Bias settling
     - 1 us and 50 us supply ramps from zero, to 2% of the working point
     - transistors, RF stages extracted
     - ci-33cc922
     - 2.52 us (slow_cold)
     - 1.12 to 2.52 us
     - at most 10 us
   * - Reference-loop phase margin
     - with its real load, five corners
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 69.6 deg (fast_hot)
     - 69.6 to 93.9 deg
     - at least 60 deg
   * - Base-drive loop phase margin
     - both loops, VCTRL 0.2, 1.2 and 2.2 V, five corners
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 87.8 deg (fast_cold)
     - 87.8 to 88.7 deg
     - at least 60 deg
   * - Squarer-loop phase margin
     - with its real load, five corners
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 66.4 deg (fast_cold)
     - 66.4 to 82.7 deg
     - at least 60 deg
   * - Stage-bias loop phase margin
     - shunt clamp opened at its base, five corners
     - transistors, RF stages extracted
     - ci-4d1fdaf
     - 97.9 deg (fast_cold)
     - 97.9 to 114.5 deg
     - at least 60 deg
   * - Input-stage gain
     - VCTRL 2.2 V, lowest over the band, tt, slow_hot and fast_cold
     - input stage extracted, rest schematic
     - ci-4d1fdaf
     - 12.67 dB (slow_hot)
     - 12.67 to 13.62 dB
     - at least 10 dB
   * - Gain-stage gain
     - VCTRL 2.2 V, O1 to O2, lowest over the band, tt, slow_hot and fast_cold
     - gain stage extracted, rest schematic
     - ci-4d1fdaf
     - 8.52 dB (slow_hot)
     - 8.52 to 9.89 dB
     - at least 8 dB
   * - Input-stage DRC and LVS
     - the kit's rules, 17 devices and 9 ports
     - layout
     - ci-4d1fdaf
     - no error, match
     -
     - no error, match
   * - Gain-stage DRC and LVS
     - the kit's rules, 19 devices and 9 ports
     - layout
     - ci-4d1fdaf
     - no error, match
     -
     - no error, match
   * - Model against transistors
     - gain against VCTRL at 1550 MHz, both spans
     - model, RF stages extracted
     - ci-4d1fdaf
     - 0.325 dB (fast_hot)
     - 0.241 to 0.325 dB
     - at most 1 dB
   * - Maximum gain
     - VCTRL 2.2 V, lowest over the band
     - model
     - ci-4d1fdaf
     - 30.77 dB (slow_hot)
     - 30.77 to 33.82 dB
     - no row
   * - Minimum gain
     - VCTRL 0.2 V, highest over the band
     - model
     - ci-4d1fdaf
     - -24.20 dB (slow_cold)
     - -24.41 to -24.20 dB
     - at most -14 dB (project row model_gain_min)
   * - Noise figure
     - VCTRL 2.2 V, 2150 MHz, source at 290 K
     - model
     - ci-4d1fdaf
     - 7.02 dB (slow_hot)
     - 5.14 to 7.02 dB
     - no row
   * - Gain drift
     - VCTRL 1.2 V, wide, -20 to 120 C
     - model
     - ci-4d1fdaf
     - 0.0003 dB (fast_cold)
     - 0.0001 to 0.0003 dB
     - no row
   * - IIP3 (stretch)
     - VCTRL 0.2 V, tones at 959 and 961 MHz
     - model
     - ci-be1d9a5
     - +7.70 dBm (slow_cold), missed (stretch)
     - +7.70 to +11.53 dBm
     - at least +8 dBm
   * - Empty-channel ratio (stretch)
     - VCTRL 0.2 V, 30 carriers at -20 dBm on the 40 MHz grid, 1510 MHz empty
     - model
     - ci-be1d9a5
     - 38.85 dBc (slow_cold)
     - 38.85 to 45.83 dBc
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
difference in the lower panel (run ``ci-4d1fdaf``). Over the five corners it
stays within 0.325 dB of the transistors. The transistors' drift comes
mainly from the tails' rise above PTAT over rsil and the interstage poles,
which fall as the rsil loads grow with temperature, and the model takes both
from its sweeps at three temperatures. Its gain spread over -20, 27 and 120
C meets the transistor chain's within 0.056 dB at tt and 0.137 dB at
slow_cold, at VCTRL 1.0, 1.2 and 1.4 V and 950, 1550 and 2150 MHz, where the
project row model_drift_error allows 0.3 dB (``sim model tt`` and ``sim
model slow_cold`` on commit bc81a8b, Humsteer design notes, sections 1.14
and 5.8).

.. image:: model_agreement.png

The gain near mid control against temperature is drawn below at tt, the
model's curve every 10 C beside the drift bench's six temperatures, each
taken from its own gain at 27 C so that the drift shows apart from the
model's offset (run ``ci-be1d9a5``, benches model and drift). Between its fits at
-20, 27 and 120 C the model follows the transistors within about 0.1 dB.

.. image:: drift_law.png

6 Noise
=======

The noise figure is taken from ``.noise`` at 2150 MHz at maximum gain, with
the 75 ohm source's noise added at 290 K whatever the junction temperature.
It reads 5.82 dB at tt (``signoff sim`` of bench noise at tt on commit
36578ba), and 6.85 to 7.03 dB at the hot corners in CI, highest at
slow_hot (run ``ci-4d1fdaf``). The highest figure over the nine crossing
corners is 7.336 dB, at ss transistors with fast passives, 120 C and
2.25 V (``make crossings`` on commit 36578ba, Humsteer design notes,
section 5.1). At slow_hot the termination makes 43% of the output noise,
stage 1's high-gain pairs 36% (15% base resistance, 19% collector shot
noise), stage 1's loads 9%, stage 2 6%, the source and balun 4% and stage 3
1% (``make noise-budget`` on commit 36578ba, section 5.10).
The model's noise figure at maximum gain reads 7.02 dB at slow_hot and
6.84 dB at fast_hot, against the transistors' 7.03 and 6.85 dB (run
``ci-4d1fdaf``). Its noise figure against gain in the wide span is shown
below at slow_hot, with the transistors' figure at maximum gain as a marker.

.. image:: noise_gain.png

7 Linearity
===========

Compression is read from transients at 1550 MHz at minimum gain, with 21
input levels from -20 to +12 dBm of 5.2 ns each. At fast_cold and slow_hot,
60 ns a level moved P1dB by under 0.03 dB and the peak VCE by under 1 mV
(``make compression-long`` on an earlier stage_bias, Humsteer design notes,
section 5.4). The gain against input level is shown below at tt with the
model's curve (run ``ci-be1d9a5``). The model's large-signal terms are
fitted at the 30 carriers' total power (-5.2 dBm), and its gain stays
within 0.12 dB of its small-signal value up to +2 dBm but rises above
+4 dBm, by 1.6 dB at +12 dBm, where the transistors compress. P1dB is read
from the transistors only.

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

The empty-channel ratio and the IIP3 at minimum gain are given in the
following table for the transistors and the model side by side, with 30
carriers at -20 dBm each and tones at 959 and 961 MHz at -20 dBm each.
Modulated carriers are noise-like, with random phases on every 2 MHz bin
within 16 MHz of each centre, and their ratio is taken in equal bandwidth
(36 MHz). The transistor figures come from ``make channels`` on commit
c3807cd and ``make two-tone`` on commits e549162 (tt) and 036748a
(slow_cold), whose circuits are the design's. The model's come from the
model bench (``sim model`` on commits 036748a at tt and cd595bb at
slow_cold).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Transistors
     - Model
   * - Empty-channel ratio, modulated
     - tt
     - 44.75 dBc
     - 41.85 dBc
   * - Empty-channel ratio, unmodulated
     - tt
     - 42.59 dBc
     - 42.26 dBc
   * - Empty-channel ratio, modulated
     - slow_cold
     - 42.52 dBc
     - 38.85 dBc
   * - Empty-channel ratio, unmodulated
     - slow_cold
     - 38.87 dBc
     - 39.37 dBc
   * - IIP3
     - tt
     - +11.49 dBm
     - +9.53 dBm
   * - IIP3
     - slow_cold
     - +8.03 dBm
     - +7.70 dBm

The model's modulated ratio and its IIP3 are lower bounds on the
transistors' at both corners run, by up to 3.7 dB. Its unmodulated ratio
agrees within 0.5 dB and is not a bound. At minimum gain the starved
high-gain pair of each stage peak-detects its input, so the transistors'
products grow slower than the cube of the input and the IIP3 depends on
the level it is read at. The model's large-signal terms are fitted at
minimum gain only, from an RF record of every stage in place (Humsteer
design notes, sections 2.28 and 5.11). The two-tone and 30-carrier output
spectra of the model at tt are shown below, with the IIP3 and the
empty-channel ratio in the panel titles.

.. image:: spectra.png

8 Mismatch
==========

Every device is mismatched in the sample runs. The kit gives each npn13G2
instance 10% sigma of area whatever its size, so every ratio-critical device
is built from repeated unit instances. The fine span is proportional to the
control gain, which rests on the device areas of the PTAT core, the squarer
and the steering reference pair, and the drift at mid control on the
control pair's area ratio, whose offset grows with temperature. CI runs ten
samples at tt (section 4). The runs outside CI are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Samples
     - Result
   * - ``make drift30`` on commit 36578ba
     - Gain drift at VCTRL 1.2 V, -20 to 120 C, tt
     - 30
     - 0.345 to 1.574 dB, mean 0.629 dB, sigma 0.275 dB
   * - ``make fine30`` on commit 36578ba
     - Fine span at tt
     - 30
     - 19.76 to 24.12 dB, mean 21.98 dB, sigma 1.09 dB
   * - ``make vce-samples`` on commit 36578ba
     - Largest VCE under drive up to -2 dBm at fast_cold
     - 10
     - 1.378 to 1.411 V (worst sample 2), against 1.390 V nominal

One drift sample of the thirty, sample 27, reads 1.574 dB, over the
1.5 dB that the design aims for, and the next highest 0.819 dB (Humsteer
design notes, section 4.1). The one-sigma move of each device group on
the drift is tabulated in the design notes, section 5.9.

9 Start-up and stability
========================

Start-up is read from supply ramps of 1 us and 50 us from zero, with every
control and the mixer's supply rising with VCC. The supply current and three
probes (PTAT core, reference current and the control pair's load drop) must
each reach a least working value and settle within 2% of the working point,
and from the moment VCC reaches 2.25 V no npn13G2 of the chain may see more
than 1.5 V collector-emitter. The bias core's start-up device runs the core
from VCC near 1.3 V, so that the loops after it have started, and the
collector drops that hold each VCE under 1.5 V carry their current, before
VCC enters its range. VCC may rise from zero in 1 us or longer: the bench
holds both limits on its 1 us and 50 us ramps at every corner, and a copy
of its deck held the rating on a 3 us ramp at the five corners and both
crossings below. A faster ramp fails the rating: a 0.5 us ramp took
npn13G2 to 1.59 to 2.24 V with VCC in its range, at six of those seven
cases (Humsteer design notes, section
1.23). On the 1 us ramp the margin is thin: at ss, 2.75 V and -20 C the
squarer's start-up overshoot ends 21 ns before VCC reaches 2.25 V (Humsteer
design notes, section 4.3).

In the start-up bench of run ``ci-33cc922`` settling took 1.12 to 2.52 us, and
the largest collector-emitter voltage over the ramps was 1.190 to 1.379 V
over the five corners. At ss with wcs,
2.75 V and -20 C it was 1.375 V, and at ff with bcs, 2.25 V and 120 C
1.137 V (``signoff sim sweeps/crossings.toml startup`` on commit 448e648).
At the nine other crossing corners settling took 1.06 to 2.53 us (``make
crossings`` on commit 36578ba).

Each loop is opened at one terminal inside its own cell and read by voltage
and current injection with its real load. The reference loop is opened at
its error amplifier's input and the stage-bias loop at the shunt clamp's
base. The lowest margins at the crossings were 69.7 deg for the reference
loop (ff, 120 C, 2.25 V) and 67.4 deg for the squarer loop (ss transistors
with fast passives at -20 C and 2.25 V, ``make crossings`` on commit
36578ba).

10 Layout
=========

The three RF stages are drawn by KLayout scripts from the kit's npn13G2,
rsil, rppd and cmim cells, with the drawing helpers in one module, and
``make layout`` writes both cells. Both pass the kit's DRC and signoff's
LVS, and each has a planted layout fault that stays DRC clean and is caught
by LVS (run ``ci-4d1fdaf``).

The input stage is shown below. The high-gain quad is placed in
common-centroid order above the tail row, mirrored about the vertical axis,
with the load resistors side by side at the top. The cell is 9825 um2, with
291.9 fF of extracted wiring capacitance, 17 devices and 9 ports.

.. image:: input_stage.png

The gain stage, one cell placed twice as stages 2 and 3, is shown below.
The high-gain quad is in common-centroid order above the low-gain pair, the
tails lie in one row with the low half-tails outside the high ones, the
loads stand side by side under the common-mode resistor, and the coupling
MIMs and base-bias resistors lie symmetric at the sides, with each MIM's
bottom plate on the input. The cell is 16946 um2, with 348.1 fF of
extracted wiring capacitance, 19 devices and 9 ports.

.. image:: gain_stage.png

Extraction is of capacitance only. Against its schematic without wiring,
the drawn gain stage cost 0.26 dB of stage gain at slow_hot (8.510 against
8.765 dB on commit c9bba21, Humsteer design notes, section 5.6). In run ``ci-4d1fdaf`` the
stage rows read 12.67 dB at slow_hot (12.67 to 13.62 dB
over tt, slow_hot and fast_cold) for the input stage and 8.52 dB at slow_hot
(8.52 to 9.89 dB over tt, slow_hot and fast_cold) for the gain stage,
against at least 10 and 8 dB.

11 Digital gain mode
====================

11.1 Operation
--------------

With DMODE high the gain follows a 6-bit code in place of VCTRL, in steps
of about 0.76 dB over about 48 dB. The gain-code logic (rtl/gain_code.sv, on
DVDD) takes CODE as its target on a clock edge with LOAD high, and moves the
applied code one step towards the target every 2^RAMP clocks, so that a new
code never steps the gain by more than one code at a time. The applied code
drives 63 thermometer lines from flops: line k is high once the code passes
k, so each step changes one line. Each line is the source of one current
unit of the code DAC, which sinks its share from the control pair's input
while its line is low, and the DAC is monotonic by construction whatever its
units' mismatch. The units are sized for equal steps in dB on the gain law
at 27 C, and the DAC's output resistor is 12% rppd, which cancels the law's
drift of slope below VREF.

DMODE reaches the amplifier through the logic. It takes effect on the first
clock edge at which the applied code equals the target, and the mode switch
then moves the control pair's inputs between the control divider (VCTRL)
and the DAC. RSTN low puts the target, the applied code and the mode at 0,
so the amplifier leaves reset at its lowest code in the VCTRL mode. Until
DVDD is valid, a detector in the VCC domain holds the DSEL shifter low, which
keeps the VCTRL mode, and without DVDD every thermometer line is low, which
is code 0.

The gain-code pins are given in the following table. Every pin is a CMOS
level on DVDD.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - 50 MHz clock
   * - RSTN
     - input
     - Asynchronous reset, active low: code 0, VCTRL mode
   * - CODE[5:0]
     - input
     - Target code, 0 (minimum gain) to 63 (maximum gain)
   * - LOAD
     - input
     - High at a rising clock edge: CODE becomes the target
   * - RAMP[2:0]
     - input
     - One code step every 2^RAMP clocks, 20 ns to 2.56 us
   * - DMODE
     - input
     - High: the gain follows the code; low: it follows VCTRL. Applied once
       the code has reached its target

A load and the ramp that follows are drawn below for RAMP = 0, with CODE 8
loaded at code 0. The first step follows one clock after the load edge, and
DSEL follows DMODE on the first edge after arrival.

::

    CLK      ______|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|___
    LOAD     _____|‾‾|_______________________________________________
    CODE     ===X==8==X==============================================
    target   ===0==X========================8========================
    applied  =====0====X=1=X=2=X=3=X=4=X=5=X=6=X=7=X========8========
    DMODE    ___________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    DSEL     __________________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾

11.2 Handoff between the modes
------------------------------

To change from VCTRL to the code, load the code whose gain matches the
present VCTRL (table below), wait for the ramp to arrive, then raise DMODE.
To change back, set VCTRL to the value of the present code and then lower
DMODE. The table holds at tt and 27 C, and the code and VCTRL laws part at
the other corners: with VCTRL at the table's value for code 32, a change of
mode moved the gain by at most 1.04 dB in run ``ci-f5cd4ed``, of which 0.95
dB stayed, at fast_cold. The VCTRL value of each eighth code at tt is
given in the following table. It is the DAC's output referred through the
control divider's 1/28, from the DAC block at tt and 27 C
(``scripts/spice_run.sh benches/blocks/code_dac_tb.sp tt`` on the circuits
of commit 77f43b1).

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 8
     - 16
     - 24
     - 32
     - 40
     - 48
     - 56
     - 63
   * - VCTRL (V)
     - 0.676
     - 0.811
     - 0.890
     - 0.952
     - 1.009
     - 1.064
     - 1.125
     - 1.198
     - 1.288

11.3 Gain against code
----------------------

The gain at 1550 MHz against code at -20, 27 and 120 C is plotted below,
with the step between adjacent codes underneath (the code bench at tt at the
three temperatures, as ``make code`` runs it, on the circuits of commit
77f43b1).

.. image:: code_law.png

The code rows of run ``ci-f5cd4ed`` are given in the following table, worst
over the five corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Over the corners
     - Limit
   * - Range, code 63 over code 0
     - 46.44 dB
     - slow_cold
     - 46.44 to 50.20 dB
     - at least 45 dB
   * - Smallest step
     - 0.693 dB
     - slow_hot
     - 0.693 to 0.740 dB
     - at least 0.2 dB
   * - Largest step
     - 0.864 dB
     - fast_hot
     - 0.810 to 0.864 dB
     - at most 1.5 dB
   * - Distance from the line through codes 0 and 63
     - 1.215 dB
     - fast_hot
     - 0.340 to 1.215 dB
     - at most 1.5 dB
   * - Spread of codes 16, 32 and 48 over -20 to 120 C
     - 0.456 dB
     - fast_cold
     - 0.129 to 0.456 dB
     - at most 1 dB

The last row comes from the corrected code bench (``sim code`` at each
corner on commit 7203ad6), because every earlier run set its codes over
temperature to code 0 (Humsteer design notes, section 2.27).

The model gives the gain at every code from the DAC's unit widths and meets
the transistors' gain at every sixteenth code and code 63 within 0.534 dB at
tt and 0.606 dB at slow_cold (``sim model`` on commit cec218b), where the
project row model_code_error allows 1 dB. The largest error at tt is at
code 16, where the transistors' steering voltage sits 1.3 mV above the
width law (about 0.33 dB of gain), so the units' currents are not exactly
in proportion to their widths.

11.4 Ramp
---------

The ramp bench runs the logic in ngspice through d_cosim (Icarus) with the
chain, loads a code eight codes up with RAMP at 0, steps from 31 to 32, and
changes the mode both ways with VCTRL at code 32's value. A steering voltage
is turned into gain by the static law of the same corner. In run
``ci-f5cd4ed`` the steering voltage came within 0.05 VT of its final value
0.27 to 0.35 us after the load (0.35 us at slow_hot), the gain went no more
than 2e-7 dB beyond its target, and no case stepped the gain by more than
1.04 dB (fast_cold).

11.5 Logic
----------

The logic is 592 standard cells of the kit (82 flops, 8301 um2 of cells, 42%
of its core) on a die of 178 by 178 um, placed and routed by the kit's stock
OpenROAD flow (``flow/run.sh``) with the slow (1.08 V, 125 C) and fast (1.32
V, -40 C) libraries, which bound DVDD's range of 1.14 to 1.26 V, and a 5%
derate. In run ``ci-f5cd4ed`` the setup slack at the slow library was 8.87
ns, the hold slack at the fast library 0.118 ns, and the final route had no
violation. The logic's testbench checked 866962 outputs against a reference
model over 216720 clocks of random loads, ramp settings and resets with no
failure, and the reset test found no unknown output over 8018 samples.

12 What is not run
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
- The transistors' two-tone IIP3 and empty-channel ratio were run once at
  tt and slow_cold, outside CI (section 7), and not at the other corners.
  Both stretch rows read the model, which is a lower bound at the corners
  run. Its large-signal terms hold at minimum gain only.
- The model's temperature laws are quadratics through three temperatures,
  and they are held to the transistors' drift only on the wide span at
  VCTRL 1.0, 1.2 and 1.4 V (section 5).
- The on-chip bandgap for VREF is later work. The model is compared with
  the transistors in the digital mode at every sixteenth code and code 63
  only, at the corner's own temperature.
- The gain-code logic is simulated at RTL and placed and routed, but the
  routed netlist is not simulated, and the logic's own power is not part of
  the power row. The DAC, the shifter and the detector are schematics
  without layout, and the code rows run no mismatch samples.
- The logic's DRC count runs the platform's deck with its density rules off,
  because a block of 178 um cannot meet the die-wide densities, which the
  chip's fill sets. Hold is read with the flow's one extraction at both
  libraries.
