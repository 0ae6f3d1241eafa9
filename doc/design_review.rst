Design review
=============

Before design work the plan was read against the requirements by working concrete cases through it, and a second set of cases was found later by reading the plan and the specification. No simulation was run for either. The table keeps each finding with its failing case, its severity, what was done, and the test or run that covers it now. Figures in it come from the signoff run of .ci/run named in the datasheet (Figures).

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
     - C1 and C2 are sized with R + 2/gm and the whole node capacitance (7.3 pF halves of cap_cmim).
     - Row freq_typ (macro bench at tt). The model's fitted integrator gain is not built yet (pending).
   * - With R4 = 1.15 R3 the loop starts too slowly or not at all at the nominal tail.
     - high
     - R4 is 104 kOhm against R3 = 50 kOhm. The start-up tail gives 0.39 to 0.97 e-folds a cycle over the corners.
     - Row wake_time at every corner; the macro bench prints growth_per_cycle.
   * - The amplitude loop moves the DC current into V1, so a tail step floods or starves the load.
     - high
     - The steered tail feeds the M13, M14 pair or a dummy pair whose drains also land on V1, from one fixed 2 uA source.
     - The steer bench sweeps VCTL over 0 to 0.8 V and prints the spread of the lossy load current: 11% (tt), 30% (slow), 12% (fast). Rows sustained, amp_i, amp_q at slow cover the consequence.
   * - The load current is the difference of two mirrors, and 3% of mirror error is the whole load current.
     - high
     - The common-mode loop holds the common mode at a replica of the load, so the load current is a fixed share. The tails ran 19% above their width ratio, which starved the load in the first run (failure note on the starved load).
     - Macro bench at every corner; load rows with 30 mismatch samples.
   * - The amplitude loop has two integrators and a detector pole: phase margin under 10 degrees, 50 to 85% overshoot, wind-up through the growth.
     - high
     - PI control in agc_ota (zero at 5.4 kHz), full-wave detection of all four outputs, a clamp on the loop capacitor, preset while EN is low.
     - Rows agc_stability and wake_amplitude.
   * - The load bench measured another circuit, and the bleeder's conductance sat in both admittances.
     - high
     - The load bench drives each load cell alone at the operating voltages of the whole loop in the same deck, and takes gm_x over gm_d plus the load's own gds.
     - Rows load_lossless, load_lossy and their 30-sample mismatch rows. The planted fault (cross pair wider than the diode) is not built yet (pending).
   * - READY has no power-on reset, and 32 cycles may come before the amplitude settles.
     - high
     - BIAS_OK from bias_cgm resets the sequencer with EN. The amplitude loop must settle within the count.
     - Row wake_amplitude at every corner. The logic reset test with EN high during the supply ramp is not built yet (pending).
   * - With the largest tail the tail keeps only 88 mV at the trough at slow.
     - high
     - The common mode sits at 0.62 V or above at slow and the steered tail is fixed.
     - The macro bench prints vds_tail_min_mv (225 mV at slow).
   * - 33 macro runs of 5 minutes would take most of the CI time.
     - medium
     - Mismatch of the phase at typical only, noise over the first 100 us, 500 us runs at reltol 5e-4.
     - The datasheet (Benchmark) records the CPU time of one macro run against the 2 minute aim. The whole .ci/run takes about 8 minutes on 8 cores.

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
     - Not built yet. Both integrators get drawn, and the macro bench will then run with their extractions through the layout key of the configuration.
     - Listed in signoff/pending until the layouts exist.
   * - A 5 kHz amplitude loop cannot settle before READY, and an AMP_OK fallback takes more than 500 us.
     - high
     - The loop was designed for a crossover near 15 kHz with the zero well below it and the detector pole above it. There is no AMP_OK fallback. The OTA's slew is the remaining limit at slow.
     - Row wake_amplitude at every corner.
