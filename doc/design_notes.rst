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
---------------------------------------------------------------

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
------------------------------------------------------------------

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

1.10 Fine span under mismatch set by single devices
---------------------------------------------------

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
  (58.98 degrees). The split was withdrawn and the first cut's core went
  back into the design. The start-up device of the PTAT core and the tail
  currents were named as what had to come next.
Second attempt, the fix
  The same split is back, with three changes. The PTAT core's start-up
  feeds its diode bank and cascode gate and has no inverter (1.12), which
  keeps the operating point of every sample at 120 C. R_REF is 1.99 kohm, which puts the tail
  emitters at 0.43 V, 8% above the first cut's tail current, and RR has
  five 15.2 kohm units, which puts the nominal span at 22.19 dB at tt. With
  IREF at 16 uA the reference loop fell to 58.7 degrees at fast_hot, so RZ
  of its Miller compensation rose from 20 to 30 kohm, which gave 69.6
  degrees. Ten samples in run ``ci-10aa88c`` gave 21.37 to 23.62 dB at tt,
  and ``make fine30`` gave 18.87 to 23.80 dB, mean 21.81 dB, sigma 1.21 dB
  (5.2). Every row of the chain was met at the five corners and the nine
  crossings (5.1). The split raised the nominal drift, which leaves the
  stretch row drift_mismatch little margin (1.13).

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
  failed at -20 C. Sample 4 at fast_hot still failed (see 1.12).

1.12 Start-up inverter lost the operating point at 120 C
--------------------------------------------------------

Seen
  With the split core of 1.10, ``sim drift fast_hot`` with ten samples lost
  sample 4 at 120 C. Dynamic and true gmin stepping and source stepping
  failed, the transient operating point stopped at "timestep too small",
  and the trouble was in ``xdut.xptat.xq1_1``. The first cut's core gave a
  figure for every sample there (0.30 to 1.31 dB, the same run on commit
  bc1e0da).
Cause
  The start-up path, not self-heating. The failing deck was reduced to its
  operating point at 120 C and run with ngspice alone. It converged by
  dynamic gmin stepping with XMS1 left out, and it still failed with every
  npn13G2 at selft=0 and with 100 kohm in series with XMS1's drain. A
  start-up that pulls VPG, the mirror's gate, down is inside the
  self-biased core's own positive loop, and in two forms the gmin
  continuation could not follow it (below). This is read from the runs,
  not shown inside the solver.
Fix
  A first repair made XMS1 a PMOS with its source on VPG and its gate on
  VSU, with no inverter. The reduced deck then converged and ten samples at
  fast_hot gave a figure, but the law bench (``make chain``) lost its point
  at 120 C, VCTRL 2.15 V, wide span, on nominal devices, again with
  trouble in ``xdut.xptat.xq1_1``. That point, reduced the same way,
  converged with no start-up device and with XMS1 as a PMOS from VCC into
  VBN, gated by VSU. That form alone never started the core at slow_cold
  and took 12 us at tt, because the cascode XMN8 takes its gate from a
  mirror unit of the dead core. The design therefore has XMS1 into VBN and
  a second such device, XMS2, into the cascode's gate stack, both gated by
  VSU. A running core holds VSU within about 40 mV of VCC, so both are off.
  The startup row read 1.32 to 2.70 us at the five corners in run
  ``ci-10aa88c``, and ten drift samples at fast_hot all gave a figure.

1.13 Reference pair at an eighth of the tail unit's density
-----------------------------------------------------------

Seen
  With the split of 1.10 the nominal drift at tt rose from 0.41 to 0.57 dB
  and slope_drift_high from 0.59 to 1.01 dB (run ``run-148dba3`` against
  ``ci-a75d41d``). The stretch row drift_mismatch read 0.30 to 2.20 dB over
  ten samples, against 0.39 to 1.34 dB before, so it missed on sample 10.
  With the final start-up, whose extra device changes every draw, it reads
  0.30 to 1.91 dB in run ``ci-10aa88c``, and the nominal figures are those
  of ``run-148dba3``. Every other row stays met.
Cause
  The 8 reference units a side carry together what one unit carried, so
  they run at an eighth of the tail unit's density. The tails' share then
  follows the reference pair's only as far as their ohmic drops and
  high-level effects match, and those move with temperature. With the
  first cut's single-unit reference pair and the rest of the split, the
  nominal drift at tt read 0.50 dB and slope_drift_high 0.67 dB (``sim
  drift tt``, RR at 60 kohm), so the reference pair accounts for the larger
  part. The same circuit lifted the fine span's sigma to 1.87 dB over ten
  samples and still read 2.04 dB on sample 10 of drift_mismatch, so it was
  not kept.
Fix
  Not taken in this form. At mid control the tails' share was later found to
  equal the reference pair's within 0.0004 at every temperature, so the
  density acts only through the tails' current over temperature, and 1.14
  sets that current directly. A reference pair at the tail unit's density
  (8 times its current, about 4.4 mW more) was therefore not tried.

1.14 Temperature law with 0.09 dB of margin under mismatch
----------------------------------------------------------

Seen
  ``sim drift tt`` with ten samples on commit 84adbd6 read drift_mismatch
  0.295 to 1.909 dB (sigma 0.45 dB) against 2 dB, and the nominal drift read
  0.569 dB at tt, 0.626 dB at the slow corners and 0.439 dB at the fast ones
  (``sim drift`` at the other four corners, no samples).
Cause
  Two parts, read from operating points and variants of that run's deck.

  Nominal. At VCTRL 1.2 V the second stage's high-gain share read 0.50029 to
  0.50035 from -20 to 120 C, so the drift is the stages' own gain at a fixed
  share. The tails' emitter voltage in units of VT rose 4.0% over that range
  at tt: 2.0% in the PTAT core's delta-VBE, 1.3% in the IPST mirror to the
  steering tail, whose drain rises 0.13 V with temperature, and 0.7% in the
  step from the reference pair to the tails. RREF 5% longer, which raises the
  tail current about 6%, raised the mid-control gain by 1.03 to 1.06 dB at every
  temperature and frequency, so the tails' rise above PTAT over rsil
  accounts for about 0.7 dB. The rest of the stages' gain falls with temperature, and faster at
  2150 MHz than at 950 MHz, because the rsil loads grow 50% over the range
  and lower the interstage poles. From -20 to 120 C the 2150 MHz gain ends
  0.55 dB below the 950 MHz gain at tt and 0.75 dB at the slow corners (the
  first and second stages carry 0.20 and 0.27 dB of it at tt). On the
  long-mirror circuit below, the kit's wcs resistors alone at tt lowered the
  law's centre by 0.18 dB and grew its tilt from 0.54 to 0.65 dB, wcs HBTs
  alone grew the tilt to 0.60 dB, and ss MOS alone changed neither. A
  change of the tail current moves every frequency nearly equally, so the
  slow corners cannot read below half their tilt, about 0.38 dB. VB moved
  by 50 mV either way changed the tilt by under 0.01 dB.

  Mismatch. The one-sigma moves of 5.9 put 0.51 dB on each side of the
  control pair and 0.11 dB on the IPST mirror's diode XMD, and every other
  group under 0.04 dB. The control pair's offset from its areas is VT times
  the area ratio's log, which grows with temperature while the divided
  control voltage does not, so referred to VCTRL it drifts by N times that.
Fix
  First attempt (working tree of commit 84adbd6, not committed): the control
  pair grew from 64 to 128 units a side, and 77 kohm of rppd in parallel with
  RREF (rsil, lengthened to 2.02 kohm so that the pair still reads 1.97 kohm
  at 27 C) gave the tails a slightly smaller rise. The nominal drift read
  0.343 dB at tt, 0.393 dB at slow_hot and 0.222 dB at fast_cold (slow_cold
  and fast_hot not run). Ten samples at tt read 0.351 to 1.535 dB, over
  1.5 dB on samples 4 and 10. Those samples drew control-pair area ratios of
  2.6% and 2.2% (2.1 and 1.8 sigma of 128 units a side), and on sample 10
  the tails' emitter voltage rose 4.0% over temperature against 2.6% nominal.
  The largest single term of 5.9 that moves the tails' rise is the IPST
  mirror's diode.

  The IPST mirror was then built of w 40u, l 4u units, which cut the diode's
  share from 0.11 to about 0.03 dB, but it also removed the part of the
  tails' rise that comes from the mirror's output conductance. That part is
  larger at 2.25 V, where the mirror's drain sits 0.25 V lower, and it had
  been cancelling the slow corners' larger fall. The slow corner's law then
  sat 0.17 dB lower than tt's, and by the trim's measured effect no value of
  it kept both under 0.4 dB (at best about 0.41 dB). Units of w 20u, l 2u left the best case at
  about 0.40 dB at tt and slow_hot together. The mirror stayed as it was.

  Second attempt (commits 336ba06 and 0b44e7c): the input section of
  the divider has N = 28 (27 units above VDP and one below), RC falls with N
  to 15.3 kohm so that the steering input near mid control is unchanged, and
  the control pair keeps 128 units a side. The control pair's offset referred
  to VCTRL then drifts half as much as with 64 units and N = 40. The wide
  ends reach about 7.8 VT instead of 8.4 VT, which cost 1.4 dB of fine span,
  so the fine shunt's halves rose from 3 to 3.25 kohm. RREF is 2.05 kohm of
  rsil with 50 kohm of rppd in parallel, set at the slow corner, where the
  limit binds. The model and the datasheet take N = 28.
  On the drift work's own tree (commit 0b44e7c) this read 0.393 dB at
  the slow corners. The input stage was then scaled by 5/4 for the noise
  figure (5.10), which put more capacitance on the first interstage node
  and grew the slow corners' tilt, and the same RREF read 0.454 dB at
  slow_hot (``sim drift slow_hot`` on commit 14bc647).

  Third attempt (commit e6830df): the rppd shunt was set again for the
  scaled input stage, with RREF's rsil trimmed so that the pair still reads
  1.97 kohm at 27 C. The following table gives the nominal drift (``sim
  drift`` with no samples on working copies of commit 14bc647 whose only
  change was the pair; the 50 kohm row is the run above). The drift bench
  sweeps its own temperature, so slow_cold reads as slow_hot and fast_hot
  as fast_cold.

  .. list-table::
     :header-rows: 1

     * - Shunt
       - slow_hot
       - tt
       - fast_cold
     * - 36 kohm
       - 0.563 dB
       - 0.422 dB
       - 0.352 dB
     * - 43 kohm
       - 0.498 dB
       - 0.362 dB
       - 0.293 dB
     * - 50 kohm
       - 0.454 dB
       - not run
       - not run
     * - 60 kohm
       - 0.423 dB
       - 0.360 dB
       - 0.236 dB
     * - 72 kohm
       - 0.473 dB
       - 0.408 dB
       - 0.283 dB

  At 60 kohm the slow corner's 950 MHz gain rises 0.423 dB from -20 to
  120 C and its 2150 MHz gain spreads 0.409 dB (up 0.036 dB, then down
  0.373 dB). A shunt moves every frequency nearly alike, so it trades one
  of these against the other; their sum, about 0.83 dB, is the tilt of
  the interstage poles, and no shunt brings both under 0.4 dB while it
  exceeds 0.8 dB. The design keeps 60 kohm. After three attempts the
  nominal drift stays above 0.4 dB at the slow corners, with its best
  figure 0.423 dB. Holding the poles would need loads whose resistance does
  not grow with temperature, with RREF of the same kind so that the gain's
  ratio still cancels; that means redrawing both stages and was not
  attempted. The figures of the design at every corner and under mismatch
  are in 4.1.

1.15 Base trunk of the drawn gain stage left open on one side
-------------------------------------------------------------

Seen
  The first extraction of the drawn gain stage (``signoff extract
  signoff/gain_stage.toml``) did not match: the top plate of XCCN and XRBN
  formed one net and the three bases of BN another, while the BP side
  matched.
Cause
  The wire helpers ran a wire half its width past its first and last point
  only when the points were given in increasing order. Given the other
  way, the wire stopped 0.3 um short at both ends. The Metal4 entry on the
  right side ran from the MIM's drop towards the axis, so it met the base
  trunk only at one corner. The input stage's script gives many wires in
  decreasing order too, but each of its ends lies on a stack, which hid the
  fault there.
Fix
  Both helpers order their points first. The input stage's extraction is
  unchanged by the fix, capacitance for capacitance, and the gain stage
  matched (19 devices, 9 ports).

1.16 Via stacks with one cut where four were drawn
--------------------------------------------------

Seen
  When the input stage's helpers moved into their own module, an XOR of the
  GDS before and after differed only on Via1, Via2 and Via3.
Cause
  Each stack pad fills a 0.6 um box with 0.19 um cuts at 0.41 um pitch,
  which is exactly two cuts a side. Rounding of (0.6 - 0.19) / 0.41 gave one
  cut instead of two at some positions, so 769 Via1, 48 Via2 and 27 Via3
  cuts were drawn where 840, 104 and 64 were meant.
Fix
  The cut count has a small margin against rounding. DRC, LVS and the
  extraction of the input stage are unchanged, because the extraction
  carries no wire resistance.

1.17 Tail-base taps off the widened tail row
--------------------------------------------

Seen
  With the input stage scaled for noise (5.10), ``signoff run
  signoff/input_stage.toml`` failed DRC on M1.a (Metal1 width) at
  (-24.388, -19.83) um and three more places. LVS, extraction and the stage
  row passed.
Cause
  The VBLO taps stood at x = 24 um. With the tail devices at Nx=10 the low
  half-tails moved out to a centre of 33.675 um, and their base bars now end
  at 24.375 um, so each tap left a 12 nm sliver of Metal1 past the bar.
Fix
  The taps and their Metal3 line moved to x = 26 um, inside the bars and
  2 um clear of the RE risers at 28.5 um. The configuration then passed
  every check, the planted layout fault included.

1.18 Wide law folding near maximum gain
---------------------------------------

Seen
  In the review of the signed-off chain the law bench at tt read the
  wide-span gain falling by up to 8.5 mdB a step between VCTRL 1.70 and
  1.85 V at -20 C, where the law is all but flat. On the design (``make
  law`` on commit 36578ba, 0.05 V steps) the slope stays above 1 dB/V from 0.20 V (0.25 V at 120 C) up to 1.65 V at
  all three temperatures, and beyond it the gain falls by 0.021 dB from
  1.70 to 1.95 V at -20 C and by 0.007 dB from 1.75 to 1.90 V at 27 C. At
  120 C it does not fall.
Cause
  Read from the stages' small-signal terms, not from a separate run. Near
  maximum gain each stage's low-gain pair carries almost nothing, and at so
  little current its emitter resistor is negligible against 1/gm, so each
  unit of tail current in it adds transconductance at the full rate of
  1/(2 VT). The high-gain pair carries almost all of the tail, where its
  emitter and base resistance Rx hold its transconductance to
  gm/(1 + gm Rx), so a further unit of current adds only
  1/(2 VT)/(1 + gm Rx)^2. Moving the last of the current from the low
  pair to the high one therefore lowers the sum. At a given current gm
  grows as VT falls, so gm Rx and the fold are largest cold, and by 120 C
  the fold has gone.
Fix
  None in the circuit: the fold is under 0.03 dB and lies above the useful
  range. The datasheet gives the useful range and the fold at each
  temperature. A control loop that must see slope should stay inside 0.25
  to 1.65 V, and the gain code, which is later work, is to keep its codes
  there.

1.19 Tap-tree code DAC tripled the chain's operating point
----------------------------------------------------------

Seen
  The first code DAC was a string of rsil units from an IREF copy, tapped
  by a six-level tree of switches that the Gray lines of the code drove
  through six level shifters, with an hv amplifier holding the tapped
  unit at 16 units above VREF and driving a second control divider. Its
  codes met the code rows at tt, but one operating point and one ac point
  of the chain took 12.4 s and 2852 Newton iterations against 4.3 s and
  about 2100 before it (both decks taken from ``sim steer tt`` and ``sim
  code tt`` on the working tree, one ngspice on one thread). The matrix
  load per iteration had grown from 1.33 to 2.76 ms.
Cause
  The tree alone holds 126 switches (252 with transmission gates), the
  six shifters 84 devices, and each sg13 MOS is a PSP model compiled by
  OpenVAF, which cost about 4 us a load here. Every bench of the chain
  carries the DAC, and most of them are made of operating points.
Fix
  A DAC of current units at the control pair's input (circuits/code_dac.sp):
  one hv NMOS unit for each code step, its source on the logic's
  thermometer line, so that a line turns its unit off and each code step
  turns one unit off. Only DSEL needs a shifter. It holds 66 MOS where the
  tree DAC and its six Gray-line shifters held 223, and the same deck took
  7.1 s and 2912 iterations for an operating point and an ac point (``sim
  code tt`` on the new DAC). The gain still moves one code a step and
  stays monotonic whatever the units' mismatch.

1.20 Switch tree of NMOS alone without an operating point
---------------------------------------------------------

Seen
  In the tap-tree DAC of 1.19, with NMOS switches alone, the block's
  operating point failed at code 2 and at no other code (``scripts/spice_run.sh``
  on the DAC block at tt), with "Timestep too small" on the top of the
  string.
Cause
  The tapped node sat at 1.29 V, where an hv NMOS with its gate at 2.25 V
  barely conducts. A guess of the solver with the amplifier's output high
  put every tap above that, turned every switch on the path off, and left
  the amplifier's input without a DC path.
Fix
  A 1 Mohm rhigh from the tree's root to the amplifier's other input held
  the root where the loop puts it and cured the operating point. The
  current-unit DAC of 1.19 has no tree.

1.21 Code 16 spread by 1 dB over temperature
--------------------------------------------

Seen
  The law bench at -20, 27 and 120 C (``make law`` on commit 36578ba) gave
  the gain at VCTRL 0.90 V as -12.37, -12.86 and -13.42 dB, a spread of
  1.05 dB, where code 16 of the planned codes sits. Codes fixed in VCTRL
  would miss the code_drift limit of 1 dB at tt already.
Cause
  Below VREF the law is steeper hot than cold: the gain at a control
  voltage below VREF moves as if the control span were about 4% wider at
  120 C than at -20 C. The drift row at mid control does not see it,
  because the law does not move at VREF.
Fix
  The DAC's output resistor RB is 12% rppd, whose temperature coefficient
  is 170 ppm/K against 3100 ppm/K of rsil, so each code's distance from
  VREF falls by about 250 ppm/K with the units' own mirror. ``sim code tt``
  then read code.drift_db 0.297 dB.

1.22 Mode change stepped the gain by 1.35 dB
--------------------------------------------

Seen
  The ramp bench at tt read ramp.max_step_db 1.355 dB. The steering
  voltage rang by 0.1 VT for about 20 ns after each change of mode, both
  with VCTRL matched to code 32's gain within 0.04 VT.
Cause
  The mode switch's four transmission gates took the DSEL shifter's 2 ns
  edges, and the charge of their channels reached the control pair's
  inputs faster than the 2 kohm sources could drain it.
Fix
  A 200 kohm rhigh in each gate line stretches the edges to about 15 ns.
  The same bench then read 0.759 dB, the step from code 31 to 32.

1.23 npn13G2 above 1.5 V on a 1 us supply ramp
----------------------------------------------

Seen
  Once the start-up bench read every npn13G2 over its ramps (2.29), it
  gave startup.vce_max_v 2.052 V at tt, in ``xdut.xcp.xqfp1`` at 1.000 us
  of the 1 us ramp (``sim startup tt`` on commit fc13da7). A copy of that
  ramp's deck that wrote every node, on the same circuits, found 42
  devices over 1.5 V at tt for about 100 ns: the control pair's
  level-shift followers (2.05 V at 1.00 us), the tail base-drive followers
  XQFH and XQFL (2.01 V at 0.91 us) and the steering pair (1.93 V at
  1.01 us). It read 2.09 V at fast_cold. On the 50 us ramp the largest was
  1.131 V, at the operating point.
Cause
  The bias core started only as the ramp ended. Its start-up device XMS1
  (w 0.3 um, l 5 um) gave 0.3 uA at VCC 1.3 V, and the 28 unit gates on
  the mirror gate VPG slewed on the few uA that this set up in the core,
  so the PTAT drop reached 68% of its value at 0.9 us, as VCC reached
  2.25 V. On the 50 us ramp the core ran from VCC near 1.0 V. The loops
  after the core then started with VCC in its range, before the collector
  drops that hold each VCE under 1.5 V at the operating point carried
  current: XQFH and XQFL saw VCC less VBHI, which sat at 0.38 V. When IP
  arrived, the squarer's IR loop, wound up with IREF at VCC while Q3 took
  less than IR, let IREF fall to near ground, and ISQ rose to about nine
  times its value (107 uA a side of the control pair against 12 uA). DP
  and DN fell to 1.1 V, the followers' emitters to 0.45 V, and the
  steering pair's bases with them, so that its tail node ES fell to 0 V.
Fix
  Three recorded attempts, each read on the 1 us ramp at the five corners
  and at two crossings (ss with wcs at 2.75 V and -20 C, ff with bcs at
  2.25 V and 120 C), in the copy that writes every node. Their cost in
  simulation was read as the Newton iterations of one operating point of
  the headroom deck from scratch, summed over the five corners: 6302 for
  the circuits of commit fc13da7.

  1. XMS1 w 2 um, l 1 um (10 uA at VCC 1.3 V, 48 uA at 2 V) and XMS2
     w 1 um, l 1 um. The core runs from VCC near 1.3 V, and the seven cases
     read 1.19 to 1.38 V with VCC in range. The squarer's overshoot
     stayed, earlier in the ramp: at ss, 2.75 V and -20 C it came with VCC
     at 2.11 V, 50 ns before VCC entered its range, and put 1.79 V on the
     level-shift followers. 7106 iterations.
  2. The same, with a cap on ISQ: a PMOS in series with XMPF, biased from
     a copy of IP/8, limited ISQ to 59 uA at 27 C and 78 uA at 120 C, 2.4
     and 1.8 times its value, in triode with 65 to 122 mV across it at the
     operating point. The overshoot was gone, and no npn13G2 passed 1.5 V
     once VCC was above 1.94 V in the seven cases; a 0.5 us ramp still
     read 1.55 to 1.96 V in range. But the operating points took 7898
     iterations, the headroom bench took 138 s at tt against 105 s (``sim
     headroom tt`` on commits c2b6356 and fc13da7, side by side), and
     ``.ci/run`` on a fresh clone of commit c2b6356 (run ``ci-c2b6356``,
     empty HOME, eight cores) passed every configuration in 8956 s, over
     the 120 minutes within which a landing run must pass. The cap was
     withdrawn.
  3. XMS1 w 2 um, l 1 um and XMS2 w 0.7 um, l 1 um, no cap, the design.
     Of the eighteen pairs of sizes tried without the cap, this one took
     the fewest iterations, 5818; the next, with XMS2 at its old size
     (6281), put 1.63 V on the followers at ss, 2.75 V and -20 C. The
     headroom bench takes 87 s at tt (``sim headroom tt`` on commit
     448e648). The seven cases read 1.14 to
     1.38 V with VCC in range, and the start-up bench reads the five
     corners in the README and 1.137 V at fast_hot_low and 1.375 V at
     slow_cold_high (``signoff sim sweeps/crossings.toml startup`` on
     commit 448e648). The margin is thin: the squarer's overshoot still
     comes during the ramp, and at ss, 2.75 V and -20 C npn13G2 stay under
     1.5 V only from VCC 2.19 V, 21 ns before VCC enters its range (4.3).

  A 0.5 us ramp takes npn13G2 over 1.5 V with VCC in its range: 1.59 to
  2.24 V at six of the seven cases, on the control pair's level-shift
  followers and the RF stages' pairs (the same copy, attempt 3), and a 3 us ramp holds at all seven cases
  (1.12 to 1.38 V, the largest at the operating point).

  The same copy, with the design's cells, also ran VCC falling from its
  value to 0 V or to 1 V in 0.2 us at 6 us and coming back in 1 us at
  10 us, and DVDD arriving 10 us late: after the return the largest VCE
  with VCC in range was 1.191 V (dip to 0 V) and 1.151 V (dip to 1 V) at
  tt, and 1.349 V for both dips at ss, 2.75 V and -20 C. With DVDD 10 us
  late the largest at tt was 1.190 V on the first ramp, as with DVDD on
  time.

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

2.10 Law bench lost single operating points on the split core
-------------------------------------------------------------

Seen
  ``make chain`` stopped with "Transient op failed" on one of the law
  bench's 246 operating points, with trouble in ``xdut.xptat.xq1_1``: at
  120 C, VCTRL 2.15 V, wide span on commit 148dba3, and at -20 C, VCTRL
  1.35 V, fine span on commit f2164cd. The first cut's core had run every
  point, and every CI bench gave a figure at every corner and sample.
Cause
  Each ``ac`` of the law bench solves its operating point from scratch, and
  the gmin continuation of the self-biased core sometimes lost the running
  state. The reduced point at -20 C converged to VBN 0.7645 V, the running
  state, once VBN had a first guess, and the start-up bench settles to the
  running state at every corner.
Fix
  The law bench sets ``.nodeset v(xdut.xptat.vbn)=0.7``. ``make chain``
  then ran every point on the circuits of commit f2164cd (13.5 min), and
  the gain-law plot was made again.

2.11 Noise of every device counted twice
----------------------------------------

Seen
  The first ``sim model tt`` stopped at its own check: the device
  contributions of the stage sweep's noise run added to 2.31e-17 V^2/Hz
  against an output density of 1.158e-17 V^2/Hz.
Cause
  Asked for a summary, ngspice writes each device's total and then each of its
  generators under the total's name with a suffix (``qnpn13g2_ib``,
  ``qnpn13g2_ic`` and so on). Some generator names of the rsil and rppd
  models also hold spaces, which the raw reader cuts at the first word.
Fix
  Only vectors with no parent vector are summed, and their sum must equal the
  output density within 0.1% (``test_noise_groups_sum_each_device_once``).

2.12 Balun model without the input's common mode
------------------------------------------------

Seen
  With the stage-1 input taken as one differential impedance, the model's
  voltage at RFIP-RFIN fell smoothly from -3.57 to -4.04 dB over the band,
  while the stage sweep read -4.42 dB at 950 MHz, -3.84 dB at 1310 MHz and
  -4.60 dB at 2150 MHz. The model's maximum gain over the band read 31.39 dB
  against the gain bench's 30.68 dB at tt.
Cause
  The lattice balun is not balanced, so common-mode current flows, and each
  side of the input terminates to VB through 75 ohm. A floating differential
  load left the common mode open.
Fix
  Each side of the stage-1 input is taken from the stage sweep as its own
  impedance to ground. The model's input voltage then matched the sweep
  within 0.03 dB, its maximum gain read 30.85 dB and its noise figure at tt
  6.258 dB, against the noise bench's 6.275 dB.

2.13 Stage laws without unique parameters
-----------------------------------------

Seen
  On a synthetic stage with rh 3 ohm, RE 230 ohm and vs -4 mV, the stage fit
  returned rh 5.2 ohm, RE 202 ohm and vs -1.1 mV, and reproduced the gains
  within 3e-8 dB. On the first stage sweep at tt it put stage 1's RE at
  53 ohm (400 ohm is drawn) and the steering offsets at -23 to -43 mV. Fixing
  vs at zero, or RE at its drawn value, left misses of 0.06 to 0.21 dB.
Cause
  H, L and F are free complex coefficients at each frequency, so rh, RE and vs
  trade against them. At 1550 MHz the pairs' capacitances also bypass part of
  RE, which the DC form of the law leaves out.
Fix
  The tail current is the design's, made PTAT. rh, RE and vs stay free as
  effective values of each stage's law at 1550 MHz, from one fixed starting
  point so that the fit repeats, and the test judges the fitted gain between
  the sweep's steering points (within 0.01 dB) rather than each parameter. A
  stage law that misses its own sweep by more than 1 dB fails the bench.

2.14 Stage sweep with the steering pair driven from sources
-----------------------------------------------------------

Seen
  The first stage sweep drove the steering pair's bases from two sources at
  11 points from -9 to +9 VT. At tt the point at +1.8 VT fell to a transient
  operating point. In run ``ci-63eef10`` (``.ci/run`` on commit 63eef10) two
  points at fast_hot ended in "Transient op failed, timestep too small", and
  ngspice kept the previous point's solution, so the bench failed at
  fast_hot and the quarter-length RE fault could not be judged. The law
  bench's first guess for the PTAT core (2.10) made it worse: with it, the
  chain deck's point at VCTRL 2.2 V at fast_hot took 175 s and failed, and
  without it the same three points took 9 s.
Cause
  With the control path cut, the steering pair's bases and the base-drive
  loops start from the sources' levels, and the gmin continuation of the
  self-biased cores did not always find the running state.
Fix
  Every deck of the model bench sets the steering voltage through the real
  control path, at VCTRL points of its own (0.1 to 2.3 V in 0.2 V steps,
  between the chain's points), and reads the steering voltage there from
  the control path's DC sweep. No deck carries a first guess. A stage law
  that misses its sweep by more than 1 dB fails the bench, so a point left in
  a dead state can't pass silently. ``sim model tt`` and ``sim model
  fast_hot`` then ran with no failed or transient operating point.

2.15 Short-RE fault without an operating point at fast_hot
----------------------------------------------------------

Seen
  In run ``ci-6114f81`` (``.ci/run`` on commit 6114f81) every row was met,
  but the planted fault with RE at a quarter of its length was not judged:
  at fast_hot the chain deck's operating point at VCTRL 2.2 V, wide span,
  ended in "Transient op failed, timestep too small", so the model bench
  gave no figure there. Taken alone, as the first point of a deck, the same
  point failed too. Raising gminsteps to 30, srcsteps to 60 or itl1 to 500
  did not help.
Cause
  The gmin continuation of the self-biased cores, as in 2.10 and 2.14.
Fix
  Every deck of the model bench sets gmin to 1e-11 S, ten times the default.
  The faulted point then converged at once, and on the design's circuit at
  fast_hot no gain of the chain deck moved by more than 0.003 dB. ``sim model
  fast_hot`` on the design and on a copy with the fault both gave figures
  (gain_min_db -24.51 and -7.71 dB).

2.16 Chain deck lost single points after the input stage was scaled
-------------------------------------------------------------------

Seen
  On the input stage scaled for noise (commit f4a2a31) ``sim model
  fast_hot`` stopped with "Transient op failed" in the chain deck at
  VCTRL 1.2 V, wide span, and the point failed alone too. Every other bench
  and corner gave its figures. Raising gmin from 1e-11 to 1e-10 S let every
  point converge, with and without the short RE of the planted fault, but
  moved the chain's gains by up to 0.09 dB at slow_cold. A fixed nodeset of
  VBN at 0.7 V, as the law bench uses, mended fast_hot and lost the fine
  span's point at VCTRL 0.8 V at slow_hot. At 0.6 V every point of the design
  converged, but the faulted circuit lost a point at fast_hot.
Cause
  The gmin continuation of the self-biased cores, as in 2.10 and 2.15. A
  first guess far from the running state at the corner's own temperature
  helps at one corner and hurts at another.
Fix
  The chain deck sets VBN's first guess to its running value at the
  corner's temperature, 0.707 V at 27 C falling 1.25 mV/K (0.591 V at
  120 C, 0.766 V at -20 C, as the headroom bench reads it). Every point of
  the chain then converged at all five corners with and without the short
  RE, and every converged gain was the same as without the guess to the
  last printed digit. ``sim model`` at the five corners on commit d5eb207
  met every model row.

2.17 Logic spent after the first analysis of a deck
---------------------------------------------------

Seen
  The first ramp bench took its static law from ac points and then ran
  the transient in one deck. The transient failed with "mismatched
  XSPICE/co-simulator input counts: 13/0" and "This VVP simulation has
  already run and can not be reused".
Cause
  ngspice's Icarus link runs the compiled logic once in a process, and
  every analysis sets up the co-simulation again.
Fix
  The ramp bench is a command bench (``humsteer/rampbench.py``) that runs
  two plain decks, benches/ramp_law.sp without the logic and
  benches/ramp.sp with it and a single transient.

2.18 Static law read from small-signal node values
--------------------------------------------------

Seen
  The static law of the ramp bench read a steering voltage of 0.0002 VT at
  every control.
Cause
  After an ac analysis the node vectors hold the small-signal response,
  not the operating point.
Fix
  The steering voltage of the law comes from a dc sweep over the same
  controls, and the gain from one ac point at each.

2.19 Logic outputs missing from ngspice
---------------------------------------

Seen
  With the 63 thermometer lines in one 64-bit output port of the logic's
  wrapper, no line reached ngspice, and the demo deck's measures came back
  empty.
Cause
  ngspice's Icarus shim carries each port as one 32-bit word.
Fix
  The wrapper splits the outputs over two 32-bit ports, which the shim
  joins in order on the instance line. The wrapper also sets a timescale
  of 1 ns, because Icarus's own unit of 1 s held every output until the
  next whole second, and the input bridges switch at one threshold,
  because an unknown level between two thresholds reached the logic as a
  second clock edge and ramped the code twice as fast.

2.20 Vectors of the new benches lost between analyses
-----------------------------------------------------

Seen
  The first code bench stopped at the codes over temperature with 'RHS
  "j + 1" invalid', and the first start-up runs with DVDD late and early
  wrote nothing ("no writable vector found").
Cause
  As in 2.1: vectors made by let after an analysis live in that
  analysis's plot, and a later analysis cannot see them.
Fix
  Every vector that a later analysis uses is made before the first one,
  and the start-up ramps take the supply from a parameter.

2.21 Drift bench lost a point at 92 C
-------------------------------------

Seen
  In run ``ci-77f43b1`` the drift bench stopped at 92 C and VCTRL 1.2 V at
  slow_hot and slow_cold ("Transient op failed", trouble with the PTAT
  core's diode bank), so drift, slope_drift_low and slope_drift_high were
  not measured. While the gain code was built, mismatch sample 7 at tt had
  lost the same point (``sim drift tt``), and a first guess of the DVDD
  detector's and the DSEL shifter's settled state (benches/parts/lines.sp)
  had mended that sample but not the slow corners.
Cause
  The gmin continuation of the self-biased PTAT core, as in 2.10 and 2.16.
  The new blocks changed the solver's path, and each first guess helped
  one case and not another.
Fix
  The drift bench gives the PTAT core's diode bank a first guess of
  0.63 V, its running value near 92 C. The decks of slow_hot, slow_cold,
  fast_cold and tt sample 7 from that run then converged at every point,
  and fast_cold's gains moved by under 2e-6 of themselves (ngspice on the
  run's own decks, with the one line added).

2.22 KLU solver lost operating points and noise analysis
--------------------------------------------------------

Seen
  Run ``ci-77f43b1``, pinned to two cores, took 158 minutes (4.2). On the
  chain deck at tt, direct Newton iteration failed at its first step (the
  VBIC self-heating limiter received NaN, and the matrix was singular at
  nodes of the gain stages and the steering), and the operating point
  then took about 850 to 2300 Newton iterations of gmin stepping, at about
  8 ms an iteration for 552 VBIC transistors, 184 sg13 MOS and 89 r3_cmc
  resistors. Without self-heating the first step still failed, and
  without the DAC the operating point still took 1186 iterations. Fewer
  gmin steps, source stepping, optran, a shunt conductance on every node
  and skipping the plain Newton try (noopiter) were each no faster. The
  unit arrays cannot be merged into one device with a multiplier, because
  the kit draws the HBT's mismatch per instance.

  ngspice's KLU solver was then tried on every configuration (commit
  eed103b). At tt it halved the gain deck's CPU (13.2 s and 1519
  iterations against 26.5 s and 2330, gains equal to 1e-9 of themselves)
  and cut the compression deck from 1010 s to 676 s with P1dB, the
  small-signal gain and the peak VCE the same in every printed digit.
  In run ``ci-ed545c8`` (``.ci/run`` on a fresh clone of the tree that
  commit 86ede05 holds, KLU with the temporary folder of 2.23, empty HOME,
  six cores, 3055 s) it lost operating points ("Transient op failed, timestep too small") in
  the code bench at all five corners, in 10 of the drift bench's 15 runs,
  8 of the fine bench's 15, 2 of the headroom bench's 5 and 1 of the
  input stage's 3, and ngspice 45 stopped every noise analysis ("Noise
  simulation is not (yet) supported with 'option KLU'"), which the noise
  and model benches need. The humsteer and input_stage configurations
  ended in SIGNOFF FAIL.
Cause
  The gmin continuation of the self-biased loops, as in 2.10 and 2.16,
  takes a different path with KLU's pivoting and does not reach every
  point; the noise analysis is not built for KLU.
Fix
  None yet: every configuration is back on the sparse solver (commit
  6fa80d0), and the CI time stays open (4.2).

2.23 Drawing failed while a second checkout drew its cells
----------------------------------------------------------

Seen
  ``make layout`` stopped in a second clone's ``.ci/run`` while the first
  clone's run drew its cells: KLayout found no file
  ``bondpad_code_pre.py`` in the temporary folder, and the input stage's
  script found no cell to place.
Cause
  The kit's cell library writes each preprocessed cell under a fixed name
  in the temporary folder and removes it after loading, so two KLayout
  runs on one machine remove each other's files.
Fix
  The Makefile gives KLayout a temporary folder under the checkout's own
  build folder.

2.24 Model bench at 460 s a corner
----------------------------------

Seen
  ``sim model tt`` on commit fba7686 took 464 s while other runs shared the
  machine: control deck 24 s, stage deck 145 s, transfer deck 59 s and
  chain deck 229 s. Every operating point of the whole chain took 850 to
  2300 Newton iterations of gmin stepping (843 and 5.6 s at VCTRL 1.2 V),
  and an AC run of 170 points took 0.4 s on top, so the decks' time was
  their count of operating points. The model's sweeps at two more
  temperatures would have added about 20 of them.
Cause
  The gmin continuation of the self-biased loops, as in 2.22. A DC sweep
  continues from point to point at about 0.2 s a point, but every AC and
  noise analysis solves its operating point from scratch.
Fix
  The control path is swept at -20, 27 and 120 C on a 0.1 V grid that holds
  every stage and chain point, and each point at or below 60 C runs in a
  deck of its own whose nodesets are the voltages of the top cell's and its
  blocks' nets at the same control in that sweep. Its operating point then
  takes about 13 iterations, the whole deck about 2 s, and the 22 chain
  gains of the run above came out equal in all six printed digits. At 90
  and 120 C the Newton iteration from the same nodesets did not converge
  (at 120 C it ran to NaN at every node) and fell back to gmin stepping, at
  twice the cost of a deck without them, so hot points still solve from
  scratch, several to a deck. The
  control sweep at -20 C falls back to gmin stepping at three or four
  points, where the continuation fails. ``sim model tt`` on commit bc81a8b
  took 327 s with the sweeps at three temperatures: control decks 106 s
  (61 s of them at -20 C), stage points 111 s (65 s of them the six at
  120 C), transfer deck 34 s and chain points 70 s (27 s of them the three
  at 120 C). ``sim model slow_cold`` took 330 s, 248 s of them in these
  decks and 77 s in the transfer deck. At the hot corners every point of
  the corner's own temperature solves from scratch, as before.

2.25 Stage laws over temperature without a law between the fits
----------------------------------------------------------------

Seen
  With rh, RE and vs fitted freely at -20 and 120 C from six stage points
  each, the model met the transistors' gain spread over the three
  temperatures within 0.06 dB, but its spread over the drift bench's six
  temperatures read 12.3 dB at VCTRL 1.2 V, against 0.32 dB with twelve
  points (the stage sweeps of a trial ``sim model tt`` with twelve points
  at every temperature, refitted with fewer).
Cause
  rh, RE and vs trade against H, L and F (2.13), so each temperature's fit
  settled at another place along that trade, and the quadratics through
  them passed through no real stage between the fits.
Fix
  rh and RE are fitted at the corner's own temperature and held at the
  other two, where vs, H, L and F alone are fitted. On the same sweeps,
  four to twelve points at -20 and 120 C then met the transistors' spread
  within 0.053 to 0.14 dB and gave 0.29 to 0.36 dB of spread over six
  temperatures. The bench takes six (0.1, 0.9, 1.1, 1.3, 1.5 and 2.3 V),
  which met it within 0.056 dB.
2.26 RF record leaked its start into every bin
----------------------------------------------

Seen
  The model's first RF record of the chain at minimum gain (12 tones at
  -16 dBm, 10 ns of settling, a 20 ns record at 10 ps) held as much power
  between the tones at the stage-1 input as the stages' own distortion
  (-48.7 dB against the tones), and the same record at 40 dB less drive
  held the same floor. Stages 2 and 3 fitted no better than noise.
Cause
  The SIN sources started at full amplitude. The step rang the balun and
  moved the DC blocks, whose settling outlasted the record, so the record
  was not periodic and the jump between its ends leaked into every bin.
Fix
  The record deck fades the tones in over 2 ns. At 20 dB less drive the
  floor then read -70.3 dB at the stage-1 input and -66.9 dB at the
  stage-1 output, 20 dB under the stage's distortion at the record's own
  drive (hand runs of the record deck at tt on commit e712eb4).

2.27 Codes over temperature all ran at code 0
---------------------------------------------

Seen
  The code bench's three codes over temperature gave the same gain at
  each temperature, and its log held 567 lines ``code)*dvddc: No such
  file or directory``. code.drift_db was the spread of code 0, not of codes
  16, 32 and 48, in every run since the bench was written (0.297 dB at tt
  in 1.21 and 0.141 to 0.313 dB in run ``ci-f5cd4ed``).
Cause
  In ``let line = (k < code)*dvddc`` ngspice read ``<`` as a redirection
  from a file and set no line. Neither the bench's own checks nor
  signoff's log scan treat that message as an error.
Fix
  The bench compares with ``lt``. The model bench's decks fail on any
  file that ngspice can't open, and a unit test plants a comparison in a
  ``let``. The corrected bench reads code.drift_db 0.403 dB at tt (``sim
  code tt`` on commit 7203ad6) and 0.129 to 0.456 dB at the other four
  corners, largest at fast_cold (``sim code`` on the same commit).

2.28 Model's two-tone products grew as the cube
-----------------------------------------------

Seen
  With its envelope term driven by the input's power, the model read an
  IIP3 of +19.9 dBm at -20 dBm a tone at tt at every level, where the
  transistors read +11.49 dBm (5.11). Its empty-channel ratio agreed
  within 0.7 dB.
Cause
  The starved pair's emitter node follows the peaks of its input, so its
  bias moves with the input's amplitude. Its products grow as the square
  of the input and not as the cube, so a term fitted at the carriers'
  total power reads too few products at the lower power of two tones.
Fix
  The envelope term follows the rectified input. Fitted to the same
  record, the model reads +9.53 dBm at -20 dBm a tone, 2 dB under the
  transistors, and the empty-channel ratio moves by 2.2 dB (5.11).

2.29 Start-up bench blind to collector-emitter voltage
----------------------------------------------------

Seen
  The start-up bench ran the 1 us ramp on which 42 npn13G2 passed 1.5 V
  (1.23) and passed it. It saved the supply current and three probes and
  judged settling alone. VCE was read at operating points (headroom) and
  under RF drive (compression), never while the bias starts.
Fix
  The bench keeps the collector and emitter nets of every npn13G2 of the
  chain over the 1 us and 50 us ramps, and prints startup.vce_max_v, the
  largest of their voltages from the moment VCC reaches 2.25 V, which the
  row vce_startup reads. The post-processor takes the devices from the
  netlist that signoff ran, the drawn stages' extraction included, and
  fails when a device's net is missing from a record or VCC never enters
  its range. A unit test holds the deck's net list to the schematic chain.
  The deck keeps only the nets that its figures read, so the two records
  are 3.4 and 9.5 MB at tt, and the bench still takes about 6.5 minutes
  a corner.

2.30 Drift bench lost 92 C and VCTRL 1.4 V after the start-up kick
-----------------------------------------------------------------

Seen
  The landing run of commit 2a2d01b and run ``ci-448e648`` (``.ci/run`` on
  a fresh clone of commit 448e648, which holds the same circuits) lost the
  drift bench's operating point at 92 C and VCTRL 1.4 V at slow_hot and
  slow_cold ("Transient op failed, timestep too small"), so drift,
  slope_drift_low and slope_drift_high gave no value there and the chain's
  configuration ended in error. A copy of the run's deck with that point
  alone failed the same way. At 92 C both corners run the same circuit.
Cause
  The gmin continuation of the self-biased loops, as in 2.21. The first
  guess of 0.63 V had been chosen on the circuits before the core's
  start-up kick was widened (1.23), and the kick changed the solver's path.
  That guess was VBN's own value at 92 C (0.629 V), so a guess near the
  answer does not decide whether a point converges.
Fix
  A first guess of 0.70 V, VBN near 27 C, which the code, law and ramp
  decks already give. In copies of the run's decks (ngspice, the circuits
  of commit 448e648), 0.66, 0.68 and 0.70 V each solved all 18 points at
  the ss (2.25 V), tt and ff (2.75 V) headers, 0.70 V with the fewest
  Newton iterations (22567 to 23303 a deck against 22838 to 24255), and
  0.70 V solved the six mid-control points of each of the run's ten tt
  samples. A first guess stays a matter of trial until the chain's
  operating point converges directly (4.2).

2.31 Mismatch samples ran every point of the fine and drift sweeps
------------------------------------------------------------------

Seen
  The fine and drift benches ran in full at each of their ten mismatch
  samples: 41 and 18 operating points of the whole chain, each found from
  scratch. In run ``ci-448e648`` their twenty sample runs took about
  8260 s of the about 38000 s that all the chain's bench runs took, while the
  rows with samples, fine_span_mismatch and drift_mismatch, read only the
  span between the two ends of the control range and the spread at
  VCTRL 1.2 V.
Fix
  Both benches are commands (humsteer/sweepbench.py) that run their plain
  decks with the run's header and netlist. At a corner the decks run in
  full, with the same points as before. At a mismatch sample, told by a
  kit mismatch section in the run's header, the fine deck runs VCTRL 0.2
  and 2.2 V alone and the drift deck VCTRL 1.2 V alone, and the figures
  printed are the span and the mid-control spread. Sample 1 at tt read a
  span of 22.0504 dB both ways (run ``ci-448e648`` and ``signoff sim
  signoff/humsteer.toml fine --corner tt --samples 2`` on the new bench).
  In run ``ci-33cc922`` a fine sample took 19 to 38 s and a drift sample 87
  to 111 s, against 516 to 699 s and 186 to 306 s in run ``ci-448e648``,
  and both rows read the same worst figures as in run ``ci-f5cd4ed``.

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
   * - model
     - 88 s
     - 134 s at fast_hot
     - 1 command, four decks
   * - two_tone (no row; ``make two-tone``)
     - 606 s
     - not run
     - 1 (1 us of transient)
   * - law (no row; ``make chain``)
     - 431 s
     - not run
     - 1 (246 operating points)

These times are from the first cut. Run ``ci-a75d41d`` took 571 s for the
whole of ``.ci/run``, both configurations included. With the unit split of
1.10 the fine bench with ten samples at tt took 354 s with four jobs, and
the law bench 810 s. ``signoff run signoff/humsteer.toml`` took 605 s in
run ``run-148dba3`` (``make layout``, then ``signoff run`` on both
configurations, in a checkout of commit 148dba3). The whole of ``.ci/run``
took 1092 s in run ``ci-10aa88c`` while a thirty-sample fine-span run
shared the machine.

Every bench of the table ran at all five corners, and the CI rows' mismatch
samples at tt, with no ngspice error in run ``ci-10aa88c``. The law bench
needs a first guess for the PTAT core (2.10).

On the design with all three RF stages extracted (commit 36578ba), while up
to four other runs shared the machine: ``make law`` (the law bench at three
temperatures in 0.05 V steps, three jobs) took 604 s, ``make vce-sweep``
(five compression runs, two jobs) 1084 s, ``make noise-budget`` 14 s,
``make drift30`` (thirty samples, four jobs) 810 s and ``make crossings``
(three jobs) 3000 s. The stage2 bench of ``signoff/gain_stage.toml`` takes
about 3 s a corner. On the quiet machine, with the Python packages
installed, ``make chain`` took 83 s (the law bench at 27 C in 0.2 V steps
65 s, the gain bench 8 s) and ``make law`` 325 s, on commit 36578ba.

With the gain code in the chain, run ``ci-77f43b1`` (``.ci/run`` on a fresh
clone of commit 77f43b1, empty HOME, all eight cores, while a second clone's
``.ci/run`` pinned to cores 0 and 1 shared the machine) took 3080 s, against
1192 s for commit 2ba86c8 on a quiet machine. The chain's configuration
took 2037 s for its rows and 977 s for its four faults. Summed over the
corners, the benches' runs took: fine 3591 s, compression 2524 s, drift
2486 s, code 1793 s, model 1366 s, ramp 1303 s, startup 1168 s, loop 617 s,
headroom 292 s, steer 136 s, flow 104 s, power 70 s, gain 68 s, shifter
22 s, logic 18 s and noise 17 s. Every chain bench slowed, because the
DAC, the mode switch, the shifter and the detector add 96 sg13 MOS to
every deck and the chain's operating point takes more Newton iterations
(1.19): one operating point and one ac point took 7.1 s against 4.3 s
before. The new benches and the DAC's fault add about a third.

4 Open
======

4.1 Drift under mismatch, a stretch row
---------------------------------------

The design was to bring the nominal drift to 0.4 dB or less at every corner
and the stretch row drift_mismatch to 1.5 dB or less over its ten samples.
In run ``ci-4d1fdaf`` the nominal drift reads 0.360 dB at tt, 0.423 dB at
slow_hot and slow_cold and 0.236 dB at fast_cold and fast_hot, so the slow
corners stay 0.023 dB above the aim after the three attempts of 1.14. The
ten samples at tt read 0.351 to 1.299 dB (sample 4), inside 1.5 dB.

``make drift30`` ran thirty fixed-seed samples at tt on commit 36578ba
(folder ``build/drift30``, 13.5 min with four jobs while other runs shared
the machine). They read 0.345 to 1.574 dB, mean 0.629 dB and sigma
0.275 dB. One sample, 27, passes 1.5 dB; the next highest read 0.819 and
0.748 dB (samples 20 and 12). The same sample spreads the gain at VCTRL
1.0 V by 2.677 dB over temperature, the most of any sample, where the row
slope_drift_low holds the nominal circuit to 2 dB (1.044 dB at fast_cold
in the CI run) and no row holds samples. The one-sigma moves of 5.9, run
on the earlier circuit with 64 units a side, put most of the mismatch
drift on the control pair's area ratio, whose offset grows with
temperature. Twice the control-pair units would lower that part by a
further square root of two; it was not tried.

4.2 CI time
-----------

The design review of the gain-code plan set a budget of 90 minutes for
``.ci/run`` on two cores and an aim of 30 minutes on eight. Neither is held.
Run ``ci-77f43b1`` took 3080 s (51 minutes) on all eight cores while a
second clone's run pinned to cores 0 and 1 shared them, and that pinned run
(``taskset -c 0,1 .ci/run`` on a fresh clone of commit 77f43b1, empty HOME)
took 9503 s (158 minutes), with 276 minutes of CPU. Both ended in SIGNOFF
FAIL only because the drift bench lost its point at 92 C (2.21), which cost
them little time. Run ``ci-f5cd4ed`` on six cores took 4146 s. The smallest
DAC that was timed (1.19) still adds 96 sg13 MOS to every chain deck, whose
operating point already took about 1000 Newton iterations of gmin stepping
before the gain code (the steering and control nodes settle only below a
gmin of 1e-7 S in a trace with ngspice's ngdebug on the chain deck at tt),
and the code bench and its fault add about 3600 s of CPU. No first guess or
solver option that was tried shortened the operating point at every corner:
nodesets of every node cut it to 13 iterations at the point where they were
taken and saved nothing elsewhere.

ngspice's KLU solver was tried on every configuration and withdrawn (2.22).
Run ``ci-f7af593`` (``.ci/run`` on a fresh clone of commit f7af593, empty
HOME, back on the sparse solver) took 3749 s (62 minutes) on cores 2 to 7
while a second clone's run pinned to cores 0 and 1 shared the machine. That
pinned run took 7263 s (121 minutes), with 232 minutes of CPU, and also
ended in SIGNOFF PASS on every configuration. Run ``ci-974f2d8`` (a fresh
clone of commit 974f2d8, which changed only the records, on all eight cores
with nothing else running) took 2824 s (47 minutes). Summed over the
corners, the chain's runs in the six-core run took 2643 s for the DAC
fault's code runs, 2606 s for fine, 2472 s for compression, 1776 s for
code, 1444 s for drift and 966 s for startup, and under 200 s for every
other bench and fault (the loop, model and ramp commands keep no run folder
of this kind). Both budgets stay missed, and the two-core run took a minute
more than the 120 minutes within which a landing run must pass. The next
step is to make the operating point of the chain's self-biased loops
converge directly, or to let the code and drift benches start each point
from the last.

The model bench of this version adds sweeps at two more temperatures, an RF
record and a code deck. Points at or below 60 C now start from nodesets
taken from the control sweep (2.24), but hot points still solve from
scratch. ``sim model`` took 347 s at tt on commit 036748a and 419 s for tt
and slow_cold side by side on commit cec218b, against the 4 minutes a
corner that the model bench aims at. Run ``ci-be1d9a5`` (a fresh clone of
commit be1d9a5, empty HOME, cores 2 to 7) and a clone of commit 036748a
pinned to cores 0 and 1 were started side by side. Run ``ci-be1d9a5``
passed the gain stage's configuration and all 41 row checks of the chain's
(5366 s of the spec check) and was running the planted faults 94 minutes
after its start. The pinned run was still in the chain's benches after 116
minutes. Neither had ended when these records were written, so this
version has no CI time.

The landing run of commit f91371d took 6622 s on eight cores. Run
``ci-c2b6356`` took 8956 s on eight cores with the cap on ISQ of 1.23,
attempt 2, while short exploration runs shared the machine for part of
it; its chain configuration spent 6493 s on its rows. The cap was
withdrawn for that reason. Run ``ci-448e648`` (a fresh clone of commit
448e648, the design's circuits) never ended: its log stops in the chain's
configuration, when the session that started it ended, and its drift bench
had lost the point of 2.30. The landing run of commit 2a2d01b, on the same
circuits and benches, spent 5098 s on the chain's rows, lost that point too,
and did not end within the 7200 s in which a landing run must pass.

With the drift bench's point mended (2.30) and the mismatch samples of the
fine and drift benches cut to the points that their rows read (2.31), run
``ci-33cc922`` (a fresh clone of commit 33cc922, empty HOME, all eight
cores, while three single-thread exploration runs at low priority shared
the machine for its first 25 minutes) took 5560 s and ended in SIGNOFF PASS
on every configuration. The chain's configuration spent 3938 s on its rows
and 1476 s on its four faults. Summed over their runs, compression took
6283 s, code 5132 s, model 4049 s, startup 2993 s, fine 2458 s at the
corners and 282 s over its ten samples (19 to 38 s each), and drift 1340 s
at the corners and 966 s over its samples (87 to 111 s each). Run
``ci-f84cfa0`` (a fresh clone of commit f84cfa0, whose circuits and decks are
those of 33cc922, empty HOME, all eight cores, nothing else running) took
5734 s: 3692 s on the chain's rows and 1950 s on its faults, with the same
table of rows. Run ``ci-88875db`` (a fresh clone of commit 88875db, whose
circuits and decks are again those of 33cc922, empty HOME, all eight cores,
nothing else running) took 3975 s: 2581 s on the chain's rows and 1314 s on
its faults, with the same table of rows, and 23638 s of user CPU time. The
landing run of commit 1616cc8 took 5522 s. The same decks thus took 66 to
96 minutes on eight cores; what moved them that far was not found. The aims
stay missed: at least 66 minutes against 30 on eight cores. Two cores were
not timed; if the CPU time of ``ci-88875db`` held, two cores would need
about 197 minutes against the budget of 90, an estimate and not a run.

A trial on a copy of run ``ci-448e648``'s slow_hot drift deck bounds the next
step. With nodesets of all 1462 nets from the converged point at 92 C and
VCTRL 1.2 V, the AC point converged in 17 Newton iterations at 64 C and 15 at
80 C, but at 92 C itself and at 120 C the direct Newton iteration failed,
also with 400 iterations in place of 100, and gmin stepping took 1407
iterations at 92 C, as from scratch (1386). From scratch at that point a
shunt conductance of 1e-12 S on every node took the same 1386 iterations, a
gmin factor of 3 took 1443, 500 direct iterations 1786, and source stepping
alone failed. Whatever fails near 90 C fails from the answer itself, so a
first guess cannot mend it; that is the next thing to find.

4.3 Start-up margin of the collector-emitter rating
---------------------------------------------------

On the 1 us ramp the squarer's IR loop still winds up while the reference
current lacks headroom, and ISQ overshoots several times before VCC enters
its range. At ss, 2.75 V and -20 C no npn13G2 passes 1.5 V only from VCC
2.19 V, 21 ns before VCC reaches 2.25 V (1.23, attempt 3), so a slower
start of the reference loop would bring the overshoot into the range. A
cap on ISQ removed the overshoot but raised the chain's operating-point
work by a quarter and took CI over its limit (1.23, attempt 2). The row
vce_startup has no mismatch samples. What would hold both is an operating
point that converges directly (4.2), after which the cap could return.

5 Checks outside CI
===================

5.1 Crossings
-------------

The crossing corners of ``sweeps/crossings.toml`` are named by transistor
process against passives, temperature and supply: ``slowdev_fastpas`` is ss
with hbt wcs and res and cap bcs, ``fastdev_slowpas`` ff with hbt bcs and res
and cap wcs, ``cold`` and ``hot`` -20 and 120 C, ``low`` and ``high`` 2.25 and
2.75 V, and ``fast_hot_low`` is ff and bcs at 120 C and 2.25 V. ``make
crossings`` ran every chain bench once at each, with nominal devices and all
three RF stages from their extraction, on commit 36578ba (folder
``build/crossings``, 50 min with three jobs while other runs shared the
machine). Every row was met at every crossing and no run failed. The
following table gives the figures nearest their limits, with the margins of
maximum gain and noise figure.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_max (dB)
     - Margin over 26 dB
     - noise_figure (dB)
     - Margin under 8 dB
     - p1db (dBm)
     - vce_peak (V)
     - fine_span (dB)
     - reference_loop (deg)
     - squarer_loop (deg)
     - power (mW)
   * - fast_hot_low
     - 32.60
     - 6.60
     - 6.911
     - 1.089
     - +10.05
     - 1.109
     - 23.89
     - 69.7
     - 81.0
     - 35.1
   * - slowdev_fastpas_cold_low
     - 29.10
     - 3.10
     - 5.639
     - 2.361
     - +7.06
     - 1.184
     - 20.03
     - 86.8
     - 67.4
     - 32.2
   * - slowdev_fastpas_cold_high
     - 30.33
     - 4.33
     - 5.578
     - 2.422
     - +7.56
     - 1.393
     - 18.97
     - 86.7
     - 67.5
     - 42.3
   * - slowdev_fastpas_hot_low
     - 29.88
     - 3.88
     - 7.336
     - 0.664
     - +10.09
     - 1.072
     - 21.69
     - 71.2
     - 81.3
     - 34.3
   * - slowdev_fastpas_hot_high
     - 30.92
     - 4.92
     - 7.271
     - 0.729
     - +11.11
     - 1.284
     - 21.73
     - 71.0
     - 81.2
     - 44.1
   * - fastdev_slowpas_cold_low
     - 33.41
     - 7.41
     - 4.910
     - 3.090
     - +6.48
     - 1.205
     - 22.34
     - 94.5
     - 69.4
     - 25.0
   * - fastdev_slowpas_cold_high
     - 34.85
     - 8.85
     - 4.844
     - 3.156
     - +7.09
     - 1.402
     - 22.70
     - 94.5
     - 69.5
     - 33.0
   * - fastdev_slowpas_hot_low
     - 33.27
     - 7.27
     - 6.631
     - 1.369
     - +9.24
     - 1.120
     - 24.48
     - 76.2
     - 82.4
     - 26.7
   * - fastdev_slowpas_hot_high
     - 34.42
     - 8.42
     - 6.558
     - 1.442
     - +10.49
     - 1.321
     - 25.39
     - 76.1
     - 82.4
     - 34.5


The noise figure's highest crossing is slowdev_fastpas_hot_low, 7.336 dB,
which leaves 0.66 dB under 8 dB, against the aim of 0.3 dB. Before the
input stage was scaled (5.10) it read 7.886 dB there (commit 148dba3, gain
stage on its schematic). The lowest maximum gain is 29.10 dB at
slowdev_fastpas_cold_low, 3.10 dB over the limit, against 27.22 dB on
commit 148dba3; the scaled stage 1 gave it back. The fine span comes
nearest its window at fastdev_slowpas_hot_high, 25.39 dB against at most
26 dB. The other rows' worst figures at the crossings are drift
0.691 dB, slope_drift_low 1.241 dB and slope_drift_high 1.235 dB against
2 dB, startup 2.53 us, base_drive_loops 87.7 deg, bias_loop 96.3 deg and
steer_drift 0.073 VT, all met. No project row holds the crossings, because
they are not corners of the CI configuration.

``slow_cold_high``, ss with wcs at -20 C and 2.75 V, was added for the
start-up bench's collector-emitter scan, and every crossing now carries
DVDD (1.14 V with the low supply, 1.26 V with the high). ``signoff sim
sweeps/crossings.toml startup`` at slow_cold_high and fast_hot_low on
commit 448e648 read vce_startup 1.375 V and 1.137 V, startup 2.20 and
1.62 us, and dvdd_absent 0.012 and 0.010 VT (1.23). The other benches have
not been run at slow_cold_high.

5.2 Fine span with thirty samples
---------------------------------

``make fine30`` ran four times on the split core, each with thirty
samples at tt (folder ``build/fine30``). The following table gives the
runs. The samples' draws changed whenever a device was added or removed:
the ten CI samples moved while the nominal span stayed within 0.3 dB. The
four runs are therefore four different sets of thirty.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Nominal
     - Least
     - Greatest
     - Mean
     - Sigma
   * - Start-up inverter, RR 75 kohm (first circuit of the second attempt)
     - 21.91 dB
     - 17.77 dB
     - 24.41 dB
     - 21.69 dB
     - 1.29 dB
   * - Commit 148dba3, PMOS pulling VPG down
     - 22.19 dB
     - 19.52 dB
     - 24.26 dB
     - 22.18 dB
     - 1.16 dB
   * - Commit f2164cd, before the control path's changes of 1.14
     - 22.19 dB
     - 18.87 dB
     - 23.80 dB
     - 21.81 dB
     - 1.21 dB
   * - Commit 36578ba, the design
     - 22.22 dB
     - 19.76 dB (sample 24)
     - 24.12 dB (sample 8)
     - 21.98 dB
     - 1.09 dB

The design's run (30.6 min with three jobs while other runs shared the
machine) keeps every sample inside 18 to 26 dB, with 1.76 dB to the lower
edge and 1.88 dB to the upper. On the withdrawn
core of the first attempt the figures were 17.74 to 23.86 dB, mean
21.59 dB and sigma 1.40 dB.

5.3 Peak VCE under drive
------------------------

``make vce-sweep`` ran the compression bench at the five corners with
nominal devices on commit 36578ba, and read each sweep up to its own 1 dB
point and for the largest safe input: the highest level of the sweep at and
below which every npn13G2 of the three stages stays at or under 1.5 V
collector-emitter. The sweep's levels are 1 dB apart from -4 to +12 dBm,
so the safe input is exact to the step below the first level that passes
1.5 V. The following table gives the figures. ``x13`` is one of the two
high-gain tail devices of the drawn input stage (XQTH1 and XQTH2 in the
schematic), as the run's extracted netlist shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB
     - Largest VCE up to P1dB
     - Largest safe input
     - First device over 1.5 V, level, VCE
   * - tt
     - +8.69 dBm
     - 1.674 V
     - +4 dBm
     - ``xdut.xs1.x13``, +5 dBm, 1.534 V
   * - slow_hot
     - +9.31 dBm
     - 1.500 V
     - +9 dBm
     - ``xdut.xs1.xqln``, +10 dBm, 1.506 V
   * - fast_cold
     - +7.78 dBm
     - 1.763 V
     - +1 dBm
     - ``xdut.xs1.x13``, +2 dBm, 1.508 V
   * - slow_cold
     - +6.32 dBm
     - 1.534 V
     - +5 dBm
     - ``xdut.xs1.x13``, +6 dBm, 1.534 V
   * - fast_hot
     - +11.21 dBm
     - 1.872 V
     - +3 dBm
     - ``xdut.xs1.x13``, +4 dBm, 1.509 V

Every corner keeps its npn13G2 at or under 1.5 V up to +1 dBm, 3 dB above
the rated -2 dBm. Above it the starved tail of stage 1 still peak-detects
the input, so the VCE passes 1.5 V before the 1 dB point at every corner
but slow_hot. No row covers inputs above -2 dBm, and the row vce_peak is
met at every corner up to -2 dBm (1.390 V at fast_cold in the same run).
On the input stage before its scaling (run ``ci-10aa88c``, read the same
way) the largest VCE up to P1dB was 1.606 V at tt and 1.765 V at fast_hot.
``make vce-samples`` ran the compression bench at fast_cold with ten
mismatch samples on commit 36578ba: the peak VCE up to -2 dBm read 1.378 to
1.411 V (worst sample 2), against 1.390 V nominal, so every sample keeps
89 mV or more under the limit. Before the scaling (commit f2164cd) it read
1.403 to 1.424 V.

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

Scaled for noise (5.10), the stage still passes DRC and LVS (17 devices,
9 ports) and extracts 291.9 fF of wiring, and stage1_gain reads 12.668 dB
at slow_hot (12.668 to 13.616 dB over tt, slow_hot and fast_cold; run
``ci-4d1fdaf``), against 11.203 dB before the scaling (run ``ci-3f965e8``).
Its bounding box fell from 12,257 to 9,825 um2 although it holds more
emitters, because the widest shape is the turned tail resistor XRET, which
the scaling shortened from 142 to 113 um.

5.6 Extracted gain stage
------------------------

Stages 2 and 3 are one drawn cell, placed twice in the chain (layout
``layout/gain_stage.py``, drawn by ``make layout``). The two halves mirror
about the vertical axis. The high-gain quad is in common-centroid order
(XQHP1 and XQHN1 in the upper row, XQHN2 and XQHP2 below), the low-gain
pair lies under it, and the tails lie in one row with XQTLP and XQTLN
outside XQTH1 and XQTH2. The loads stand side by side under XRCM on the
axis. Each coupling MIM lies beside the transistors with its base-bias
resistor between them, and its bottom plate is the input port, so that the
plate's substrate capacitance loads the previous stage's low-impedance
output and not the base. Its top plate leaves on TopMetal1 past the bottom
plate's edge and drops to the Metal4 base trunk. The two crossings of the
quad, the tail resistor XRET (ETAIL on its left end, GND on its right) and
the substrate ties are the only shapes off the mirror.

The drawn stage passes DRC and LVS (19 devices and 9 ports matched) and
covers 16,946 um2, against 12,257 um2 for the input stage of that commit. Its extraction
holds 348.1 fF of wiring capacitance, against 306.3 fF for the input stage
(both from ``signoff run`` of the stage's configuration on commit c9bba21).
Of the gain stage's figure, 191 fF sits on the floating nets of the resistor
bodies, 119 fF of it under XRET. The next table gives the total capacitance
on each port net and base node, with coupling to the differential partner
counted twice, from the same extraction.

.. list-table::
   :header-rows: 1

   * - Net
     - Input stage
     - Gain stage
   * - INP, INN
     - 16.8 fF, 17.0 fF
     - 23.2 fF, 23.2 fF (20.3 fF of it to ground, mostly the MIM bottom plate)
   * - OUTP, OUTN
     - 14.4 fF, 14.3 fF
     - 13.1 fF, 13.1 fF
   * - VB, VBHI, VBLO
     - 7.6 fF, 4.7 fF, 8.5 fF
     - 4.5 fF, 3.7 fF, 7.9 fF
   * - BP, BN (base nodes)
     - none
     - 21.3 fF, 21.4 fF

The stage benches hold the neighbouring cell on its schematic, so each
carries that cell's port figures from this table as capacitors on the port
nets (stage1 also the base nodes' 21.3 fF on its load, through the 3 pF
coupling). The same benches with both stages extracted and no such
capacitors read stage1_gain 11.159 dB and stage2 8.510 dB at slow_hot,
against 11.139 dB and 8.510 dB from the benches, so neither bench is
lighter than the drawn chain (``signoff sim`` of a configuration outside
``signoff/`` that includes the chain's, on commit c9bba21).

The stage gain of the drawn stage against its schematic is given in the
next table. The schematic with wire estimates is that of commit 70dde46,
run before the stage2 bench carried the input stage's port wiring. The
schematic without wiring and the extraction are from ``signoff sim
signoff/gain_stage.toml stage2 --corner tt,slow_hot,fast_cold`` on commit
c9bba21, with and without ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic, wire estimates
     - Schematic, no wiring
     - Extracted
   * - tt
     - 9.367 dB
     - 9.498 dB
     - 9.338 dB
   * - slow_hot
     - 8.537 dB
     - 8.765 dB
     - 8.510 dB
   * - fast_cold
     - 9.848 dB
     - 9.933 dB
     - 9.815 dB

The drawn stage keeps 0.51 dB over the 8 dB row at slow_hot. In the chain,
with both drawn cells extracted, gain_max at slow_cold reads 28.801 dB
against 28.871 dB with the gain stages on their estimated schematic (``sim
gain slow_cold``), and the noise figure at slow_hot reads 7.598 dB against
7.594 dB (``sim noise slow_hot``). The extracted runs are on commit c9bba21
and the schematic ones on commit 70dde46, and the runs' cell netlists read
"gain_stage, extracted by Magic" and "input_stage, extracted by Magic"
where extracted. These comparisons are on the input stage before its
scaling (5.10).

On the design (run ``ci-4d1fdaf``) every chain bench ran on all three
extracted stages at all five corners, and the mismatch rows' ten samples at
tt. stage2_gain reads
8.515 dB at slow_hot (8.515 to 9.887 dB), gain_max 30.642 dB at slow_cold
and 30.636 dB at slow_hot, and the noise figure 7.033 dB at slow_hot.

5.7 Two-tone IIP3 of the transistors
------------------------------------

The transistors' own two-tone IIP3 at minimum gain was read at tt with the
bench ``two_tone``, which ``make two-tone`` runs (a transient of 1 us after
20 ns of settling, 10 ps steps, tones at 959 and 961 MHz, on commits 1e59283
and 22fb5da, whose circuits are the design's). Against the model it reads as
in the following table. The model's figures come from its fit at tt in run ``ci-3f965e8``
(the model bench's folder of that run), driven at each level.

.. list-table::
   :header-rows: 1

   * - Tone level
     - Transistors
     - Model
   * - -15 dBm
     - +16.6 dBm
     - +20.24 dBm
   * - -10 dBm
     - +19.3 dBm
     - +20.25 dBm
   * - -5 dBm
     - +20.7 dBm
     - +20.26 dBm
   * - -20 dBm (the model bench's level)
     - not run
     - +20.24 dBm

Halving the step to 5 ps moved the transistors' figure by 0.02 dB at
-10 dBm and 0.08 dB at -15 dBm, and 200 ns of settling moved it by
0.004 dB. The third-order products stood at least 48 dB above the
transient's floor. They rose only 4.6 dB from -15 to -10 dBm and 7.1 dB from
-10 to -5 dBm, against 10 dB for a pure third-order term, so part of them
grows slower than the cube of the input. The switched-off high-gain pair,
which the input hard-switches at minimum gain, is the likely source, and a
cubic can't follow it. The model therefore agrees with the transistors
within 1 dB from -10 dBm up and reads high at lower levels, by 3.7 dB at
-15 dBm. Both stay above the stretch limit of +8 dBm at every level run.

5.8 Model against the transistors' compression and drift
--------------------------------------------------------

With each stage's cubic fitted to its DC transfer, the model's gain under a
single tone at 1550 MHz followed the compression bench within 0.07 dB up to
+7 dBm at tt and compressed too little above, reading -25.6 dB against
-28.3 dB at +12 dBm (run ``ci-4d1fdaf``). The large-signal terms now come
from the RF record at the carriers' total power (2.26, 5.11), and the
model's gain stays within 0.12 dB of its small-signal value up to +2 dBm
and rises above +4 dBm, to -22.75 dB at +12 dBm (``sim model tt`` on commit
cec218b), because terms fitted at one power do not hold far above it. The model is used for the two-tone and carrier records
and not for P1dB, which is read from the transistors.

Up to commit fba7686 the model's temperature terms were VT and the PTAT
tail current, which cancel at mid control, so its drift at VCTRL 1.2 V read
under 0.001 dB against 0.360 dB from the drift bench at tt (run
``ci-4d1fdaf``). The transistors' drift comes from what those terms leave
out: the tail current's rise above PTAT over rsil, and the interstage poles,
which fall as the rsil loads grow with temperature (1.14). The model now
takes its control and stage laws from sweeps at -20, 27 and 120 C (2.24 and
2.25), and the project row model_drift_error holds its gain spread over
those temperatures to the transistor chain's within 0.3 dB at VCTRL 1.0,
1.2 and 1.4 V and 950, 1550 and 2150 MHz. The following table gives the
figures of ``sim model tt`` and ``sim model slow_cold`` on commit bc81a8b.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
   * - drift_error_db
     - 0.056 dB
     - 0.137 dB
   * - Model's drift_db, six temperatures
     - 0.326 dB
     - 0.435 dB
   * - Chain's spread at VCTRL 1.2 V, three temperatures
     - 0.338 dB
     - 0.405 dB

5.9 One-sigma moves on the temperature law
------------------------------------------

Each device group was moved alone by one sigma of the kit's mismatch at tt,
and the drift bench's three figures were read again. An npn13G2 group of n
instances moved its area by 10%/sqrt(n) an instance, a MOS group its
threshold by the kit's delvto sigma over sqrt(n) in the direction of less
drive (a source in series with each gate), and a resistor its length by its
own sigma from 200 draws of the kit's mismatch library. The moves were made
by ``scripts/sigma_moves.py`` on copies of the netlist of ``sim drift tt``
(no samples) on commit 84adbd6, which has 64 control-pair units a side and
N = 40. The following table gives the change of each figure from the nominal
row.

.. list-table::
   :header-rows: 1

   * - Group
     - Move
     - drift_db
     - spread_1v0_db
     - spread_1v4_db
   * - Nominal (no move)
     - none
     - 0.569
     - 0.605
     - 1.015
   * - PTAT core XQ1 bank
     - 8 npn, area +3.54%
     - +0.007
     - -0.018
     - +0.001
   * - PTAT core XQ8 bank
     - 64 npn, area +1.25%
     - -0.002
     - +0.007
     - +0.000
   * - PTAT core R1
     - R +0.069%
     - +0.000
     - -0.001
     - +0.000
   * - PTAT mirror diode XMPD
     - 4 PMOS, VT 0.38 mV
     - -0.022
     - -0.017
     - -0.029
   * - PTAT mirror to Q1, XMPB
     - 8 PMOS, VT 0.27 mV
     - +0.004
     - +0.003
     - +0.005
   * - PTAT output XMSQ (IPSQ)
     - 4 PMOS, VT 0.38 mV
     - +0.001
     - +0.029
     - +0.007
   * - PTAT output XMST (IPST)
     - 5 PMOS, VT 0.34 mV, more drive
     - -0.014
     - +0.015
     - -0.013
   * - Squarer XQ1 bank
     - 32 npn, area +1.77%
     - +0.006
     - -0.005
     - +0.005
   * - Squarer XQ2 bank
     - 32 npn, area +1.77%
     - +0.006
     - -0.005
     - +0.005
   * - Squarer XQ3 bank
     - 32 npn, area +1.77%
     - -0.006
     - +0.005
     - -0.005
   * - Squarer XQ4 bank
     - 32 npn, area +1.77%
     - -0.006
     - +0.005
     - -0.005
   * - Squarer sink XMNO
     - 2 NMOS, VT 0.55 mV
     - -0.000
     - -0.038
     - -0.008
   * - Squarer output XMNS
     - 2 NMOS, VT 0.55 mV
     - +0.000
     - +0.038
     - +0.008
   * - RR
     - 5 rsil, R +0.036%
     - -0.000
     - +0.000
     - -0.000
   * - Reference amplifier XMA
     - NMOS, VT 2.21 mV
     - +0.001
     - -0.001
     - +0.000
   * - Reference copy XCOPY
     - PMOS, VT 0.50 mV
     - -0.001
     - -0.003
     - -0.001
   * - Divider string XRS1 to XRS39
     - 39 rsil, R +0.035%
     - +0.000
     - -0.000
     - -0.000
   * - Divider XRS40
     - rsil, R +0.22%
     - -0.001
     - +0.002
     - +0.000
   * - Divider XRDN
     - rsil, R +0.22%
     - +0.001
     - -0.001
     - +0.000
   * - Control pair, XQP side
     - 64 npn, area +1.25%
     - +0.506
     - -0.090
     - +0.141
   * - Control pair, XQN side
     - 64 npn, area +1.25%
     - -0.049
     - +0.716
     - -0.179
   * - Control load XRCP
     - rsil, R +0.067%
     - +0.029
     - -0.039
     - +0.008
   * - Control load XRCN
     - rsil, R +0.067%
     - -0.029
     - +0.039
     - -0.009
   * - Control follower XQFP
     - 4 npn, area +5%
     - +0.015
     - -0.002
     - +0.003
   * - Control follower XQFN
     - 4 npn, area +5%
     - -0.014
     - +0.001
     - -0.003
   * - Control cascode XMCP
     - NMOS, VT 2.21 mV
     - -0.001
     - +0.001
     - -0.000
   * - Steering pair, XQSP side
     - 16 npn, area +2.5%
     - +0.010
     - -0.005
     - +0.002
   * - Steering pair, XQSN side
     - 16 npn, area +2.5%
     - -0.009
     - +0.003
     - -0.002
   * - Share mirror diode XMPH
     - PMOS, VT 0.41 mV
     - -0.015
     - +0.022
     - -0.013
   * - Share mirror output XMOH
     - PMOS, VT 0.41 mV
     - +0.015
     - -0.022
     - +0.013
   * - Share mirror diode XMPL
     - PMOS, VT 0.41 mV
     - -0.003
     - +0.006
     - -0.001
   * - Share mirror output XMOL
     - PMOS, VT 0.41 mV
     - +0.003
     - -0.006
     - +0.001
   * - Reference pair, XQRH side
     - 8 npn, area +3.54%
     - -0.017
     - +0.009
     - -0.003
   * - Reference pair, XQRL side
     - 8 npn, area +3.54%
     - +0.017
     - -0.007
     - +0.004
   * - IPST mirror diode XMD
     - NMOS, VT 2.21 mV
     - -0.106
     - +0.120
     - -0.101
   * - IPST mirror outputs XMT
     - 10 NMOS, VT 0.70 mV
     - +0.034
     - -0.038
     - +0.033
   * - Stage 1 high-gain tail
     - 2 npn, area +7.07%
     - +0.006
     - -0.007
     - -0.002
   * - Stage 1 low-gain half tail XQTLP
     - npn, area +10%
     - -0.005
     - -0.006
     - -0.001
   * - Stage 1 low-gain half tail XQTLN
     - npn, area +10%
     - -0.005
     - -0.008
     - -0.002
   * - Stage 2 high-gain tail
     - 2 npn, area +7.07%
     - +0.005
     - -0.001
     - -0.002
   * - Stage 2 low-gain half tail XQTLP
     - npn, area +10%
     - -0.004
     - -0.007
     - -0.001
   * - Stage 2 low-gain half tail XQTLN
     - npn, area +10%
     - -0.004
     - -0.008
     - -0.001
   * - Stage 3 high-gain tail
     - 2 npn, area +7.07%
     - +0.004
     - -0.000
     - -0.002
   * - Stage 3 low-gain half tail XQTLP
     - npn, area +10%
     - -0.004
     - -0.008
     - -0.001

Every other MOS that was moved (XMPC and XMN8 of the PTAT core, XMND, XMPF
and XMNC of the squarer, XMB, XMLA and XPASS of ref_current, the control
pair's replica XMD, stage_bias's XMD and XMS, and XMNB of steering) changed
no figure by more than 0.003 dB. XMST with less drive lost the operating
point at 120 C (trouble in ``xdut.xptat.xq1_1``), so its row is the move
with more drive.

The figures are spreads, so a move that tilts the law can lower one of them.
The signed change of the gain from -20 to 120 C at 950 MHz and VCTRL 1.2 V
was +0.51 dB for the XQP side and -0.56 dB for the XQN side. The control
pair alone gives about 0.76 dB sigma of that change, the IPST mirror's
diode 0.11 dB and all the rest together about 0.07 dB. The ten samples of
the same commit spread that change by 0.65 dB rms.

5.10 Noise budget at slow_hot
-----------------------------

``make noise-budget`` runs ``.noise`` of the chain at VCTRL 2.2 V and
2150 MHz and sorts every device's share of the output noise power into
groups, from the stages' inner nets. The high-gain pairs' shares are split
by generator beside them. The following table gives the budget at
slow_hot before and after the change below. Both runs simulated all three
RF stages from their extraction. The first ran on commit 2358f92 (the gain
stage just drawn, the input stage as signed off) with the budget bench and
its measurement applied from commit 32e859b, the second ``make
noise-budget`` on commit 36578ba.

.. list-table::
   :header-rows: 1

   * - Group
     - Before, commit 2358f92
     - After, commit 36578ba
   * - Termination (XRTP, XRTN)
     - 37.0%
     - 43.1%
   * - Source and balun
     - 3.7%
     - 4.3%
   * - Stage-1 high-gain pairs
     - 39.0%
     - 36.5%
   * - of it base resistance
     - 15.9%
     - 14.6%
   * - of it collector shot noise
     - 19.6%
     - 18.6%
   * - of it emitter resistance
     - 2.9%
     - 2.7%
   * - of it base shot noise
     - 0.4%
     - 0.6%
   * - Stage-1 low-gain pair
     - 0.03%
     - 0.04%
   * - Tails of all three stages
     - 0.02%
     - 0.04%
   * - Stage-1 loads
     - 11.4%
     - 8.6%
   * - Stage 2 (pairs 5.7% and 4.7%, loads 1.8% and 1.4%)
     - 7.7%
     - 6.3%
   * - Stage 3
     - 1.1%
     - 0.9%
   * - The rest (stage 1's other devices, every bias cell)
     - 0.1%
     - 0.2%
   * - Noise figure
     - 7.598 dB
     - 7.033 dB

The termination, which runs at the junction temperature, and stage 1's
high-gain pairs make three quarters of the noise. Of what a design change
can reach inside the stage, base resistance and collector shot noise of
the quad lead, then stage 1's loads and everything after stage 1, which
stage 1's gain divides.

First attempt, the fix (commit 32e859b): stage 1 was scaled by 5/4 at the
same current density. The quad has 26 emitters a side at 0.1 mA each
(from 20), the low-gain pair and the tail units 10 (from 8), and XRET is
80 ohm for 5.4 mA (from 100 ohm and 4.3 mA). The loads stay at 49 ohm, so
stage 1's gain rises: stage1_gain at slow_hot read 12.67 dB against
11.20 dB (runs ``ci-4d1fdaf`` and ``ci-3f965e8``). Base resistance falls
with the emitter count, and the higher gain lowers the share of the loads
and of stages 2 and 3. The termination's share rises only because the rest
fell. The noise figure at slow_hot fell by 0.57 dB, and the supply power at
tt rose from 30.24 to 33.20 mW (same runs). The figures at every corner and
crossing are in the README's results table and in 5.1. The widened tail
row needed new taps (1.17), and the chain deck a first guess at each
temperature (2.16).

5.11 Model against the transistors' carriers and tones
------------------------------------------------------

The transistor chain was run with exactly the model's carriers and phases
at minimum gain (``make channels`` on commit c3807cd, whose circuits are the
design's: a 0.5 us periodic record after 0.1 us of settling, 10 ps steps,
1756 to 1802 s a run with four runs side by side). The modulated carriers
put random phases on every 2 MHz bin within 16 MHz of each centre, and the
ratio is taken in equal bandwidth (36 MHz). The unmodulated carriers are
the same centres with the seeded phases of one bin each. The model's
figures come from the model bench (``sim model`` on commit cd595bb at
slow_cold, and on commit 036748a at tt). The following table sets them side
by side.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Transistors
     - Model
     - Model less transistors
   * - Empty-channel ratio, modulated
     - tt
     - 44.75 dBc
     - 41.85 dBc
     - -2.90 dB
   * - Empty-channel ratio, unmodulated
     - tt
     - 42.59 dBc
     - 42.26 dBc
     - -0.33 dB
   * - Empty-channel ratio, modulated
     - slow_cold
     - 42.52 dBc
     - 38.85 dBc
     - -3.67 dB
   * - Empty-channel ratio, unmodulated
     - slow_cold
     - 38.87 dBc
     - 39.37 dBc
     - +0.50 dB
   * - Two-tone IIP3, -20 dBm a tone
     - tt
     - +11.49 dBm
     - +9.53 dBm
     - -1.96 dB
   * - Two-tone IIP3, -20 dBm a tone
     - slow_cold
     - +8.03 dBm
     - +7.70 dBm
     - -0.33 dB

The transistors' two-tone figures are from ``make two-tone`` on commit
e549162 at tt (a 1 us record after 20 ns, tones at 959 and 961 MHz,
products at -63.0 dBc and symmetric over a floor near -115 dBc, 2484 s on
a loaded machine) and from ``sim two_tone slow_cold`` on commit 036748a
(1854 s).

The model meets the aim of 3 dB in five of the six figures and reads
3.67 dB low in the modulated ratio at slow_cold. Where it is apart it reads
low, so the model's modulated ratio and IIP3 are lower bounds on the
transistors' at these corners, and the unmodulated ratio agrees within
0.5 dB. The model's terms come from one RF record at the carriers' total
power (2.26, 2.28). The transistors' products grow faster than the square
and slower than the cube of the input, and the rectified envelope fitted
at the carriers' power overstates the products at the two tones' lower
power. At tt the stage-1 fit misses its record's distortion by 45% in
amplitude, and the stage-2 and stage-3 fits theirs by 64% and 90%.

The review of the signed-off chain had read 54.8 dB (modulated) at tt and
40.6 dB at slow_cold on the chain of that time, before stage 1 was scaled
by 5/4 (5.10). On the present chain modulated carriers read 2.2 dB above
unmodulated ones at tt and 3.7 dB above at slow_cold, and the model gives
the same order at tt.

Three models were tried, each on its own record of the transistors:

1. Each stage's cubic fitted to its DC transfer (the model before this
   work): 47.09 dBc modulated and 45.66 dBc unmodulated at tt (``sim
   model`` on commit fba7686), and an IIP3 of +20.6 dBm, 9.1 dB above the
   transistors.
2. A cubic with an envelope term on the input's power, fitted to the RF
   record: 44.01 and 44.03 dBc at tt, within 0.7 and 1.4 dB of the
   transistors, and an IIP3 of +19.9 dBm (``sim model`` on commit
   e712eb4), 8.4 dB high (2.28).
3. The envelope term on the rectified input, the present model, in the
   table above.
