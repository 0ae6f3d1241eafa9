Design review
=============

Before design work the plan was read against the requirements by working concrete cases through it, and a second set of cases was found later by reading the plan and the specification. No simulation was run for either. The table keeps each finding with its failing case, its severity, what was done, and the test or run that covers it now. Figures in it come from the runs that each row names, or from the signoff run of .ci/run named in the datasheet (Sign-off).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - The square-law loads draw a common-mode current at 2 f0, which moves the common mode and gives 12 to 33% second harmonic on each output.
     - high
     - A common-mode loop per integrator drives the bleeders from a differential-difference sense in strong inversion (cm_loop). The first cut in weak inversion gave 20% second harmonic (failure note on the cm_loop second harmonic).
     - Row thd at every corner; the macro bench prints cm2f0_mv; rows cm_lossless_stability and cm_lossy_stability (cm bench), which also prints the loop gain at 2 f0.
   * - With split tails the pair gives 1/(R + 2/gm), and the 1 pF loads add to C, so typical lands at 143 to 147 kHz.
     - medium
     - C1 and C2 are sized with R + 2/gm and the whole node capacitance: two antiparallel halves of cap_cmim, the next stage's gates, the detector and comparator inputs, the 1 pF loads and the wiring that the extraction of each drawn integrator carries.
     - Row freq_typ (macro bench at tt, extracted integrators); fu_khz of the integ bench in each integrator's own configuration; the model bench's fitted transconductance and node capacitance of each integrator (datasheet, Model) and row model_freq.
   * - With R4 = 1.15 R3 the loop starts too slowly or not at all at the nominal tail.
     - high
     - R4 is 75 kOhm against R3 = 45 kOhm. The start-up tail gives 0.36 to 0.88 e-folds a cycle over the corners (growth_per_cycle, macro bench).
     - Row wake_time at every corner; the macro bench prints growth_per_cycle.
   * - The amplitude loop moves the DC current into V1, so a tail step floods or starves the load.
     - high
     - The steered tail feeds the M13, M14 pair or a dummy pair whose drains also land on V1, from one fixed 2.5 uA source. Each dummy device has its own tail (failure note on the dummy pair's shared source).
     - The steer bench sweeps VCTL over 0 to 0.8 V and prints the spread of the lossy load current (datasheet, Block benches). Rows sustained, amp_i, amp_q at slow cover the consequence.
   * - The load current is the difference of two mirrors, and 3% of mirror error is the whole load current.
     - high
     - The common-mode loop holds the common mode at a replica of the load, so the load current is a fixed share. The tails ran 19% above their width ratio, which starved the load in the first run (failure note on the starved load).
     - Macro bench at every corner; load rows with 30 mismatch samples.
   * - The amplitude loop has two integrators and a detector pole: phase margin under 10 degrees, 50 to 85% overshoot, wind-up through the growth.
     - high
     - PI control in agc_ota (3 MOhm and 13.8 pF, zero at 3.8 kHz), full-wave detection of both output pairs, a switched clamp on the loop capacitor, presets while EN is low.
     - Rows agc_stability and wake_amplitude.
   * - The load bench measured another circuit, and the bleeder's conductance sat in both admittances.
     - high
     - The load bench drives each load cell alone at the operating voltages of the whole loop in the same deck, and takes gm_x over gm_d plus the load's own gds.
     - Rows load_lossless, load_lossy and their 30-sample mismatch rows; the planted fault load_cross_wide (cross pair wider than the diode), which must fail load_lossless.
   * - READY has no power-on reset, and 32 cycles may come before the amplitude settles.
     - high
     - BIAS_OK from bias_cgm resets the sequencer with EN, which covers EN high on a fast supply ramp only (case 17). The amplitude loop must settle within the count.
     - Row wake_amplitude at every corner; row logic_reset (rtl/seq_reset_tb.sv starts with EN high and BIAS_OK low while every input is unknown, 0 unknown bits in 100 samples), and row logic_bench, whose cases hold BIAS_OK low at power-up and during the count.
   * - With the largest tail the tail keeps only 88 mV at the trough at slow.
     - high
     - The common mode sits at 0.62 V or above at slow and the steered tail is fixed.
     - The macro bench prints vds_tail_min_mv (259 mV at slow).
   * - 33 macro runs of 5 minutes would take most of the CI time.
     - medium
     - Mismatch of the phase at typical only, noise over the first 100 us, 500 us runs at reltol 5e-4.
     - The datasheet (Benchmark) records the CPU time of one macro run: 4 min 44 s with the extracted integrators, over the 2 minute aim (signoff/pending). The whole .ci/run on a clean clone took 30 min 0 s on 8 cores (2026-12-24), of which the planted faults, run after every row, took 8.4 min.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - Rows required on extracted transistors can pass on schematics alone, since no bench puts the extracted integrators into the loop.
     - high
     - Both integrators are drawn in Magic Tcl (layout/), and the layout key of each in signoff/scopesine.toml makes every bench that instantiates them simulate their extraction.
     - Every macro, agc, load, cm and steer figure at tt, slow and fast; each integrator's own configuration runs DRC, LVS, extraction and its integ bench.
   * - A 5 kHz amplitude loop cannot settle before READY, and an AMP_OK fallback takes more than 500 us.
     - high
     - There is no AMP_OK fallback. The loop capacitor starts discharged, so the tail is at its full start-up value during the growth, and a clamp switched by the OTA's own current balance charges it to about 40 mV under VSTR as the amplitude comes up, so the OTA no longer slews the capacitor from a rail.
     - Row wake_amplitude at every corner: 4.5% (tt), 1.8% (slow), 0.34% (fast) in the macro bench.

Cases 11 to 15
--------------

These are the cases of the review of the revised plan, held against the circuits of this landing. The figures are from the macro bench with the extracted integrators (``signoff sim signoff/scopesine.toml macro --corner tt,slow,fast``, 2026-12-24) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 11: With the plan's raw second-harmonic term and a loop gain of 10 at 2 f0, 1.2 to 3.3% of second harmonic is left at tt.
     - high as written, wrong for the built circuit
     - The load now carries about 12 nA per side, a third of the first cut's, and the bleeders the rest, so the raw term is small. The common-mode ripple at 2 f0 is 0.26, 0.43 and 0.62 mV and THD 0.41, 0.77 and 0.90% at tt, slow and fast. The common-mode loops' gain at 2 f0 stays under the plan's 10 (listed in signoff/pending).
     - Row thd at every corner; cm2f0_mv of the macro bench; the loop gain at 2 f0 of the cm bench.
   * - 12: The M13 pair is overdriven in regulation, and at fast the start-up clamp conducts in regulation, so VDET settles 21.5 mV under VREF.
     - high
     - The clamp tail is switched off by the OTA's current balance once VDET nears VREF (failure note on the clamp in regulation), so nothing feeds the loop capacitor at the operating point: VDET - VREF is -1.1, 0.0 and -5.5 mV, the last the OTA's input offset at fast (-5.8 mV on the ota bench). R3 went from 50 to 45 kOhm and R4 from 104 to 75 kOhm, and the steered tail from 2 to 2.5 uA. VSTR moved down to 0.30 to 0.38 V, so the steering source keeps its drain voltage at slow (failure note on the steering headroom). In a hand run of the lossy integrator alone at the operating point, with VSTR - VCTL set to each corner's regulated value from the macro bench (schematics, a deck not kept in the project), the full start-up tail is 3.1, 3.3 and 1.8 times the regulated tail at tt, slow and fast. The small-signal estimate of the pair's peak signal current, the amplitude over R3 + 2/gm13 at that point, is 0.53, 0.82 and 0.25 of the regulated tail. Slow stays well above half. In weak inversion that share depends only on R3 over R4, so a larger R3 and R4 at a fixed ratio leave it unchanged, and bringing R3 near enough to R4 to halve it at slow would raise the regulated tail by about 1.6 times at every corner and take fast under the 1.5 times start-up margin. THD is 0.44, 0.58 and 0.89%, within the 1% aim at every corner and the 0.5% stretch at tt.
     - Rows amp_i, amp_q, thd, wake_amplitude at every corner; vdet_err_mv, vstr_vctl_mv and vstr_vctl_start_mv of the macro bench.
   * - 13: The lossy integrator's row cannot be met if its figure is the frequency of unity gain.
     - high
     - fu_khz is Gm/(2 pi C), from the pair's short-circuit transconductance and the whole output capacitance, with M13, M14 given no current.
     - integ_lossy configuration, bench integ, on the extraction.
   * - 14: An integrating envelope with the zero at a third of a 15 kHz crossover and the detector pole at five times it overshoots 21 to 32%.
     - medium
     - The zero is at 3.8 kHz and the detector pole at 153, 136 and 171 kHz (detector bench). The crossover of the envelope loop moves with the plant. After the VREF step of the agc bench the envelope reaches 90% of its step within two cycles at tt and one at slow, and only after 160 us at fast; 0.35 over the 10 to 90% rise time gives about 28, 47 and 2.2 kHz, where the first two are bounded by the one-cycle resolution of the envelope (an estimate from the agc bench's waveforms, no row holds it). The zero is then a seventh of the crossover or less at tt and slow, and the detector pole five and three times above it; at fast the loop is overdamped. The placement that the plan asks for holds at no corner in full, because the gain from VCTL to the envelope changes about twentyfold over the corners (listed in signoff/pending). The overshoot is 8.4, 12.0 and 1.4% (``signoff sim signoff/scopesine.toml agc --corner tt,slow,fast``, 2026-12-24).
     - Row agc_stability at every corner (agc bench with peak_det and agc_ota).
   * - 15: If the count waits for an amplitude flag, READY passes 500 us at slow growth rates.
     - medium
     - The count keeps overlapping the growth and no flag gates it. The start-up tail gives 0.65, 0.88 and 0.36 e-folds a cycle at tt, slow and fast, and the amplitude loop settles within the count: EN to READY is 216, 255 and 175 us.
     - Row wake_time at every corner; growth_per_cycle of the macro bench; the corner crossings of the block benches (datasheet).

Case 16
-------

This case came from running the macro bench at more points of the specification's ranges than the three corners, on the extracted integrators. The figures after the fix are from the clean-clone sign-off run named in the datasheet (Sign-off), and from ``make crossings`` for the crossings.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 16: The corners do not bracket the common-mode loops. At ss, 1.08 V, 85 C with bcs passives the loops' gain at 2 f0 falls to 3.4, the common mode ripples by 4.06 mV at 2 f0, THD is 5.41% (limit 2) and the amplitude at READY is 10.75% off (limit 10), while every block bench passes there.
     - high
     - A fourth corner, slow_hot (ss, 1.08 V, 85 C, res, cap and hbt bcs), is in every limits file. An operating point there showed the cause: the outputs sit near 0.6 V, and the cm_loop sense devices (W 1 um, L 10 um) needed so much Vgs that their tails ran in triode, which cut the loop's gain by more than half and left the lossless common mode 60 mV low. The sense devices are now W 2 um, L 4 um, with at least 60 mV of tail headroom at every corner and crossing. The lossless bleeders centre the sense pairs, the lossy loop senses the midpoint of R4, and half of the lossy bleeder current comes from fixed sources so that the gates on VBL stay small (failure note on the sense tails in triode). THD at slow_hot is now 0.52% and the amplitude at READY 0.74% off, after the amplitude OTA gained a return pair for the start-up overshoot (failure note on the overshoot tail).
     - Rows thd, wake_amplitude, cm_lossless_stability and cm_lossy_stability at slow_hot in CI; the macro and the block benches at the four crossings (``make crossings``, outside CI).

Case 17
-------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 17: VDDD under VDD leaves PMOS gated by BIAS_EN partly on, and BIAS_OK trips early on a slow supply ramp.
     - medium
     - The datasheet requires VDDD at VDD, and EN raised once both are in range.
     - No bench runs either case.
