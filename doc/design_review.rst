.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings and where each is covered
.. ----------------------------------------------------------------------------

==========================
Humsteer design review
==========================

1 Findings on the plan
======================

The plan was reviewed before design by reading and hand calculation, with no
simulation. Each finding is listed in the following table with its fix and the
bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Emitter resistance and high injection were left out of the stage gain, so
       maximum gain fell to 17 to 24 dB at the corners.
     - serious
     - High-gain devices run at 0.1 mA per emitter (20 a side in stage 1, 16 in
       stages 2 and 3), gain budgeted as RL/(VT/IC + re).
     - gain bench (gain_max, range), drift bench, every corner
   * - R2
     - Noise figure 8.6 to 10 dB at the hot corners, because base resistance
       exceeded the assumed noise resistance and the termination runs hot.
     - serious
     - Sizing of R1, budget per corner at the junction temperature.
     - noise bench at slow_hot and fast_hot
   * - R3
     - The starved tail saw more than 1.5 V collector-emitter at 2.75 V, and
       avalanche current fed back through a high-impedance reference.
     - serious
     - Hi tail and lo half tails share one rsil emitter resistor, VB tracks the
       supply inside the headroom window, tail bases are driven by a
       low-impedance loop.
     - headroom bench (vce_max), compression bench (vce_peak)
   * - R4
     - Cascodes gated at 2 VBE saturated the control pair and the squarer's
       follower.
     - serious
     - Control pair cascode gates are derived from VREF, squarer follower
       returns through a diode-connected npn.
     - fine bench at slow_hot and slow_cold, headroom bench (vce_min)
   * - R5
     - Single-device squarer and core put A far outside the fine span's
       tolerance, so the mismatch row would fail in most runs.
     - serious
     - Span attenuator placed behind the control pair, every ratio-critical
       device built from repeated unit instances.
     - fine_span_mismatch (ten samples)
   * - R6
     - The drift row at mid control cannot see the temperature loop.
     - serious
     - Spreads at VCTRL 1.0 and 1.4 V are measured and gated by project rows.
     - drift bench, rows slope_drift_low and slope_drift_high
   * - R7
     - stage_bias drew current the wrong way, so VB sat at VCC.
     - minor
     - VB is made by a shunt clamp to ground, two VBE plus a PTAT drop of
       0.6 V, fed from a PMOS mirror of the PTAT current, so every current
       flows the way its device can carry it.
     - headroom bench (vb_min, vb_max)
   * - R8
     - The output level did not suit a stacked mixer.
     - minor
     - The mixer load carries its own MIM coupling and rppd bias at 1.3 V.
     - every chain bench, through the shared mixer load
   * - R9
     - The lattice balun shorted the on-chip input bias.
     - minor
     - Series DC-blocking capacitors end the bench match.
     - power bench
   * - R10
     - The compression mechanism was wrong and the sweep stopped below the 1 dB
       point.
     - minor
     - Wide ends steer to about 7 VT, the sweep reaches +12 dBm, and the
       extractor fails on a sweep that never compresses.
     - compression bench, test_compression_never_reached_fails
   * - R11
     - The plan said currents grow 31% at 120 C.
     - minor
     - Budgets redone for PTAT over rsil.
     - noise and power benches
   * - R12
     - RANGE switches and unequal divider source resistance could unbalance the
       control pair.
     - minor
     - Switches moved to the span section, divider outputs have equal source
       resistance.
     - drift and fine benches, fine_span_mismatch
   * - R13
     - The stretch drift row under mismatch prints as unmet.
     - minor
     - None beyond R5 and the 64-unit control pair. The figure is printed.
     - drift_mismatch (stretch)
   * - R14
     - The run-time budget left out the larger netlist and the extracted re-run.
     - minor
     - Run time recounted once the devices were sized.
     - the CI run's own time

2 Findings of the second reading
================================

A second reading of the plan and the specification raised five more cases.
They are listed below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At fast_cold and a -2 dBm input, the RF swing adds to the DC
       collector-emitter voltage of the input pairs, so the operating-point
       headroom row alone passes a device that peaks above 1.5 V.
     - serious
     - The tails' shared emitter drop is 0.4 V, VB rose by 0.1 V to 2.20 V at
       fast_cold, and the peak over the compression transient up to -2 dBm is
       a row of its own (vce_peak). Measured 1.566 V before the fix and
       1.482 V after it.
     - compression bench, row vce_peak
   * - S2
     - A start-up bench that settles to its own final value passes a bias core
       that never starts.
     - serious
     - Settling is measured against the supply current, the PTAT voltage and the
       reference voltage of a separate operating point, and fails when never
       reached.
     - startup bench, test_dead_start_fails
   * - S3
     - A compensation loop that gives A proportional to T^0.3 keeps the fine
       span inside its limits and the drift at mid control unchanged.
     - serious
     - Project rows gate the drift spreads at VCTRL 1.0 and 1.4 V at 2 dB.
     - drift bench, rows slope_drift_low and slope_drift_high
   * - S4
     - Sixteen control-pair units a side leave 1.3 dB sigma of drift from their
       offset.
     - serious
     - The control pair has 64 unit instances a side.
     - drift_mismatch (stretch), fine_span_mismatch, both over ten samples
   * - S5
     - The tail base-drive loops are never shown stable, although their
       transconductance changes about 1000 to 1 with VCTRL.
     - serious
     - Both loops are opened by double injection in the chain at VCTRL 0.2,
       1.2 and 2.2 V.
     - loop bench, row base_drive_loops

3 Resolution of the second reading
==================================

Each case was checked with the shortest run that shows it. The figures are
from the runs named in the closing section of the datasheet.

- S1 (VCE at rated input): fixed. The compression bench reads the peak VCE of
  every stage-1 npn13G2 over the transient at each level up to -2 dBm, and the
  project row vce_peak gates it at 1.5 V at every corner. It failed at
  fast_cold (1.566 V) until VB was raised; see the design notes.
- S2 (start-up of a dead core): fixed. The start-up bench settles the supply
  current, the PTAT drop and the reference voltage to the values of a separate
  operating point at the full supply, and the extractor fails when a trace
  never reaches its target or the target is zero (test_dead_start_fails).
- S3 (slope against temperature): fixed. Project rows slope_drift_low and
  slope_drift_high gate the drift bench's spreads at VCTRL 1.0 and 1.4 V at
  2 dB at every corner.
- S4 (control-pair offset): fixed in the circuit, with 64 unit instances a
  side. The fine span under mismatch was met once the rest of the gain-law
  core was split into unit instances as well (design notes, section 1.10).
- S5 (base-drive loops): fixed. The loop bench opens both base-drive loops in
  the whole chain at VCTRL 0.2, 1.2 and 2.2 V, and the project row
  base_drive_loops gates the lowest phase margin at 60 degrees.

4 Findings on the first cut
===========================

The first cut of the whole chain was reviewed with its CI run and a set of
trial runs. Each finding is listed in the following table with its fix and
the row, bench or run that covers it. The figures of the rows are those of
the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The fine span under mismatch is set by the control gain A. Every
       npn13G2 instance has 10% sigma of area whatever its Nx, so the single
       XQ1 of the PTAT core, the 8-unit squarer banks and the single-unit
       steering reference pair gave about 2.6 dB sigma, and the nominal span
       of 20.5 dB sat off the window's centre.
     - serious
     - A core of 8 against 64 units at twice the current, 32-unit squarer
       banks, an 8-unit reference pair a side and five RR units, with a
       start-up that feeds the core's diode bank and cascode gate. The
       nominal span is 22.19 dB at tt, and thirty samples gave sigma
       1.21 dB (18.87 to 23.80 dB). The split raised the nominal drift, which
       leaves the stretch row drift_mismatch little margin (design notes
       1.10, 1.12, 1.13).
     - fine_span_mismatch (ten samples at tt), ``make fine30``
   * - C2
     - The squarer's current loop and the VB shunt regulator had no stability
       figure.
     - serious
     - The loop bench opens the squarer loop at the gate of XMPF and the
       clamp at the base of XQS. The clamp of the first supply-following VB
       had a loop gain under one at slow_hot, so VB is now a divider onto a
       clamped node, with a 5 pF dominant pole (design notes 1.9).
     - squarer_loop and bias_loop at every corner, ``make crossings``
   * - C3
     - Two drift samples at 120 C on the fast models and one headroom sample
       at tt found no operating point, with the kit's self-heating NaN.
     - serious
     - The circuit has no second state there. The mixer load's thermal node
       went NaN in the gmin stepping of the self-biased cores, so the load
       runs without self-heating, and the supply-ramp benches start from an
       unpowered chip and load. A fast_hot drift sample of the split core
       then failed on the start-up inverter of the PTAT core, which now
       feeds its diode bank and cascode gate (design notes 1.11, 1.12, 2.6).
     - drift_mismatch (stretch, every sample must give a figure), start-up
       and power benches at the crossings
   * - C4
     - Each compression level ran eight periods from an operating point,
       against a 15 ns settling of the stage coupling.
     - minor
     - The level length is a parameter of the deck (level_ns, 5.2 ns in CI).
       With 60 ns a level, P1dB moved by -0.0004 dB at fast_cold and
       +0.029 dB at slow_hot, and the peak VCE by 0.0 and +0.8 mV, inside
       0.2 dB and 10 mV, so CI keeps 5.2 ns.
     - ``make compression-long`` (design notes 5.4)
   * - C5
     - At minimum gain the starved tail and the low-gain pair passed 1.45 V
       under drive below the 1 dB point (1.482 V at fast_cold, -2 dBm).
     - serious
     - VB follows the supply at about 0.45 V per volt, from a divider onto a
       shunt-clamped node, so that the supply's rise is shared between the
       pairs and the tails (design notes 1.8 and 1.9).
     - vce_peak over the three stages at every corner, ``make vce-samples``,
       ``make vce-sweep``
   * - C6
     - The start-up row could not see the control path, because ISQ is about
       0.5% of the supply current.
     - serious
     - A control probe reads ISQ times RC on the control pair's loads, with
       a least working value of 0.1 V (design notes 2.8).
     - startup row, tests of a dead control path
   * - C7
     - The bench balun's Q was 10 only at 1550 MHz, VB's temperature
       behaviour was stated wrongly, and lv_mos_max read 0 V with no count
       of the MOS scanned.
     - minor
     - Series and parallel loss hold Q at 9.45 to 10.27 over the band. VB is
       now stated as it measures, falling about 0.6 mV/K. The headroom bench
       prints the count of every device kind it scanned.
     - gain and noise benches, ``benches/blocks/balun_inductor_tb.sp``,
       headroom bench

5 Findings on the signed-off chain
==================================

The signed-off chain was reviewed with a fresh CI run, a reading of every
netlist, the drawing, the crossings and the model, a law sweep at three
temperatures, a transistor run with the specification's carriers, and a
timing of ``make chain``. Each finding is listed in the following table with
its fix and what covers it. The CI figures are those of the run named in
the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The model's linearity is not the transistors': each stage's cubic
       comes from its DC transfer, and unmodulated carriers hid 11 dB of
       empty-channel ratio at slow_cold that modulated ones cost.
     - serious
     - The model's carriers are noise-like, with seeded random phases on
       every 2 MHz bin within 16 MHz of each centre. Each stage's
       large-signal terms, a cubic and an envelope term on the rectified
       input with a single pole, are fitted to an RF record of every stage
       in place at minimum gain. The transistor chain was run with the
       model's own carriers and phases at tt and slow_cold, and its
       two-tone IIP3 at -20 dBm a tone at both (design notes 5.11). The
       model reads 0.3 to 3.7 dB under the transistors in the modulated
       ratio and the IIP3, so it is a lower bound there, and within 0.5 dB
       in the unmodulated ratio. Its IIP3 at slow_cold, +7.70 dBm, misses
       the stretch limit where the transistors read +8.03 dBm, and stays
       in the pending list.
     - empty_channel and iip3 in CI, ``make channels`` and ``make
       two-tone`` (design notes 5.11)
   * - D2
     - The noise figure had 0.41 dB of margin at slow_hot and 0.11 dB at a
       crossing, and drawing stages 2 and 3 would load the interstage
       nodes further.
     - serious
     - A budget by device group at slow_hot with all three stages
       extracted showed the termination and stage 1's high-gain pairs at
       three quarters of the noise. Stage 1 was scaled by 5/4 at the same
       current density, which lowered base resistance and raised its gain
       (design notes 5.10). noise_figure reads 6.85 to 7.03 dB at the hot corners (run
       ``ci-4d1fdaf``), 0.97 dB under the limit, and 7.336 dB at worst over
       the crossings, 0.66 dB under (``make crossings`` on commit 36578ba).
     - noise_figure at every CI corner, ``make crossings`` (design notes
       5.1), ``make noise-budget``
   * - D3
     - The temperature law had 0.09 dB of margin under mismatch, and the
       nominal drift rose to 0.63 dB with the unit split of C1.
     - serious
     - One-sigma moves of every device group (design notes 5.9) put the
       mismatch on the control pair and the IPST mirror's diode. The
       control pair has 128 units a side behind a divider of N = 28, and
       RREF's rppd shunt is set at the slow corner (design notes 1.14).
       The nominal drift reads 0.236 to 0.423 dB (run ``ci-4d1fdaf``): the
       aim of 0.4 dB stays missed at the slow corners by 0.023 dB after
       three recorded attempts, because a trim of the tails moves every
       frequency alike and the slow corners' frequency tilt over
       temperature is 0.83 dB. drift_mismatch reads 0.351 to 1.299 dB over
       its ten samples; thirty samples read 0.345 to 1.574 dB, mean
       0.629 dB, sigma 0.275 dB (``make drift30`` on commit 36578ba).
     - drift, drift_mismatch, slope_drift_low, slope_drift_high,
       ``make drift30`` (design notes 4.1)
   * - D4
     - The model predicts no drift, since its temperature terms are VT and
       the PTAT currents.
     - serious
     - The control and stage laws are fitted from sweeps at -20, 27 and
       120 C at every corner and follow quadratics in temperature through
       the three fits, with rh and RE held from the corner's own fit
       (design notes 2.25). The model bench runs the transistor chain at
       VCTRL 1.0, 1.2 and 1.4 V at the same temperatures, and
       model.drift_error_db reads 0.056 dB at tt and 0.137 dB at slow_cold
       (``sim model`` on commit cec218b).
     - model_drift_error at every CI corner, and the datasheet's gain
       against temperature
   * - D5
     - The peak VCE passes 1.5 V above the rated -2 dBm, which a tuner
       meets while its AGC acquires.
     - minor
     - The compression sweep reads the largest input at minimum gain for
       which every npn13G2 stays at or under 1.5 V, and the datasheet gives
       it at each corner. It reads +4, +9, +1, +5 and +3 dBm at tt, slow_hot, fast_cold,
       slow_cold and fast_hot (``make vce-sweep`` on commit 36578ba).
     - ``make vce-sweep`` (design notes 5.3)
   * - D6
     - The wide law folds by a few mdB a step near maximum gain.
     - minor
     - The law bench reads the useful range, where the slope exceeds
       1 dB/V, and the fold beyond it. At -20, 27 and 120 C the range is
       0.25 to 1.65 V, and the fold is 0.021 dB at -20 C, 0.007 dB at
       27 C and none at 120 C (``make law`` on commit 36578ba). Its cause
       is in design notes 1.18. The gain code is to keep its codes inside
       the range.
     - ``make law``, the datasheet's law section
   * - D7
     - ``make chain``, the README's first command, took 9 min 36 s, almost
       all in the law bench's 246 points.
     - minor
     - ``make chain`` runs the law at 27 C in 0.2 V steps and the band
       gain at tt, and ``make law`` the full law at three temperatures.
       On the quiet machine ``make chain`` took 83 s, 65 s of it the law
       bench's 22 points, and ``make law`` 325 s with three jobs (commit
       36578ba).
     - the README's commands
   * - D8
     - A 1 us supply ramp put up to 2.05 V on npn13G2.
     - serious
     - Stronger core start-up kick (design notes 1.23); 21 ns of margin
       remain (4.3).
     - vce_startup, crossings outside CI

6 Findings on the gain-code plan
================================

The plan of the stepped gain code was read against the netlists and the law
bench's record at tt before the code was built. Each finding is listed in
the following table with its fix and what covers it. The figures are those
of run ``ci-f5cd4ed`` unless a row names another.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Equal steps of VCTRL follow the law's S-curve (2.7 dB from a
       straight line over 45.4 dB), and a 6-bit table on an equal-dB DAC
       puts pairs of codes on one level.
     - serious
     - Unequal units, one for each code step, sized for equal steps in dB
       on the law at 27 C, codes 0 to 63 at 0.68 to 1.29 V of VCTRL. The
       units are currents of IREF/160 into an output resistor at the
       control pair's input, so VREF and RR cancel from the law and each
       step turns one unit off (monotonic whatever the mismatch). The
       review's resistor string and tap tree was built first and dropped
       for its cost in every bench (design notes 1.19). The code rows
       read: range 46.44 dB at worst (slow_cold), smallest step 0.693 dB (slow_hot), largest
       0.864 dB (fast_hot), linearity 1.215 dB (fast_hot), drift 0.313 dB (fast_cold).
     - code_range, code_monotonic, code_step, code_linearity, code_drift
       at every corner; the planted missing unit (code_monotonic)
   * - E2
     - A logic supply of 1.32 V breaks the 1.3 V limit of sg13_lv devices,
       and a supply tied to the process corner never meets a low DVDD
       against a high VCC.
     - serious
     - DVDD is 1.2 V ±5% ({dvdd} 1.14 V at the slow corners, 1.26 V at the
       fast ones). The only sg13_lv devices are the DSEL shifter's input
       inverter on DVDD. The flow closes timing with the kit's 1.08 V and
       1.32 V libraries. The shifter bench runs at both ends of DVDD at
       every corner. lv_mos_max reads 1.26 V at the fast corners, shifter failures
       0 at every corner and both ends of DVDD.
     - lv_mos_max, shifters (at dvdd 1.14 and 1.26 V), flow_setup,
       flow_hold
   * - E3
     - Without DVDD the shifters and the mode have no state, and the
       amplifier could come up in code mode at any code.
     - serious
     - A detector in the VCC domain, biased from VCC alone, holds the DSEL
       shifter low until DVDD is valid: its thresholds are 0.82 to 1.01 V
       rising and 0.80 to 0.98 V falling over the five corners
       (``scripts/spice_run.sh benches/blocks/dvdd_detect_tb.sp``). Without DVDD every
       thermometer line is low, which is code 0, and the logic's reset
       leaves code 0 and the VCTRL mode. With DVDD held at 0, ramped
       50 us after VCC and ramped before VCC, the steering input kept its
       VCTRL-mode value within 0.016 VT at worst (fast_cold).
     - dvdd_absent at every corner, shifters
   * - E4
     - A change of mode bypasses the ramp (53 dB at once from VCTRL 2.2 V
       to code 0), and binary lines can pass through a far code while the
       shifters skew.
     - serious
     - DMODE goes through the logic and takes effect once the applied
       code equals the target, and the datasheet gives the handoff at a
       matched gain. The DAC takes one thermometer line a unit, straight
       from flops, so each code step changes one line. The mode switch's
       gates were slowed after a 1.35 dB glitch (design notes 1.22). The
       largest step of the ramp bench over the step from 31 to 32 and both
       changes of mode is 1.04 dB, a change of mode at fast_cold with VCTRL
       at the code's value at tt.
     - ramp_step, ramp_settle, ramp_overshoot at every corner,
       logic_failures (one line a clock, checked every clock)
   * - E5
     - CI time on two cores nears the 120-minute limit, and a DAC of
       several hundred MOS in every chain deck slows every bench.
     - serious
     - An operating point and an ac point of the chain were timed with the
       tap-tree DAC (12.4 s, against 4.3 s before) and with the
       current-unit DAC (7.1 s), and the smaller was built (design notes
       1.19). The budget is not held: run ``ci-77f43b1`` took 51 minutes
       on eight cores, and the same commit pinned to two cores took 158
       minutes. Run ``ci-f7af593`` took 121 minutes pinned to two
       cores, and run ``ci-974f2d8`` 47 minutes on eight. ngspice's KLU
       solver halved the operating point's CPU at tt but lost operating
       points at other corners and cannot run noise analysis, so it was
       withdrawn (design notes 2.22 and 4.2).
     - ``.ci/run`` timed on all cores and pinned to two (open)
