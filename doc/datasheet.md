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

where C1' and C2' are the whole node capacitances: 14.6 pF of MIM in two antiparallel halves, the gates of the next stage, the detector and comparator inputs and the 1 pF output loads. The constant-gm bias (bias_cgm) runs its core in weak inversion, so 2/gm follows R over the corners.

Each integrator's load (load_xc) is a pair of diode-connected PMOS, W 2 um, L 20 um, cancelled by a cross-coupled pair of 0.8 of their width. PMOS bleeders carry nearly all of the tail current, and the load runs at about 36 nA per side, so its net conductance stays near 0.1 uS. The common-mode loop (cm_loop) compares the outputs' common mode with a replica of the load diode fed from a quarter unit and drives the bleeders' gate. The load current is then a fixed share of the node current. The sense is a differential-difference pair in strong inversion, which keeps the 75 mV swing on each output out of the common mode.

The conductance left at V2 (about 1.7 uS a node, mostly the output conductance of M1, M2 and the bleeders) would make V2 lag V1 by less than 90 degrees. We cancel it with a lag in front of M1, M2: 27 kOhm in series with each gate and 0.94 pF between the gates. Both the error and the lag follow R times C, so the cancellation holds over the corners.

The amplitude loop steers a fixed 2 uA between the M13, M14 tails (4 times) and a dummy pair (8 times) whose gates sit on the common mode and whose drains land on V1, so the DC current into V1 does not move with the control. The peak detector (peak_det) rectifies all four outputs onto one node and compares it with a replica follower on the common mode, giving VDET = 5 (X - Y). The five-transistor OTA (agc_ota) compares VDET with VREF and drives its output current into 1.49 MOhm in series with 19.6 pF (zero at 5.4 kHz). While EN is low the loop capacitor is discharged, and at wake-up a clamp holds it near VSTR - n Vt ln 256, past the full start-up tail, so the OTA does not wind up while the amplitude grows.

The comparator (comp_sq) squares OUT0 against OUT180 with about 6 mV of hysteresis. The sequencer (rtl/seq.sv) is reset by EN low or BIAS_OK low, releases a two-stage synchroniser on SQ, and raises READY on the 32nd counted edge. In the macro benches it runs from its RTL in Icarus through ngspice's d_cosim, with bridges that have 20 ns edges.

## Power-down

Every branch has a series switch with a short channel, and the mirror gates are pulled to their rails while EN is low. SQ is held low.

## Figures

FIGURES_TABLE

## Blocks

| Block | Current at tt | Notes |
|---|---|---|
| bias_cgm | 6.5 uA | unit 1.0 uA at tt, 0.66 uA at slow, 1.43 uA at fast (PTAT over R) |
| integ_lossless | about 23 uA | tails run 19% above their width ratio at their Vds |
| integ_lossy | about 45 uA | |
| peak_det | 2.3 to 2.7 uA | |
| agc_ota | about 1.3 uA | |
| comp_sq | 2.5 uA | |

The cancelled loads: the load bench drives each load cell alone at the voltages of the whole loop in the same deck, and gives gm_x over gm_d plus the load's own gds. LOAD_TEXT

## Benchmark

BENCHMARK_TEXT
