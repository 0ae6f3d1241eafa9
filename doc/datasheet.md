# scopesine datasheet

scopesine gives four sine outputs in quadrature near 160 kHz for the excitation path of an impedance sensor. The loop is a lossless and a lossy integrator built from source-degenerated NMOS pairs on cancelled PMOS loads, after the compact four-phase oscillator of the reference paper ("A compact CMOS realisation of a four-phase quadrature active-RC sinusoidal oscillator with single-resistance-controlled tuning", section 2). An amplitude loop holds the differential peak at 150 mV, a comparator squares OUT0, and a small sequencer raises READY once 32 cycles have been counted after the bias is up. Every figure below is from the schematics in ngspice (no block is drawn yet), and each table names the run that made it.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | analog supply, 1.08 to 1.32 V |
| VDDD | supply | logic supply, same range |
| VSS | ground | |
| EN | input | enable, active high, VDDD domain |
| VREF | input | amplitude reference, 0.251 V at every corner, driven through 10 kOhm in every bench |
| OUT0, OUT90, OUT180, OUT270 | output | sine outputs, each lagging the one before by 90 degrees, up to 1 pF each |
| SQ | output | square wave of OUT0 against OUT180, low in power-down |
| READY | output | high once 32 SQ cycles have been counted after EN and BIAS_OK |

## How it works

The lossless integrator (integ_lossless) turns the lossy integrator's output V1 (OUT0, OUT180) into a current through M1, M2 with R1 = 50 kOhm between their split tails, and integrates it on C1 across V2 (OUT90, OUT270). Its transconductance is 1/(R1 + 2/gm), with gm near 10/R1 from 8 units of the bias current. The lossy integrator (integ_lossy) does the same from V2 back onto C2 across V1, with R4 = 104 kOhm across C2 as its loss and the cross-coupled pair M13, M14 with R3 = 50 kOhm as a negative conductance 1/(R3 + 2/gm13). So the loop runs at

    f0 = 1 / (2 pi sqrt(C1' C2' (R1 + 2/gm1) (R2 + 2/gm9)))

where C1' and C2' are the whole node capacitances: 14.5 pF of MIM in two antiparallel halves, the gates of the next stage, the detector and comparator inputs and the 1 pF output loads. The constant-gm bias (bias_cgm) runs its core in weak inversion, so 2/gm follows R over the corners.

Each integrator's load (load_xc) is a pair of diode-connected PMOS, W 2 um, L 20 um, cancelled by a cross-coupled pair of 0.8 of their width. PMOS bleeders carry nearly all of the tail current, and the load runs at about 36 nA per side, so its net conductance stays near 0.1 uS. The common-mode loop (cm_loop) compares the outputs' common mode with a replica of the load diode fed from a quarter unit and drives the bleeders' gate. The load current is then a fixed share of the node current. The sense is a differential-difference pair in strong inversion, which keeps the 75 mV swing on each output out of the common mode.

The conductance left at V2 (about 1.7 uS a node, mostly the output conductance of M1, M2 and the bleeders) would make V2 lag V1 by less than 90 degrees. We cancel it with a lag in front of M1, M2: 27 kOhm in series with each gate and 0.94 pF between the gates. Both the error and the lag follow R times C, so the cancellation holds over the corners.

The amplitude loop steers a fixed 2 uA between the M13, M14 tails (4 times) and a dummy pair (8 times) whose gates sit on the common mode and whose drains land on V1, so the DC current into V1 does not move with the control. The peak detector (peak_det) rectifies all four outputs onto one node and compares it with a replica follower on the common mode, giving VDET = 5 (X - Y). The five-transistor OTA (agc_ota) compares VDET with VREF and drives its output current into 1.49 MOhm in series with 19.6 pF (zero at 5.4 kHz). While EN is low the loop capacitor is discharged, and at wake-up a clamp holds it near VSTR - n Vt ln 256, past the full start-up tail, so the OTA does not wind up while the amplitude grows.

The comparator (comp_sq) squares OUT0 against OUT180 with about 6 mV of hysteresis. The sequencer (rtl/seq.sv) is reset by EN low or BIAS_OK low, releases a two-stage synchroniser on SQ, and raises READY on the 32nd counted edge. In the macro benches it runs from its RTL in Icarus through ngspice's d_cosim, with bridges that have 20 ns edges.

## Power-down

Every branch has a series switch with a short channel, and the mirror gates are pulled to their rails while EN is low. SQ is held low.

## Figures

All figures in this section come from the `signoff run signoff/scopesine.toml` of `.ci/run` on a clean clone (2026-12-23), except where a paragraph names another run. They are simulated on the schematics with the kit's models at each corner. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, res and cap wcs) and fast (ff, 1.32 V, 85 C, res and cap bcs).

![outputs at tt](outputs_tt.png)

The plot shows the four outputs of the macro bench at tt: EN rises at 10 us, the bias is up a few us later, the amplitude grows from the injected noise, overshoots once and settles, and READY rises at 233 us. Below, the last two cycles show each output lagging the one before by 90 degrees.

### Macro bench

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| frequency (kHz) | 160.95 | 136.95 | 191.81 | 150 to 170 at tt, 110 to 220 |
| amplitude OUT0 - OUT180 (mV) | 151.7 | 167.7 | 121.5 | 120 to 180 |
| amplitude OUT90 - OUT270 (mV) | 156.7 | 173.1 | 125.4 | 120 to 180 |
| THD, worst output (%) | 0.54 | 1.05 | 0.49 | 2 (0.5 stretch at tt) |
| quadrature phase error (deg) | 0.76 | 0.22 | 2.79 | 3 |
| sustain ratio | 1.0003 | 0.9995 | 0.9996 | 0.98 to 1.02 |
| EN to READY (us) | 223.0 | 263.1 | 196.6 | 500 |
| amplitude error at READY (%) | 0.56 | 2.36 | 11.23 | 10 |
| power, both supplies (uW) | 104.9 | 60.8 | 164.1 | 110 at tt |
| growth at the start-up tail (e-folds a cycle) | 0.80 | 0.97 | 0.39 | |
| common-mode ripple at 2 f0 (mV) | 0.42 | 0.82 | 0.27 | |
| smallest tail drain-source voltage (mV) | 435 | 225 | 645 | |

Over 10 mismatch samples at tt the phase error lies between 0.72 and 0.89 degrees and the frequency between 160.1 and 161.7 kHz. The amplitude spreads from 107 to 185 mV (OUT0 - OUT180, sigma 22 mV), mostly from the offsets of the detector and the OTA. No row holds the amplitude under mismatch, and the spread is listed in signoff/pending. The power is that of VDD alone, because the sequencer runs in d_cosim and draws no current there. Its 8 flops clocked at 160 kHz are estimated well under 0.1 uW.

### Block benches

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| power-down VDD current (uA) | | | 0.152 | 1 at fast |
| load ratio gm_x/(gm_d + gds), lossless | 0.815 | 0.814 | 0.816 | 0.9 |
| load ratio gm_x/(gm_d + gds), lossy | 0.815 | 0.814 | 0.816 | 0.9 |
| gm_x/gm_d from the operating point, lossless | 0.817 | 0.815 | 0.819 | |
| gm_x/gm_d from the operating point, lossy | 0.817 | 0.815 | 0.819 | |
| common-mode loop phase margin, lossless (deg) | 68.3 | 67.0 | 71.3 | 45 |
| common-mode loop phase margin, lossy (deg) | 50.4 | 48.4 | 54.3 | 45 |
| common-mode loop unity gain, lossless and lossy (MHz) | 3.2, 4.2 | 3.2, 4.0 | 3.2, 4.2 | |
| common-mode loop gain at 2 f0, lossless and lossy | 9.2, 9.7 | 8.8, 9.6 | 8.2, 8.5 | |
| bias start-up on a 10 us ramp (us) | 7.6 | 8.3 | 7.3 | 20 |
| bias unit current (uA) | 1.00 | 0.66 | 1.43 | |
| amplitude overshoot after a 10% VREF step (%) | 16.8 | 10.5 | 4.5 | 20 |

Over 30 mismatch samples at each corner the load ratios stay between 0.806 and 0.832. The common-mode loop gain at 2 f0 falls a little short of the 10 that the plan asked for, and the THD is still 1.05% or less.

The steer bench sweeps VCTL over 0 to 0.8 V with the OTA taken out, and the current of a copy of the lossy load at the outputs' voltages moves by 11% (tt), 30% (slow) and 12% (fast) of its mean, with the common mode moving by 6 to 10 mV (`signoff sim signoff/scopesine.toml steer --corner tt,slow,fast`, 2026-12-23).

## Blocks

Currents of the loop cells are estimated from their branch currents at tt; bias_cgm, peak_det, agc_ota and comp_sq were measured on their own benches.

| Block | Current at tt | Notes |
|---|---|---|
| bias_cgm | 6.5 uA | unit 1.0 uA at tt, 0.66 uA at slow, 1.43 uA at fast (PTAT over R) |
| integ_lossless | about 23 uA | tails run 19% above their width ratio at their Vds |
| integ_lossy | about 45 uA | |
| peak_det | 2.3 to 2.7 uA | |
| agc_ota | about 1.3 uA | |
| comp_sq | 2.5 uA | |

The load bench drives each load cell alone at the voltages of the whole loop in the same deck, and gives gm_x over gm_d plus the load's own gds. Its figures are in the table of block benches above.

## Benchmark

One macro run at tt takes 1 min 31 s of one core (AMD EPYC), with 21990 accepted time points and 87271 transient iterations. It was run alone by hand from the deck that signoff wrote, with `rusage` added. With reltol at 1e-4 the same run took 2 min 12 s (29393 points), and every figure at tt moved by less than 0.1% between the two, so the macro and agc benches run at 5e-4. The whole `.ci/run` takes about 8 minutes on 8 cores.
