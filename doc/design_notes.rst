.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

=======================
Humsteer design notes
=======================

Each note is one failure met while building and mending the whole chain:
what was seen, in which run, its cause and its fix. Runs are named by the
command that made them; ``sim BENCH CORNER`` stands for
``signoff sim signoff/humsteer.toml BENCH --corner CORNER``, and block benches
for ``scripts/spice_run.sh benches/blocks/NAME.sp CORNER``.

1 Circuit failures
==================

1.1 Control-pair buffer at 2.03 V collector-emitter
---------------------------------------------------

Seen
  ``sim headroom tt`` printed vce_max_v = 2.028 V, in ``xdut.xcp.xqb``.
Cause
  The npn buffer that keeps the cascode-gate stack off VREF had its collector
  on VCC and its emitter at VREF - VBE, so it saw VCC - 0.45 V.
Fix
  Its collector returns through a diode-connected npn and 30 kohm of rppd, so
  that VCE is about VCC - VREF - 0.3 V (ctrl_pair). The next ``sim headroom
  tt`` printed vce_max_v = 1.310 V.

1.2 Tail base-drive followers at 1.46 V at the typical supply
-------------------------------------------------------------

Seen
  The same headroom scan put ``xdut.xsteer.xqfh`` and ``xqfl`` at 1.46 V at
  2.5 V, which becomes about 1.7 V at 2.75 V.
Cause
  The followers' collectors sat on VCC and their emitters at VBHI or VBLO,
  about 1.0 to 1.2 V.
Fix
  Each follower's collector returns through 3.5 kohm of rppd and its pull-down
  rose from one 25 uA unit to four (100 uA), so that the tail base current,
  up to about 50 uA, moves the drop only between 0.35 and 0.52 V. A diode in
  the collector was rejected: at 2.25 V and -20 C it would leave about 0.14 V
  across the follower.

1.3 Operating points of mismatch samples fell to transient ones
----------------------------------------------------------------

Seen
  ``sim fine tt`` ran past 15 minutes. Samples 5, 6, 7 and 9 logged "Dynamic
  gmin stepping failed", "source stepping failed" and "Transient op started"
  at every control step, and one AC run stopped with "trouble with
  xdut.xptat.xq1". Their last node voltages were NaN throughout the bias
  cells, and every log opened with "The temperature limiting function
  received NaN".
Cause
  The kit's npn13G2 self-heating node (selft=1, Rth of about 11 kK/W for one
  emitter) returned NaN near the zero-current state of the self-biased
  loops. Nodesets near the working state were tried first and made it
  worse: the typical run itself then fell to transient operating points 19
  times in its first 10 steps.
Fix
  Every npn13G2 in the bias and control cells (ptat_core, squarer,
  ctrl_pair, steering, stage_bias) runs with selft=0. These devices carry at
  most 250 uA, so their temperature rise is about 2 K or less. The signal
  stages and the mixer load keep self-heating. With this, sample 6 reached
  its first two operating points in 4.7 s with no stepping, and ``sim fine
  tt`` ran all eleven runs in 2 min 31 s. What is lost: the steering
  reference devices no longer copy the tails' own heating of about 3 K, which
  is about 5 mV of VBE, or 1.5% of tail current behind the 0.4 V emitter drop.

1.4 Reference-current loop read with a local positive loop
----------------------------------------------------------

Seen
  The loop bench first opened the reference loop at the gate of the PMOS
  pass device. The loop gain's phase rose while its magnitude fell, and the
  phase margin came out as 412 degrees.
Cause
  The Miller capacitor runs from GATE to RS. With the pass gate opened, GATE
  to RS to the error amplifier's diode-side input and back to GATE is a
  positive loop of its own, so the opened loop had a right-half-plane pole.
Fix
  The loop is opened at the error amplifier's input (XMA, net RS), which every
  path of the loop passes through. ``sim loop tt`` then gave 77.8 degrees at
  4.4 MHz.

1.5 Input pairs above the VCE limit at fast_cold under rated drive
-----------------------------------------------------------------

Seen
  ``sim compression fast_cold`` gave vce_peak_v = 1.566 V over stage 1 at
  inputs up to -2 dBm, while the operating-point scan of ``sim headroom
  fast_cold`` read 1.381 V.
Cause
  The case of the second reading of the plan: the RF swing adds to the DC
  collector-emitter voltage of the input pairs at 2.75 V and -20 C, and VB
  sat at 2.12 V, the low end of its window (2.10 to 2.53 V at fast_cold).
Fix
  The PTAT drop of stage_bias rose from 0.5 to 0.6 V (R1 from 20 to
  24 kohm), which lifts VB by about 0.1 V at every corner. ``sim compression
  fast_cold`` then read 1.482 V, and ``sim headroom slow_cold`` kept its
  least conducting VCE at 0.541 V.

1.6 Squarer follower and VB shunt above 1.5 V at the hot fast corner
--------------------------------------------------------------------

Seen
  After 1.5, ``sim headroom fast_hot`` read 1.559 V in ``xdut.xsq.xq4h`` and
  ``sim headroom slow_hot`` 1.465 V in ``xdut.xvb.xqs``.
Cause
  At 120 C every VBE is near 0.6 V, so one diode in the follower's collector
  leaves VCC - 1.2 V across it at 2.75 V; the VB shunt sees VB - VBE.
Fix
  The squarer's follower diode has 8 kohm of rppd below it. ISQ goes as T^2,
  so the drop is about 0.1 V cold, where headroom is short, and 0.3 V hot,
  where VCE is large. The VB shunt's collector has 2 kohm (0.25 to 0.35 V).
  ``sim headroom`` then read 1.335 V at fast_hot, 1.363 V at slow_hot and
  1.201 V at slow_cold, and ``sim fine slow_cold`` kept its span at 20.3 dB.

1.7 Operating point at zero supply failed cold
----------------------------------------------

Seen
  ``sim power`` and ``sim startup`` at slow_cold and fast_cold stopped with
  "Transient op failed, timestep too small", trouble in ``xdut.xptat.xq1``.
Cause
  The benches held VREF at 1.2 V and the mixer bias at 1.3 V while VCC sat at
  0 V, which forward-biases base-collector junctions of an unpowered chip;
  ngspice found no operating point there at -20 C.
Fix
  The supply-ramp benches take their controls from a part whose sources rise
  with VCC over the same ramp, as on a board whose references hang from the
  same supply. The mixer load also got its own supply, so that the power
  bench reads the amplifier's current alone (it had included the mixer's
  2 mA). Both benches then ran at slow_cold and fast_cold.

1.8 Starved tail and low-gain pair above the limit under drive
--------------------------------------------------------------

Seen
  At minimum gain the largest VCE over the three stages, read over the
  compression transient up to -2 dBm, was 1.482 V at fast_cold in
  ``xdut.xs1.xqln`` (``sim compression`` at all five corners, stage_bias
  with a fixed clamp of two VBE and a 0.6 V PTAT drop). The design review
  asks for 50 mV under the 1.5 V limit.
Cause
  VB was nearly flat against the supply. At 2.75 V the whole supply rise
  fell across the low-gain pair, whose collectors follow VCC, while the
  starved high-gain tail sits below the emitter node EHI, which follows VB
  and peak-detects the input. Raising VB helps the pair and hurts the tail,
  so with a flat VB there is no level that serves both at the high supply.
Fix
  VB follows the supply with about 0.45 V per volt, so that the supply's
  rise is shared between the pairs and the tails. At VB = 2.315 V at
  fast_cold the tail (``xdut.xs1.x12``, drawn) read 1.452 V and the pair
  1.370 V, and the two meet near VB = 2.27 V. The final stage_bias puts VB
  at 2.274 V at fast_cold and gives 1.412 V in the tail at -2 dBm (``sim
  compression fast_cold,fast_hot``, after 1.9). The rows' figures over the
  corners are those of the CI run in the README.

1.9 Supply-following clamp with a loop gain under one
-----------------------------------------------------

Seen
  The first supply-following VB came from a feed resistor RF from VCC and a
  shunt clamp on VB with 1.1 kohm under its emitters. The loop bench opened
  it at the clamp's base and found a loop gain of -0.80 dB at slow_hot, and
  -0.15 and -1.10 dB at the crossings at ss with fast passives and the low
  supply, so the locked row bias_loop had no unity crossing to read.
Cause
  The supply slope of that clamp is 1/(1 + T) with T = RF/(RS + 2re), the
  loop gain itself. A slope of 0.45 V/V asks for T = 1.2, and the emitter
  resistance grows at slow_hot, where the clamp's current is smallest.
  Dropping RS to 0.65 kohm only raised T to 1.06 dB at slow_hot and cost
  the fast_cold VCE margin, because the slope fell with it.
Fix
  VB is now the tap of a divider from VCC (RA, 1.9 kohm) to a node X
  (RB, 1.12 kohm), and the clamp holds X at two VBE and a 0.33 V PTAT drop.
  The slope is set by the divider, and the loop gain by (RA + RB)/2re, which
  is 9.8 to 20.3 dB over the five corners. A 5 pF capacitor at the clamp's
  base makes the dominant pole. ``sim loop`` gave 97.9 to 113.8 degrees at
  1.6 to 14 MHz over the five corners, and VB reads 2.136 V at tt, 2.274 V
  at fast_cold and 1.933 V at slow_hot (``sim loop headroom`` at all five
  corners).

1.10 Fine span under mismatch set by single devices (open)
----------------------------------------------------------

Seen
  Ten mismatch samples at tt gave a fine span of 17.57 to 25.47 dB in the
  first CI run, about 2.6 dB sigma, with the nominal span at 20.5 dB.
Cause
  The kit gives every npn13G2 instance 10% sigma of area whatever its Nx,
  so the single XQ1 of the PTAT core, the 8-unit squarer banks and the
  single-unit steering reference pair set the control gain A, and its sigma
  set the span's.
First attempt, withdrawn
  The PTAT core had 8 units against 64, with the 8-unit side at twice the
  current (VT ln16), the squarer's devices were 32-unit banks, the steering
  reference pair had 8 units a side at an eighth of the tail unit's density
  with R_REF at 1.81 kohm, and RR had five 15 kohm units, which put the
  nominal span at 21.89 dB at tt. Ten samples gave 18.97 to 23.86 dB at tt
  (sigma 1.35 dB), 18.45 to 23.01 dB at slow_hot, 18.67 to 23.62 dB at
  slow_cold and 19.02 to 23.99 dB at fast_cold (``sim fine`` with ten
  samples at each corner), and ``make fine30`` gave 17.74 to 23.86 dB (mean
  21.59 dB, sigma 1.40 dB), one sample under 18 dB. The stage tails ran
  3.4% low at tt, which cost 0.7 dB of maximum gain until R_REF rose by
  10%. At fast_hot the loop bench's base-drive runs then found no operating
  point at 120 C (NaN in the self-heating stages, then a transient
  operating point that ran past 15 minutes), and the crossings missed
  gain_max (25.26 dB), noise_figure (8.09 dB) and reference_loop
  (58.98 degrees). The split was withdrawn, so the core is the first cut's,
  and the row stays in the pending list. What must come next: the start-up
  device of the PTAT core, without which the failing operating point
  converged, and a split that keeps the tail currents.

1.11 Mismatch samples without an operating point
------------------------------------------------

Seen
  Two drift samples at 120 C on the fast models and one headroom sample at
  tt found no operating point, with NaN in every node, "The temperature
  limiting function received NaN" and trouble in ``xdut.xptat.xq1``. After
  the unit split the law bench lost one point at -20 C the same way.
Cause
  The self-heating node of the mixer load's npn13G2 went NaN during the gmin
  stepping that the self-biased cores need. The circuit has no second state
  there: a supply ramp at 120 C settles at the point that a converged
  operating point gives (VPG 1.892 V, VBN 0.583 V on the failing sample).
  The same sample converged with self-heating off in the mixer load alone,
  and did not with it off in the stages only.
Fix
  The mixer load runs with selft=0. It stands in for the mixer, and its own
  heating of about 3 K does not reach the chain's figures. With the split
  core of 1.10, this let one of the two failing fast_hot samples converge,
  and ``make chain`` ran every point of the law bench, one of which had
  failed at -20 C. Sample 4 at fast_hot still failed (see 4.1).

2 Bench and measurement failures
================================

2.1 Control-language vectors lost after the first analysis
----------------------------------------------------------

Seen
  ``sim headroom tt`` and ``sim law tt`` stopped with "&k: no such
  variable"; a first fine run never ended.
Cause
  A vector made by ``let`` after an analysis belongs to that analysis's plot
  and is not found once the next analysis makes a new plot.
Fix
  Every loop vector is made before the first analysis, in the constant plot,
  which every later plot can see. ``$&vector[index]`` is not expanded by
  ngspice, so indexed values are copied to a scalar first.

2.2 Compression levels parsed as one sum
----------------------------------------

Seen
  ``levels.txt`` of the first compression run read -56, 0, 1, 2 ... dBm, and
  the small-signal gain came out as -82.7 dB.
Cause
  ``compose levels values -20 -12 -8 ...`` parses the negative numbers as one
  subtraction, -20-12-8-6-4-3-2-1. The extractor also referred the output to
  the 0.5 V of the AC benches instead of the tone's own available voltage.
Fix
  Each level is written in parentheses, and the gain is taken against
  sqrt(2 * 75 ohm * P), the peak voltage of the available power P. The test
  of the known cubic now also checks the small-signal gain to 0.05 dB.

2.3 Start-up working point taken with the supply at zero
--------------------------------------------------------

Seen
  The first ``sim startup tt`` wrote a working point of 1.1 mA with the PTAT
  and reference probes at 0 V.
Cause
  The supply is a PWL ramp, whose DC value is its value at time zero, so the
  separate operating point was taken at 0 V.
Fix
  The supply source carries dc {vdd} beside its ramp. The extractor then
  refuses a zero target, so a dead working point fails.

2.4 Double injection read upside down
-------------------------------------

Seen
  The first loop runs read a loop gain of 0.5 at 1 kHz.
Cause
  Both injection ratios were inverted: the voltage ratio is -v(near)/v(far)
  and the current ratio (1 - i)/i, with the near side on the driver and the
  far side on the opened terminal.
Fix
  Corrected in the extractor, and its test now builds both runs from the
  circuit equations of a driver and load rather than from the ratios.

2.5 Headroom scan included the bench's own devices
--------------------------------------------------

The scan read every npn13G2 in the deck, the mixer load's among them. It now
reads only the devices below the top cell's instance, ``xdut.``.

2.6 Zero-supply operating point failed at ss with fast passives
---------------------------------------------------------------

Seen
  At the crossing corners with ss transistors, fast passives and -20 C,
  ``sim power`` and ``sim startup`` stopped with "Transient op failed,
  timestep too small", trouble in ``xdut.xptat.xq1``, and every node of the
  last iteration was NaN after "The temperature limiting function received
  NaN". Starting each ramp with ``uic`` instead mended those corners but
  failed the same way at every 120 C corner, CI's slow_hot and fast_hot
  among them.
Cause
  Two faults of the benches. ngspice takes a transient's first operating
  point from each source's dc value, so the ramps started with VREF, VCTRL
  and the mixer's supply and bias at their settled values while VCC was at
  0 V. The mixer load's tail was also an ideal 2 mA source, which it forced
  through an unpowered pair, and the pair's self-heating node then returned
  NaN. Self-heating off in the mixer pair alone let the cold crossing
  converge.
Fix
  The mixer's tail is a transconductance from its bias (2 mA at 1.3 V, none
  at 0 V), and both benches set the dc value of every ramped source to 0 V
  before the ramp, so each ramp starts from a chip and load with no supply.
  ``sim power`` and ``sim startup`` then ran at the five CI corners and at
  the three crossings that had failed, and settling at tt stayed 1.745 us.

2.7 Hidden misses in the device scan
------------------------------------

Seen
  Magic renames most devices of the drawn stage (X0 to X16; only XQLP,
  XQLN, XQTLP and XQTLN keep their names), while the inner nets keep their
  schematic names in lower case.
Cause
  The scan skipped any instance whose model it did not know, and the
  compression extractor needed one npn13G2 under any listed stage. A
  renamed device or a missing stage would have lowered vce_peak without an
  error.
Fix
  An unknown model now raises an error, and every stage named in
  ``--vce-devices`` must hold an npn13G2. Both are tested on a trimmed
  extraction of the stage in tests/cases/. All ten npn13G2 of the drawn
  stage are found by the compression and headroom scans.

2.8 Start-up row blind to the control path
------------------------------------------

Seen
  ISQ is about 0.5% of the supply current, so a squarer that never starts
  passed the start-up row. A copy with the squarer's output mirror held off
  drew 11.48 mA against 11.32 mA running.
Fix
  A control probe reads the drop on both control-pair loads, 2 VCC - DP -
  DN, which is ISQ times RC. Every probe also has a least working value
  (0.1 V for the control probe), and a probe under it or never settling
  fails the row. The same dead copy now fails the bench.

2.9 Bench balun with the right Q at one frequency only
------------------------------------------------------

Seen
  Each balun inductor carried its loss as a series resistor, which gives
  Q = 10 at 1550 MHz and a Q that grows with frequency.
Fix
  Each inductor is 12 nH with 5.2 ohm in series and 2.2 kohm in parallel,
  which holds Q between 9.45 and 10.27 at the 13 frequencies of the gain
  bench (``ngspice -b benches/blocks/balun_inductor_tb.sp``). At 2150 MHz,
  the noise bench's frequency, Q is 9.45. This cost about 0.15 dB of maximum
  gain and added 0.12 dB of noise figure at slow_hot.

3 Bench run times
=================

Wall-clock times of ``signoff sim signoff/humsteer.toml BENCH --corner
CORNER``, measured with ``/usr/bin/time`` on this machine (8 cores) while up
to four such runs shared it. Rows with samples run their samples in the
same call, in parallel.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - other corners
     - Runs in one call
   * - gain
     - 5.1 s
     - 3.8 to 5.0 s
     - 1
   * - noise
     - 3.7 s
     - 2.1 to 2.7 s
     - 1
   * - compression
     - 137 s
     - 139 to 182 s
     - 1 (21 levels)
   * - drift
     - 75 s
     - 221 to 231 s
     - 11 (nominal and ten samples of the stretch row)
   * - fine
     - 151 s
     - about 150 s
     - 11 (nominal and ten samples)
   * - power
     - 19 s
     - about 20 s
     - 1
   * - headroom
     - 11 s
     - about 11 s
     - 1 (six operating points)
   * - startup
     - 25 s
     - about 25 s
     - 1
   * - loop
     - 30 s
     - about 30 s
     - 1 command, seven loop runs
   * - law (no row; ``make chain``)
     - 431 s
     - not run
     - 1 (246 operating points)

These times are from the first cut. Run ``ci-a75d41d`` took 571 s for the
whole of ``.ci/run``, both configurations included.

Every bench of the table ran at all five corners with the nominal devices
and no ngspice error, in the runs named in the closing section of the
datasheet. The mismatch samples of the drift bench's stretch row are the
exception: see 4.1.

4 Open
======

4.1 Drift samples at fast_hot without an operating point
--------------------------------------------------------

With the split core of 1.10, ``sim drift fast_hot`` with ten samples lost
sample 4 at 120 C: gmin and source stepping failed and the transient
operating point stopped with NaN in every node. The devices that still
self-heat are those of the three stages, the drawn input stage among them,
whose extraction carries no selft. The first cut's core, which is back in
the design, lost samples 7 and 10 there with the mixer load still
self-heating; it has not been run at fast_hot with ten samples since. The
CI rows run their samples at tt, where every sample must give a figure.

4.2 Fine span under mismatch
----------------------------

The first cut's core is in the design, so the fine span under mismatch is
as in the first CI run, and the row is in the pending list (see 1.10).

5 Checks outside CI
===================

5.1 Crossings
-------------

The crossing corners of ``sweeps/crossings.toml`` are named by transistor
process against passives, temperature and supply: ``slowdev_fastpas`` is ss
with hbt wcs and res and cap bcs, ``fastdev_slowpas`` ff with hbt bcs and res
and cap wcs, ``cold`` and ``hot`` -20 and 120 C, ``low`` and ``high`` 2.25 and
2.75 V, and ``fast_hot_low`` is ff and bcs at 120 C and 2.25 V. ``make
crossings`` ran every chain bench once at each, with nominal devices, on
commit a75d41d (folder ``build/crossings``). Every row was met at every
crossing and no run failed. The following table gives the figures nearest
their limits.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_max (dB)
     - noise_figure (dB)
     - p1db (dBm)
     - vce_peak (V)
     - fine_span (dB)
     - reference_loop (deg)
     - squarer_loop (deg)
     - power (mW)
   * - fast_hot_low
     - 29.48
     - 7.520
     - +8.52
     - 1.125
     - 20.63
     - 66.0
     - 83.8
     - 30.1
   * - slowdev_fastpas_cold_low
     - 26.44
     - 6.181
     - +4.74
     - 1.200
     - 20.71
     - 80.4
     - 74.7
     - 28.0
   * - slowdev_fastpas_cold_high
     - 27.56
     - 6.102
     - +5.25
     - 1.414
     - 19.57
     - 80.3
     - 74.9
     - 36.7
   * - slowdev_fastpas_hot_low
     - 27.12
     - 7.999
     - +8.47
     - 1.092
     - 19.76
     - 68.0
     - 84.0
     - 29.7
   * - slowdev_fastpas_hot_high
     - 28.08
     - 7.916
     - +9.16
     - 1.314
     - 19.81
     - 67.7
     - 84.1
     - 38.1
   * - fastdev_slowpas_cold_low
     - 30.13
     - 5.411
     - +3.84
     - 1.221
     - 20.19
     - 85.5
     - 76.3
     - 21.4
   * - fastdev_slowpas_cold_high
     - 31.46
     - 5.322
     - +4.35
     - 1.436
     - 20.63
     - 85.5
     - 76.4
     - 28.1
   * - fastdev_slowpas_hot_low
     - 30.14
     - 7.292
     - +7.79
     - 1.139
     - 20.60
     - 70.4
     - 84.8
     - 22.8
   * - fastdev_slowpas_hot_high
     - 31.20
     - 7.198
     - +8.47
     - 1.346
     - 21.41
     - 70.3
     - 84.9
     - 29.4

The closest cases are the noise figure at slowdev_fastpas_hot_low, 7.999 dB
against 8 dB, and the maximum gain at slowdev_fastpas_cold_low, 26.44 dB
against 26 dB. Both are met, but neither leaves room, and no project row
holds them, because the crossings are not corners of the CI configuration.
Before the supply-ramp benches were mended (2.6), power and startup had
failed at the ss crossings at -20 C, and a withdrawn core missed three rows
at the crossings (1.10).

5.2 Fine span with thirty samples
---------------------------------

``make fine30`` ran once, on the withdrawn core of 1.10: 17.74 to 23.86 dB,
mean 21.59 dB, sigma 1.40 dB, one sample under 18 dB. It has not been run on
the first cut's core, which is in the design, because its ten samples in CI
already miss (17.94 to 25.65 dB in run ``ci-a75d41d``).

5.3 Peak VCE under drive
------------------------

The compression sweeps of run ``ci-a75d41d`` were read again up to each
corner's own 1 dB point (``python -m humsteer.measure compression
--up-to-p1db``, as ``make vce-sweep`` does). The following table gives the
largest VCE over the three stages and its device. ``x12`` is one of the two
high-gain tail devices of the drawn stage (XQTH1 and XQTH2 in the
schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB
     - Largest VCE up to P1dB
     - Device, level
   * - tt
     - +6.14 dBm
     - 1.613 V
     - ``xdut.xs1.x12``, +6 dBm
   * - slow_hot
     - +7.72 dBm
     - 1.442 V
     - ``xdut.xs1.xqln``, +7 dBm
   * - fast_cold
     - +5.20 dBm
     - 1.666 V
     - ``xdut.xs1.x12``, +5 dBm
   * - slow_cold
     - +3.85 dBm
     - 1.389 V
     - ``xdut.xs1.x12``, +3 dBm
   * - fast_hot
     - +9.26 dBm
     - 1.795 V
     - ``xdut.xs1.x12``, +9 dBm

Above the rated -2 dBm the starved tail still peak-detects the input, so
its VCE passes 1.5 V at tt and at both fast corners before the 1 dB point.
No row covers inputs above -2 dBm, and the row vce_peak is met at every
corner up to -2 dBm (1.412 V at fast_cold). ``make vce-samples`` ran
the compression bench at fast_cold with ten mismatch samples on commit
a75d41d: the peak VCE up to -2 dBm read 1.391 to 1.428 V (worst sample 6),
against 1.412 V nominal, so every sample keeps 72 mV or more under the
limit.

5.4 Compression transient length
--------------------------------

``make compression-long`` ran the compression bench with 60 ns a level at
fast_cold and slow_hot, on the first divider version of stage_bias (RB
1.55 kohm, R1 12 kohm), against ``sim compression`` with the CI length of
5.2 ns on the same circuit. P1dB moved from 5.2055 to 5.2051 dBm at
fast_cold and from 7.7043 to 7.7330 dBm at slow_hot, and the peak VCE from
1.4520 to 1.4520 V and from 1.1128 to 1.1136 V. Both are inside 0.2 dB and
10 mV, so CI keeps 5.2 ns a level.

5.5 Extracted input stage
-------------------------

The drawn stage passes DRC and LVS (17 devices, 9 ports) and extracts
306 fF of wiring capacitance. Against its schematic it costs 0.056 dB of
stage gain at slow_hot (10.991 to 10.935 dB) and 0.037 dB of chain gain at
tt, and moves P1dB and the peak VCE at fast_cold by under 0.005 dB and
1 mV. Magic renames most devices (X0 to X16); the inner nets keep their
schematic names in lower case.
