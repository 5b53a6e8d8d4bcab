.. ----------------------------------------------------------------------------
.. datasheet.rst  Humsteer datasheet
.. ----------------------------------------------------------------------------

=====================================================
Humsteer: L-band current-steering variable-gain amp
=====================================================

Every figure below is from ngspice with the IHP SG13G2 models, with the
input stage simulated from its drawn and extracted layout and every other
block from its schematic in ``circuits/``. The figures name the run that
made them.

1 Description
=============

Humsteer amplifies 950 to 2150 MHz from a 75 ohm feed (through an external
lattice balun and match into its 150 ohm differential input) into a mixer's
input pair. Its gain in dB follows the control voltage VCTRL over more than
50 dB, with a slope held against temperature by a PTAT-squared control pair;
RANGE high selects a fine span of about 22 dB over the same VCTRL range.

2 Pins
======

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - VCC, GND
     - Supply, 2.25 to 2.75 V
   * - RFIP, RFIN
     - RF input, 150 ohm differential, DC-biased on chip at VB (2.14 V at tt):
       couple through capacitors
   * - RFOP, RFON
     - RF output, open collector loads to VCC: couple through capacitors
   * - VCTRL
     - Gain control, 0.2 V (minimum gain) to 2.2 V (maximum gain)
   * - VREF
     - Reference, 1.2 V; sets the control law's centre and the reference
       current
   * - RANGE
     - Low: wide span. High (VCC): fine span

3 Operating conditions
======================

Supply 2.25 to 2.75 V, junction -20 to 120 C. The five corners of the sign-off
are tt (2.5 V, 27 C), slow_hot (ss, wcs passives, 2.25 V, 120 C), fast_cold
(ff, bcs, 2.75 V, -20 C), slow_cold (ss, wcs, 2.25 V, -20 C) and fast_hot (ff,
bcs, 2.75 V, 120 C).

4 Electrical characteristics
============================

Run ``ci-10aa88c``: ``.ci/run`` on a fresh clone of commit 10aa88c on
2026-12-23, which ran ``signoff run`` on both configurations. Each figure is
the worst case over the corners named, and the range over them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Worst case
     - Over the corners
     - Limit
   * - Gain range
     - 950 to 2150 MHz, VCTRL 0.2 to 2.2 V, wide span, five corners
     - 53.3 dB (slow_cold)
     - 53.3 to 56.6 dB
     - at least 40 dB
   * - Maximum gain
     - VCTRL 2.2 V, band-worst, five corners
     - 28.9 dB (slow_cold)
     - 28.9 to 32.1 dB
     - at least 26 dB
   * - Minimum gain
     - VCTRL 0.2 V, band-worst, five corners
     - -24.5 dB (slow_hot)
     - -24.6 to -24.5 dB
     - at most -14 dB
   * - Noise figure
     - VCTRL 2.2 V, 2150 MHz, source at 290 K, hot corners
     - 7.59 dB (slow_hot)
     - 7.31 to 7.59 dB
     - at most 8 dB
   * - Input P1dB
     - VCTRL 0.2 V, 1550 MHz, five corners
     - +4.6 dBm (slow_cold)
     - +4.6 to +10.1 dBm
     - at least -2 dBm
   * - Gain drift
     - VCTRL 1.2 V, wide, -20 to 120 C, 950/1550/2150 MHz
     - 0.63 dB
     - 0.44 to 0.63 dB
     - at most 2 dB
   * - Gain drift, VCTRL 1.0 and 1.4 V
     - as above (project rows)
     - 0.68 dB and 1.01 dB
     - 0.38 to 1.01 dB
     - at most 2 dB
   * - Fine span
     - RANGE high, 1550 MHz, five corners
     - 23.8 dB (fast_hot)
     - 21.5 to 23.8 dB
     - 18 to 26 dB
   * - Fine span, mismatch
     - ten samples at tt
     - 23.62 dB (sample 8)
     - 21.37 to 23.62 dB
     - 18 to 26 dB
   * - Smallest fine step
     - 40 equal VCTRL steps
     - 0.198 dB (slow_cold)
     - 0.198 to 0.236 dB
     - at least 0.01 dB
   * - Supply power
     - tt, largest of VCTRL 0.2, 1.2, 2.2 V, from a transient
     - 30.2 mW
     -
     - at most 50 mW
   * - Largest npn13G2 VCE
     - operating points, VCTRL 0.2, 1.2, 2.2 V, both spans
     - 1.381 V (fast_cold)
     - 1.109 to 1.381 V
     - at most 1.5 V
   * - Largest VCE under drive
     - three stages, compression transient up to -2 dBm
     - 1.406 V (fast_cold)
     - 1.095 to 1.406 V
     - at most 1.5 V
   * - Bias settling
     - 1 us and 50 us supply ramps from zero, to 2% of the working point
     - 2.70 us (slow_cold)
     - 1.32 to 2.70 us
     - at most 10 us
   * - Reference-loop phase margin
     - with its real load
     - 69.6 deg (fast_hot)
     - 69.6 to 93.9 deg
     - at least 60 deg
   * - Base-drive loop phase margin
     - both loops, VCTRL 0.2, 1.2, 2.2 V
     - 87.5 deg (fast_cold)
     - 87.5 to 88.6 deg
     - at least 60 deg
   * - Squarer loop phase margin
     - with its real load
     - 66.4 deg (fast_cold)
     - 66.4 to 82.7 deg
     - at least 60 deg
   * - Stage-bias loop phase margin
     - shunt clamp, opened at its base
     - 97.9 deg (fast_cold)
     - 97.9 to 114.0 deg
     - at least 60 deg
   * - Steering-input drift
     - VCTRL 1.0 and 1.4 V, -20 and 120 C (project row)
     - 0.058 VT (fast_cold)
     - 0.013 to 0.058 VT
     - at most 0.15 VT
   * - Input-stage gain, drawn and extracted
     - VCTRL 2.2 V, band-worst, tt, slow_hot, fast_cold
     - 11.20 dB (slow_hot)
     - 11.20 to 11.81 dB
     - at least 10 dB

Not built yet: the model bench, so the model-agreement row and the stretch
rows iip3 and empty_channel have no figure. The stretch row drift_mismatch
read 0.30 to 1.91 dB over ten samples at tt in the same run (limit 2 dB).
The input stage is 12257 um2; its drawing is in the README.

5 Gain law
==========

.. image:: gain_law.png

Gain at 1550 MHz against VCTRL in both spans at -20, 27 and 120 C, bench
``law`` at tt (``make chain``), on the circuits of commit f2164cd. The wide
law runs from -24.5 to +31.9 dB at 27 C and moves little with temperature.
Its midpoint in dB lies near 1.0 V, because the gain in dB is the log of the
steered share. The fine law spans 22.2 dB.
