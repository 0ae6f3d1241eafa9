# scopesine datasheet

scopesine gives four sine outputs in quadrature near 160 kHz for the excitation path of an impedance sensor, on IHP SG13G2 with sg13_lv devices. The loop is a lossless and a lossy integrator built from source-degenerated NMOS pairs on cancelled PMOS loads, after the compact four-phase oscillator of the reference paper ("A compact CMOS realisation of a four-phase quadrature active-RC sinusoidal oscillator with single-resistance-controlled tuning", section 2). An amplitude loop holds the differential peak at 150 mV, a comparator squares OUT0, and a small sequencer raises READY once 32 cycles have been counted after the bias is up.

Both integrators are drawn in Magic (layout/), and every bench that instantiates them simulates their extraction. The bias cell, detector, amplitude OTA and comparator are simulated from their schematics. A Verilog-A model of the loop, fitted at each corner from block simulations of the same circuits, carries the long spectrum. Each table says whether a figure comes from the extracted layout, the schematics or the model, and names the run that made it.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | analog supply, 1.08 to 1.32 V |
| VDDD | supply | logic supply, tied to VDD |
| VSS | ground | |
| EN | input | enable, active high, VDDD domain; raised only once VDD and VDDD are within their range |
| VREF | input | amplitude reference, 0.251 V at every corner, driven through 10 kOhm in every bench |
| OUT0, OUT90, OUT180, OUT270 | output | sine outputs, each lagging the one before by 90 degrees, up to 1 pF each |
| SQ | output | square wave of OUT0 against OUT180, low in power-down |
| READY | output | high once 32 SQ cycles have been counted after EN and BIAS_OK |

## Operating conditions

| Condition | Range |
|---|---|
| VDD, VDDD | 1.08 to 1.32 V, VDDD at the voltage of VDD |
| temperature | -40 to 85 C |
| load on each output | 1 pF |
| VREF | 0.251 V, for 150 mV differential peak |

BIAS_EN reaches the analog blocks without a level shift, so VDDD must not sit under VDD. With VDD at 1.32 V and VDDD at 1.08 V (fast devices, 85 C) the amplitude loop does not regulate, and the amplitude and THD rows fail.

The corners of the specification are tt (1.2 V, 27 C, typical devices and passives), slow (ss, 1.08 V, -40 C, resistors and capacitors wcs), fast (ff, 1.32 V, 85 C, resistors and capacitors bcs) and slow_hot (ss, 1.08 V, 85 C, resistors and capacitors bcs). slow_hot is where the common-mode loops have the least headroom, and the macro also runs at four crossings of the ranges outside CI (Corner crossings). Mismatch runs use the kit's statistical models with fixed seeds.

## How it works

```
            IB_LL                       IB_LY
  +------------------+   V2 (OUT90/270) +------------------+
  | integ_lossless   |----------------->| integ_lossy      |
  | M1,M2 + R1, C1   |                  | M9,M10 + R2, C2  |
  | load_xc, cm_loop |<-----------------| M13,M14 + R3, R4 |
  +------------------+   V1 (OUT0/180)  | dummy, steering  |
           ^                  |         +------------------+
           |                  |            ^ VCTL     | VSTR
  +--------+-------+     +----v-----+   +--+------+   |
  | bias_cgm       |     | peak_det |-->| agc_ota |<--+-- VREF
  | constant gm    |     +----------+   +---------+
  +--+---------+---+     +----------+
     | BIAS_OK |  EN     | comp_sq  |-- SQ --> seq (RTL) --> READY
     +---------+---------+----------+
```

The lossless integrator (integ_lossless) turns the lossy integrator's output V1 (OUT0, OUT180) into a current through M1, M2 with R1 = 50 kOhm between their split tails, and integrates it on C1 across V2 (OUT90, OUT270). Its transconductance is 1/(R1 + 2/gm), with each tail at 6 units of the bias current. The lossy integrator (integ_lossy) does the same from V2 back onto C2 across V1, with R4 = 75 kOhm across C2 as its loss and the cross-coupled pair M13, M14 with R3 = 45 kOhm between their tails as a negative conductance 1/(R3 + 2/gm13). So the loop runs at

    f0 = 1 / (2 pi sqrt(C1' C2' (R1 + 2/gm1) (R2 + 2/gm9)))

where C1' and C2' are the whole node capacitances: two antiparallel halves of cap_cmim, the gates of the next stage, the detector and comparator inputs, the wiring of the layout and the 1 pF output loads, 13.7 to 16.5 pF over the corners. The constant-gm bias (bias_cgm) runs its core in weak inversion, so 2/gm follows R over the corners. C1 is a little larger than C2 because V1 carries more of the fixed loads, which keeps the two amplitudes within 1% of each other.

Each integrator's load (load_xc) is a pair of diode-connected PMOS, W 1 um, L 30 um, cancelled by a cross-coupled pair of 0.8 of their width. PMOS bleeders carry nearly all of the tail current, and the load runs at about 12 nA per side. In weak inversion each side draws a 2 f0 current about as large as its DC current, so the small share keeps the second harmonic down. The common-mode loop (cm_loop) compares the common mode with a replica of the load diode and drives the bleeders' gate VBL, so the load current stays a fixed share of the node current. Its sense is a differential-difference pair of two NMOS pairs, W 2 um, L 4 um, each on a 2 unit tail. That size keeps the tails in saturation with at least 60 mV to spare at ss, 1.08 V, 85 C, where the outputs sit near 0.64 V. The lossless loop senses OUT90 and OUT270 directly, and its bleeders are 6.5/2 of the loop's output diode, which puts each sense pair within 1% of balance at every corner. That balance matters because the pairs' gain falls over the 75 mV swing, and a pair off balance turns the swing into 2 f0 current. The lossy loop senses VCM, the midpoint of R4, so its pairs see no swing. Half of its bleeder current comes from fixed sources on PB (MXF3, MXF4) and half from MX3, MX4 under VBL, which keeps the gates on VBL small enough for 62 degrees of phase margin (failure note on the sense tails in triode).

The pairs M1, M2 and M9, M10 are L 4 um, which lowers the drain conductance at V1 and V2. The conductance left at V2 would make V2 lag V1 by less than 90 degrees. A lag in front of M1, M2 cancels most of it: 27 kOhm in series with each gate and a capacitor between the gates. The lag follows R times C, while the error grows with temperature, so the lag is set to centre the error between slow and fast.

The amplitude loop steers a fixed 2.5 uA between the M13, M14 tails and a dummy pair, each mirrored four times. The dummy's gates sit on the common mode and its drains land on V1, so the DC current into V1 does not move with the control. Each dummy device has its own tail. VCTL drives one side of the PMOS steering pair and VSTR, the VGS of a diode at about 0.3 to 0.38 V, the other, which leaves the steering source its drain voltage at 1.08 V. The regulated tail is 0.32, 0.30 and 0.55 of the full tail at tt, slow and fast, so the start-up tail is at least 1.5 times the regulated one at every corner (a hand run of the lossy integrator at each corner's regulated VCTL, schematics; design review, case 12).

The peak detector (peak_det) converts each output pair into a current with two flipped voltage followers and 2.5 MOhm between their sources. A copy of each follower's sink is steered by the sign of its pair, the larger to a node P and the smaller to a node N; the sign comes from a differential pair with cross-coupled loads, whose currents set the steering lines through stacked diodes, so no edge is sharper than the signal. P - N is twice the rectified current of both pairs, and it is mirrored into 0.75 of a V-I resistor and 0.18 pF. VDET is therefore proportional to the amplitude, 0.251 V at 150 mV, set by a resistor ratio and not by the bias current or the common mode, with a pole near 150 kHz. The amplitude OTA (agc_ota) has a PMOS input pair on a 40 nA tail (0.1 uS) and drives 3 MOhm in series with 13.8 pF, a PI controller with its zero at 3.8 kHz. At wake-up the loop capacitor starts discharged, which gives the full start-up tail, and a clamp charges it to about 40 mV under VSTR as the amplitude comes up. A comparator on the OTA's VDET-side current switches the clamp's tail, so the clamp runs only while VDET is well below VREF and is fully off in regulation.

The comparator (comp_sq) squares OUT0 against OUT180 with 4 to 7 mV of hysteresis over the corners. The sequencer (rtl/seq.sv) is reset by EN low or BIAS_OK low, releases a two-stage synchroniser on SQ, and raises READY on the 32nd counted edge. In the macro benches it runs from its RTL in Icarus through ngspice's d_cosim, with bridges that have 20 ns edges.

## Power-down

Every branch has a series switch with a short channel, and the mirror gates are pulled to their rails while EN is low. SQ is held low. The VDD current with EN low is 0.007 uA at tt and 0.209 uA at fast (pd bench, extracted integrators).

## Figures

The tables of this section come from the sign-off run of `.ci/run` on a clean clone (Sign-off, below) where it holds the figure, and otherwise from the `signoff sim` command that each table names, on the same circuits. Figures of benches with an integrator in them are simulated on the extracted layouts of integ_lossless and integ_lossy (the layout keys of signoff/scopesine.toml) and the schematics of the other cells; the detector, comparator and bias benches have no drawn cell in them, and the corner crossings run every block from its schematic.

![outputs at tt](outputs_tt.png)

The plot shows the four outputs of the macro bench at tt with the extracted integrators, drawn by analysis/plot_outputs.py as `make plot` does: EN rises at 10 us, the bias is up a few us later, the amplitude grows from the injected noise, overshoots once and settles, and READY rises at 226 us, 216 us after EN. Below, the last two cycles show each output lagging the one before by 90 degrees.

### Specification table

Every row of the specification and the project's own rows, with the figure at each corner where the row holds it. The figures are those of the clean-clone `.ci/run` (Sign-off, below); `signoff sim signoff/scopesine.toml BENCH --corner tt,slow,fast,slow_hot` gives the same. Extracted means a bench with the extracted integrators and the schematics of the other cells. Rows with samples give the range of the samples.

| Row | Figure | tt | slow | fast | slow_hot | Limit | Source |
|---|---|---|---|---|---|---|---|
| freq_typ | frequency (kHz) | 160.16 | | | | 150 to 170 | extracted |
| freq_corners | frequency (kHz) | 160.16 | 135.76 | 190.91 | 185.53 | 110 to 220 | extracted |
| sustained | sustain ratio | 0.9999 | 0.9996 | 0.9978 | 1.0002 | 0.98 to 1.02 | extracted |
| amp_i | OUT0 - OUT180 peak (mV) | 148.3 | 148.8 | 146.0 | 151.4 | 120 to 180 | extracted |
| amp_q | OUT90 - OUT270 peak (mV) | 147.6 | 147.8 | 146.0 | 150.7 | 120 to 180 | extracted |
| amp_i_mismatch, amp_q_mismatch (project's) | both peaks, 10 samples (mV) | 142.1 to 150.9 | | | | 120 to 180 | extracted |
| thd | THD, worst output (%) | 0.21 | 0.48 | 0.69 | 0.52 | 2 | extracted |
| thd_stretch | THD, worst output (%) | 0.21 | | | | 0.5, stretch | extracted |
| phase | quadrature phase error (deg) | 0.38 | 0.95 | 0.91 | 0.17 | 3 | extracted |
| phase_mismatch | phase error, 10 samples (deg) | 0.47 | | | | 3 | extracted |
| wake_time | EN to READY (us) | 217.4 | 256.5 | 182.6 | 182.7 | 500 | extracted |
| wake_amplitude | amplitude error at READY (%) | 0.49 | 0.39 | 8.06 | 0.74 | 10 | extracted |
| power_run | running power (uW) | 104.9 | | | | 110 | extracted |
| idd_off | power-down VDD current (uA) | | | 0.251 | | 1 | extracted |
| load_lossless | gm_x / (gm_d + gds) | 0.820 | 0.815 | 0.823 | 0.814 | 0.9 | extracted |
| load_lossy | gm_x / (gm_d + gds) | 0.820 | 0.815 | 0.822 | 0.813 | 0.9 | extracted |
| load_lossless_mismatch, load_lossy_mismatch | the same, 30 samples a corner | 0.797 to 0.836 over all | | | | 0.9 | extracted |
| cm_lossless_stability | phase margin (deg) | 71.5 | 71.3 | 73.5 | 73.6 | 45 | extracted |
| cm_lossy_stability | phase margin (deg) | 63.3 | 62.3 | 67.4 | 65.4 | 45 | extracted |
| bias_startup | bias start-up on a 10 us ramp (us) | 7.6 | 8.3 | 7.3 | 8.1 | 20 | schematic |
| agc_stability | overshoot after a 10% VREF step (%) | 8.3 | 12.6 | 1.6 | 0.7 | 20 | extracted |
| model_freq | model frequency against the transistors (%) | 0.52 | 0.85 | 0.76 | 0.66 | 3 | model, fitted to extracted |
| model_sfdr | SFDR over 1000 cycles (dBc) | 53.9 | 46.4 | 47.9 | 51.3 | 45, stretch | model |
| logic_bench | failed checks of the sequencer testbench | 0 | | | | 0 | RTL |
| logic_reset | unknown output bits after reset | 0 | | | | 0 | RTL |
| flow_route | violations after detailed routing | 0 | | | | 0 | flow |
| flow_setup | worst setup slack, slow and fast (ns) | 599.5 | | | | 0 | flow |
| flow_hold | worst hold slack, slow and fast (ns) | 0.128 | | | | 0 | flow |

The logic and flow rows are held at one corner because RTL simulation has no process corner and the flow script times its own slow and fast corners (Sequencer, below). At fast the running power is 163.5 uW; the specification sets its limit at typical only.

![spectrum of OUT0 at tt](spectrum_tt.png)

The spectrum of OUT0 over the last 32 cycles of the macro bench at tt (extracted integrators, `make plot`, drawn by analysis/plot_datasheet.py) shows the second harmonic of the common-mode ripple and the third harmonic of the M13, M14 pair as the largest spurs.

Figures that no row holds, from the same run:

| Figure | tt | slow | fast | slow_hot |
|---|---|---|---|---|
| growth at the start-up tail (e-folds a cycle) | 0.71 | 0.96 | 0.38 | 0.55 |
| VSTR - VCTL during the growth (mV) | 220 | 298 | 157 | 255 |
| VSTR - VCTL in regulation (mV) | -72 | -54 | -28 | -36 |
| VDET - VREF in regulation (mV) | -2.3 | -0.8 | -6.0 | -1.9 |
| common-mode ripple at 2 f0 (mV) | 0.13 | 0.17 | 0.49 | 0.39 |
| smallest tail drain-source voltage (mV) | 450 | 252 | 635 | 317 |
| running power (uW) | 104.9 | 61.9 | 163.5 | 106.5 |

The power is that of VDD alone, because the sequencer runs in d_cosim and draws no current there. Its 8 flops clocked at up to 190 kHz are estimated well under 0.1 uW.

### Mismatch

Ten fixed-seed mismatch samples at each corner, extracted integrators (`make mismatch`, which runs `signoff sim signoff/scopesine.toml macro --corner tt,slow,fast,slow_hot`, on the final circuits; the rows amp_i_mismatch, amp_q_mismatch and phase_mismatch hold the samples at tt in CI). One sample at slow (sample 9) and one at slow_hot stopped with 'timestep too small' near 61 us under the faster solver settings, so those corners give nine samples (listed in signoff/pending).

| Figure, least to greatest (sigma) | tt | slow | fast | slow_hot |
|---|---|---|---|---|
| amplitude OUT0 - OUT180 (mV) | 143.0 to 150.9 (2.7) | 142.2 to 151.8 (3.5) | 141.0 to 149.1 (2.5) | 144.8 to 155.9 (3.8) |
| amplitude OUT90 - OUT270 (mV) | 142.1 to 149.7 (2.6) | 140.9 to 150.1 (3.2) | 140.7 to 148.6 (2.5) | 144.1 to 154.7 (3.6) |
| quadrature phase error (deg) | 0.38 to 0.47 | 0.96 to 1.08 | 0.80 to 0.98 | 0.18 to 0.25 |
| frequency (kHz) | 159.1 to 161.0 | 134.3 to 137.0 | 190.0 to 191.4 | 184.4 to 185.8 |
| THD, worst output (%) | 0.25 to 0.53 | 0.51 to 1.10 | 0.60 to 0.96 | 0.32 to 0.77 |
| amplitude error at READY (%) | 0.5 to 1.7 | 0.1 to 1.7 | 6.1 to 11.5 | 0.7 to 12.8 |
| power (uW) | 101.0 to 110.1 | 58.8 to 66.1 | 159.0 to 169.6 | 103.6 to 108.4 |

Under mismatch the amplitude at READY passes the 10% of the wake_amplitude row in one sample at fast (11.5%) and one at slow_hot (12.8%), where the start-up overshoot is too small to start the OTA's return pair and decays with the loop's own time constant. The specification holds that row at the corners and not over mismatch, and these samples are listed in signoff/pending. THD passes the 1% aim in one sample at slow (1.10%), and one sample at tt draws 110.1 uW against the 110 uW of the power row at typical, which the row holds at the nominal corner only.

The amplitude spread comes mostly from the offsets of the OTA and of the detector's V-I followers. On the detector bench with 10 fixed-seed samples at tt (150 mV in, bias cell, a working configuration with the same peak_det netlist) VDET spreads from 242 to 257 mV, a set point of 147 to 155 mV, and the peak-to-peak ripple of VDET grows from 16 mV to 25 to 63 mV, because an offset in a V-I pair leaves a part at f0. The growth rate is left out of the samples: their offsets start the loop from a few mV, so the envelope passes from 1 mV to a fifth of its final value in fewer than the three cycles that the fit needs.

### Wake-up

![wake-up envelope at each corner](wakeup_corners.png)

The envelope of OUT0 - OUT180 at each corner, from the macro bench with the extracted integrators (`make plot`), grows from the injected noise by about 9 e-folds, overshoots once and settles before READY (dotted).

READY rises 217 us after EN at tt, 256 us at slow, 183 us at fast and 183 us at slow_hot, 32 SQ cycles after BIAS_OK (macro bench, extracted integrators, clean-clone CI run). On the bias bench, with EN tied to a supply that ramps over 10 us, BIAS_OK rises at 5.8, 7.3 and 5.0 us at tt, slow and fast and the unit current is within 5% of its final value from 7.6, 8.3 and 7.3 us, 8.1 us at slow_hot (schematic). While the amplitude grows, the loop capacitor is discharged and the steering gives M13, M14 the full start-up tail. As VDET nears VREF the clamp brings VCTL to about 40 mV under VSTR and lets go, and the PI loop takes over. If the envelope has overshot so far that VDET is 40 to 55 mV over VREF, a comparator in the OTA starts a return pair that drives the loop capacitor with about 80 nA more for up to 40 us, so the envelope comes down in a few cycles (failure note on the overshoot tail). At READY the envelope is within 0.49, 0.39, 8.1 and 0.74% of its final value at tt, slow, fast and slow_hot. At fast the overshoot is only about 16%, too small to start the return pair, and it decays with the loop's own time constant (listed in signoff/pending against the 5% aim). The amplitude loop overshoots by 8.3, 12.6, 1.6 and 0.7% after a 10% step of VREF (agc bench in the same run, limit 20%).

EN must rise after VDD and VDDD are within their range, for example from the chip's power-on reset. With EN tied to VDDD while the supplies ramp over 1 ms, READY rises before the supplies are in range and the amplitude at READY fails its row.

### Block benches

Each block bench feeds its block from the bias cell, at the common mode and source impedance that the macro gives it, with its next stage as the load. Commands: `signoff sim signoff/scopesine.toml BENCH --corner tt,slow,fast`.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| power-down VDD current (uA) | 0.011 | 0.007 | 0.251 | 1 at fast | pd, extracted |
| load ratio gm_x/(gm_d + gds), lossless | 0.820 | 0.815 | 0.823 | 0.9 | load, extracted |
| load ratio gm_x/(gm_d + gds), lossy | 0.820 | 0.815 | 0.822 | 0.9 | load, extracted |
| gm_x/gm_d from the operating point, lossless | 0.822 | 0.816 | 0.827 | | load, extracted |
| common-mode loop phase margin, lossless (deg) | 71.5 | 71.3 | 73.5 | 45 | cm, extracted |
| common-mode loop phase margin, lossy (deg) | 63.3 | 62.3 | 67.4 | 45 | cm, extracted |
| common-mode loop unity gain, lossless and lossy (MHz) | 3.48, 3.87 | 3.29, 3.57 | 3.48, 3.87 | | cm, extracted |
| common-mode loop gain at 2 f0, lossless and lossy | 10.8, 9.5 | 10.1, 8.9 | 10.5, 8.8 | | cm, extracted |
| bias start-up on a 10 us ramp, within 5% (us) | 7.6 | 8.3 | 7.3 | 20 | bias, schematic |
| bias unit current (uA) | 1.00 | 0.66 | 1.43 | | bias, schematic |
| detector set point, VDET = VREF (mV) | 149.4 | 149.1 | 150.1 | | detector, schematic |
| set point over a unit current of 0.6 to 1.5 uA, worst distance from 150 mV (%) | 0.7 | 1.1 | 2.1 | | detector, schematic |
| set point over the common-mode range, worst distance from 150 mV (%) | 1.1 | 0.7 | 1.3 | | detector, schematic |
| detector pole (kHz) | 153 | 136 | 171 | | detector, schematic |
| VDET ripple at 4 f0 (mV peak) | 8.2 | 8.5 | 8.1 | | detector, schematic |
| detector current, VDD and IB (uA) | 2.90 | 1.80 | 4.35 | | detector, schematic |
| OTA gm (nS) | 107 | 122 | 95 | | ota, extracted |
| OTA input offset, VCTL 40 mV over VSTR (mV) | -3.6 | -1.8 | -12.0 | | ota, extracted |
| start-up clamp on, off (nA) | 658, 0.004 | 636, 0.000 | 738, 0.27 | | ota, extracted |
| comparator hysteresis (mV) | 5.6 | 6.5 | 4.3 | | comp, schematic |
| comparator delay (ns) | 241 | 303 | 204 | | comp, schematic |
| comparator current, VDD and IB (uA) | 2.55 | 1.59 | 3.77 | | comp, schematic |
| steering sweep: spread of the lossy load current (%) | 13.1 | 15.4 | 14.2 | | steer, extracted |
| steering sweep: common-mode movement (mV) | 8.5 | 6.6 | 12.5 | | steer, extracted |

At slow_hot the common-mode loops give phase margins of 73.6 and 65.4 degrees, unity gain at 3.08 and 3.38 MHz and a loop gain at 2 f0 of 9.3 and 8.1 (lossless and lossy), the load ratios are 0.814 and 0.813, and the power-down current is 0.020 uA. The common-mode figures are from `signoff sim signoff/scopesine.toml cm --corner tt,slow,fast,slow_hot --samples 0` on the same integrators, The bias, detector and comparator rows are from the earlier runs at three corners, and those blocks have not changed since. The OTA and steering rows are also from those runs, before the integrators' bleeders and the OTA's return pair changed, and were not rerun on the final circuits (the macro and agc benches that the rows hold were). Over 30 mismatch samples at each of the four corners the load ratios stay between 0.797 and 0.836 (load rows with samples). In 6 of the load bench's 124 runs, all of them slow or slow_hot samples, ngspice finds the operating point only through its transient fallback, and the deck says what that leaves unsettled. The common-mode loops' gain at 2 f0 is 8.1 to 10.8, around the 10 that the plan asked for, and the ripple it leaves is 0.5 mV or less (signoff/pending).

Each integrator has its own configuration, whose integ bench drives the extracted block alone with its next stage's load and gives its unity-gain frequency Gm/(2 pi C) from the pair's short-circuit transconductance and the whole output capacitance (`signoff run signoff/integ_lossless.toml`, `signoff run signoff/integ_lossy.toml` in the clean-clone CI run, limit 110 to 220 kHz):

| Integrator | tt | slow | fast | slow_hot |
|---|---|---|---|---|
| integ_lossless: Gm (uS), C (pF), fu (kHz) | 15.33, 15.16, 160.9 | 14.16, 16.51, 136.5 | 16.72, 13.81, 192.7 | 16.18, 13.79, 186.7 |
| integ_lossy: Gm (uS), C (pF), fu (kHz) | 15.35, 15.03, 162.6 | 14.20, 16.34, 138.3 | 16.73, 13.71, 194.2 | 16.24, 13.68, 188.9 |

### Corner crossings

The macro and each block's shortest bench once at four crossings of the specification's ranges, with the extracted integrators (`make crossings`, which runs benches/crossings.toml). The block benches ran on the commit that split the lossy bleeders, and the macro on the final circuits. Every row that the specification holds at every corner is met at all four where the run finished. The run reports misses only for freq_typ, thd_stretch and power_run, which the specification holds at tt alone.

| Figure | ff, 1.08 V, 85 C | ss, 1.08 V, -40 C, res and cap bcs | ff, 1.32 V, 85 C, res and cap wcs | ss, 1.08 V, 85 C |
|---|---|---|---|---|
| macro frequency (kHz) | 155.12 | 195.46 (a) | 132.63 | 153.43 |
| macro amplitude, OUT0 - OUT180 and OUT90 - OUT270 (mV) | 146.5, 146.3 | 149.2, 148.5 (a) | 149.5, 149.3 | 151.5, 150.7 |
| macro THD, worst output (%), limit 2 | 0.95 | 0.49 (a) | 0.63 | 0.45 |
| macro phase error (deg), limit 3 | 0.96 | 1.18 (a) | 1.15 | 0.04 |
| macro EN to READY (us), limit 500 | 217.4 | 174.3 (a) | 254.1 | 220.5 |
| macro amplitude error at READY (%), limit 10 | 0.07 | 3.07 (a) | 5.42 | 0.67 |
| macro sustain ratio, limit 0.98 to 1.02 | 1.0000 | 1.0000 (a) | 0.9905 | 0.9998 |
| bias start-up (us), limit 20 | 7.4 | 8.2 | 7.1 | 7.9 |
| bias unit current (uA) | 1.23 | 0.81 | 1.18 | 1.13 |
| load ratio, lossless and lossy, limit 0.9 | 0.823, 0.823 | 0.815, 0.815 | 0.824, 0.823 | 0.813, 0.813 |
| common-mode phase margin, lossless and lossy (deg), limit 45 | 74.7, 68.8 | 71.0, 62.0 | 73.4, 67.1 | 73.6, 65.7 |
| common-mode loop gain at 2 f0, lossless and lossy | 9.1, 7.8 | 11.0, 9.2 | 9.8, 8.7 | 8.9, 8.0 |
| integ_lossless fu (kHz) | 156.2 | 196.7 | 132.9 | 153.5 |
| integ_lossy fu (kHz) | 157.7 | 198.3 | 134.3 | 155.3 |
| detector set point (mV) | 150.5 | 148.7 | 150.2 | 152.2 |
| OTA gm (nS), offset (mV) | 89, -10.3 | 131, -1.9 | 88, -10.7 | 94, -3.0 |
| comparator hysteresis (mV), delay (ns) | 5.7, 223 | 6.3, 274 | 4.5, 217 | 5.7, 255 |
| power-down VDD current (uA), limit 1 | 0.190 | 0.007 | 0.223 | 0.019 |

(a) On the final circuits the macro bench stopped at ss, 1.08 V, -40 C with bcs passives with 'timestep too small' 62 us into the run (`signoff sim benches/crossings.toml macro --corner ff_low_hot,ss_cold_passives_bcs,ff_hot_passives_wcs,ss_low_hot --samples 0`), under the faster solver settings of the Benchmark section. The figures in that column are from the same bench with the earlier settings, on the circuits before the amplitude OTA's return pair, and the miss is listed in signoff/pending.

With passives at the opposite end from the transistors, the macro runs from 132.6 to 195.5 kHz, inside the 110 to 220 kHz of the frequency row. THD is highest at ff, 1.08 V, 85 C, where the lossless common-mode loop has its least gain at 2 f0. No block stops working at a crossing.

## Layout

Both integrators are drawn by a short Magic Tcl script each (layout/integ_lossless.tcl, layout/integ_lossy.tcl, with layout/common.tcl), from the kit's own device generators, with the sizes read from the schematic netlists. `make layout` writes the GDS under build/layout/, and `make layout-plot` draws these pictures. Each block holds its load_xc, cm_loop, resistors and MIM capacitors. The input pairs M1, M2, M9, M10, M13, M14 and the dummy pair are common-centroid with dummy units at both ends, tails and bleeders are interdigitated, the resistors of each pair are interleaved, and the two MIM halves sit side by side, symmetric about the differential axis.

| Cell | Size (um) | Area (um2) | Extracted wiring capacitance (fF) | DRC, LVS |
|---|---|---|---|---|
| integ_lossless | 175.6 x 197.1 | 34507 | 985 | clean in the kit's deck, matches |
| integ_lossy | 175.6 x 240.6 | 42122 | 1633 | clean in the kit's deck, matches |

Areas, wiring and the DRC and LVS results are from `signoff run` on each integrator's configuration. Our own script (analysis/kit_rules.py, `make rules`, run by CI) measures two of the kit's rules on both GDS: every N+ active in the substrate lies within 3.3 um of a substrate tie (LU.b asks for 20 um), and no space beside a wide line is under its rule: wide lines are found on Metal1 (none over 10 um) and Metal5, with no space under 0.44 um and 0.48 um beside them and none under 1.2 um beside the Metal5 lines over 10 um, Metal2 to Metal4 have no line wider than 0.39 um, and there is no TopMetal2.

![integ_lossless layout](integ_lossless_layout.png)

![integ_lossy layout](integ_lossy_layout.png)

## Model

model/scopesine.va is a behavioural model of the loop in Verilog-A, compiled by OpenVAF in the build (`make model` writes build/model/scopesine.osdi). It works on the two differential signals, v1 = OUT0 - OUT180 and v2 = OUT90 - OUT270, and holds continuous-time equations only:

| Block | Module | Equation |
|---|---|---|
| integrators | integrator | i = imax L(gm x / imax, shape) into c dv/dt + g v, where x follows the input through the pole fg |
| M13, M14 and the steering | steered_pair | I = itail / (1 + exp((VCTL - vs) / vk)), gneg = I / (I r3 + vt2), i = -I L(gneg v1 / I, shape) |
| peak_det | detector | tau dVDET/dt = offset + gain (pi / 4)(abs(v1) + abs(v2)) - VDET |
| agc_ota | ota | i = imax L(gm (VDET - VREF - offset) / imax, shape) - g (VCTL - VCTL0), into R in series with C and the shunt capacitance of VCTL |

L(u, p) = u / (1 + abs(u)^p)^(1/p) is the smooth limit of a degenerated pair: slope 1 at zero, flat at 1, and sharper than tanh for a large p. The mean of (pi / 4)(abs(v1) + abs(v2)) over a cycle is the peak of a quadrature pair, so VDET settles at offset + gain times the amplitude. model/loop_model.sp closes the blocks into the loop, the lossy integrator on -v2.

The model bench (`model` in signoff/scopesine.toml, analysis/model_bench.py with the decks in model/) fits every parameter at the corner that signoff gives it, from the blocks that it lists in `cell`. Each block is fed from the bias cell at the common mode that the macro gives it, with its next stage as its load, and the integrators are their extractions:

- fit_integrators.sp: each integrator's transconductance and its pole from an AC run into a short across its output, the node's conductance and capacitance from an AC run of the output admittance, the pairs' limit and shape from a DC sweep of the input over 0.4 V either way, and the small-signal conductance across V1 against VCTL from DC sweeps that run down from the supply in 5 mV steps. The bench first solves the deck's operating point alone and passes every node to it as a nodeset, because each analysis solves its operating point afresh and the extracted integrators need some 600 Newton iterations for it from a cold start.
- fit_negative.sp: the lossy integrator with a slow triangle of current into V1, with M13, M14 off and at three VCTL steps where the net conductance stays positive. The mean of the rising and falling halves cancels the capacitive current and gives the static current against V1. The steering and M13, M14 parameters are fitted to both records together.
- fit_detector.sp: VDET against quadrature sines at the estimated frequency whose peak steps from 130 to 170 mV, fitted with the detector equation driven by the same sines.
- fit_ota.sp: the OTA's transconductance from an AC run, its output network from the output admittance up to 30 kHz (the series resistor is a long poly line with a distributed corner above that), and its limit and offset from a DC sweep of VDET with VCTL held. VCTL is held where a first short run of the model loop settles, because near the start-up clamp the offset and the output conductance change.

The bench first runs the model loop for 200 cycles to find where it settles and at what frequency, then for 1000 cycles and 2% more after 400 us of settling. The model is measured on OUT0 - OUT180, its frequency, amplitude and THD over the last 40 cycles and its SFDR over every whole cycle after the settling, 1000 at least.

The transistor loop of the bench (loop_transistor.sp, the bias cell and scopesine_core with the extracted integrators, EN high throughout) is there for the frequency that the model is held to. It starts where the long model run settles, with V1 at the model's amplitude, V2 at zero and VDET at the model's value. VCTL and the loop capacitor of agc_ota start where the measured small-signal steering of fit_integrators.sp gives the M13, M14 conductance that the fitted steering gives at the model's VCTL. The model's own VCTL is no good start, because at fast the steering is flat and a 4% error of the fitted conductance there is 60 mV of VCTL (failure note on the transistor loop's start). The loop then settles for 60 us and runs 12 cycles of the model's frequency, and its frequency is measured over those cycles on OUT0 - OUT180.

The start is close but not exact, and the amplitude loop's capacitor moves slowly, so the amplitude in the window is 147.5, 147.9 and 135.8 mV at tt, slow and fast against 148.5, 149.4 and 144.1 mV in a run of 420 us from noise. The frequency reads 0.004%, 0.013% and 0.061% above that long run at tt, slow and fast, and 0.001% at slow_hot. The bench takes 59.5 s of one core at fast (`signoff sim signoff/scopesine.toml model --corner fast --samples 0`, user time on the shared machine), of which the transistor loop is about half.

The figures below come from `signoff sim signoff/scopesine.toml model --corner tt,slow --samples 0` and `signoff sim signoff/scopesine.toml model --corner fast --samples 0` (2026-12-24). The specification table above holds the CI run, made with the long transistor loop.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| frequency, model (kHz) | 160.83 | 136.79 | 192.13 | |
| frequency, transistors (kHz) | 160.01 | 135.65 | 190.68 | |
| frequency error (%) | 0.52 | 0.84 | 0.76 | 3 |
| SFDR of the model over 1000 cycles (dBc) | 53.9 | 46.5 | 47.9 | 45, stretch |
| amplitude OUT0 - OUT180, model (mV) | 148.3 | 148.7 | 146.5 | |
| THD of OUT0 - OUT180, model (%) | 0.20 | 0.48 | 0.41 | |

The differential THD leaves out the even harmonics of each output's common mode, which the model does not hold, so it is lower than the thd row's worst single output. The transistor loop's frequency is within 0.1% of the macro bench's, which has the sequencer and a window of its own. At fast the model regulates 1.9 mV higher than the macro bench, whose start-up clamp still conducts a little at the operating point (VDET - VREF is -9.0 mV there); the model leaves the clamp out.

Fitted parameters of the same runs, printed by `build/venv/bin/python analysis/model_table.py RUN`, where RUN holds the run folders of the three corners:

| Parameter | tt | slow | fast |
|---|---|---|---|
| lossless Gm (uS) | 15.37 | 14.20 | 16.75 |
| lossless Gm pole (MHz) | 2.66 | 2.36 | 3.00 |
| lossless node conductance (uS) | 0.793 | 0.555 | 1.274 |
| lossless node capacitance (pF) | 15.20 | 16.56 | 13.85 |
| lossless pair limit (uA) | 11.36 | 5.53 | 12.35 |
| lossless pair shape | 3.07 | 5.06 | 3.39 |
| lossy Gm (uS) | 15.35 | 14.20 | 16.73 |
| lossy Gm pole (MHz) | 41.4 | 53.2 | 33.6 |
| lossy node conductance, M13 off (uS) | 14.79 | 13.32 | 16.32 |
| lossy node capacitance (pF) | 15.09 | 16.40 | 13.78 |
| lossy pair limit (uA) | 11.11 | 5.52 | 11.43 |
| lossy pair shape | 3.13 | 5.07 | 3.33 |
| M13, M14 steered tail (uA) | 8.31 | 9.44 | 4.05 |
| steering midpoint (V) | 0.418 | 0.402 | 0.496 |
| steering slope (mV) | 53.1 | 42.0 | 61.6 |
| M13, M14 degeneration (kOhm) | 46.0 | 52.7 | 20.8 |
| M13, M14 2 n Vt / I scale (mV) | 91.5 | 66.1 | 142.3 |
| M13, M14 shape | 4.12 | 4.28 | 4.51 |
| detector offset (mV) | 1.05 | -1.19 | 3.61 |
| detector gain (VDET per V of peak) | 1.675 | 1.697 | 1.653 |
| detector time constant (us) | 1.18 | 1.28 | 1.12 |
| OTA gm (nS) | 107.1 | 122.8 | 99.1 |
| OTA output limit (nA) | 50.5 | 33.7 | 54.7 |
| OTA input offset (mV) | -2.20 | -0.70 | -6.05 |
| OTA output conductance (nS) | 1.05 | 1.04 | 3.03 |
| OTA series R (MOhm) | 2.89 | 3.16 | 2.64 |
| OTA series C (pF) | 14.68 | 16.04 | 13.23 |
| VCTL shunt capacitance (pF) | 0.60 | 0.60 | 0.60 |
| VCTL of the OTA fit (V) | 0.417 | 0.435 | 0.351 |

The M13, M14 fit is a fit and not a netlist reading: at fast its degeneration comes out at 21 kOhm against the drawn 45 kOhm, with a larger 2 n Vt / I term, and together they give the measured conductance and limit.

![model spectrum at tt](model_spectrum_tt.png)

The model's spectrum at tt over the whole cycles after its settling (1026 in this run, which made its record 3% longer than the present bench; `make plot`, drawn by analysis/plot_datasheet.py from the model bench's tt run) has the third harmonic of the M13, M14 limit as its largest spur.

The planted fault model_loads_twice adds the two 1 pF output loads to each fitted node capacitance a second time in the model netlist, as if the fit had been made on the integrator alone. The model's frequency then falls about a tenth below the transistors', and model_freq must fail at every corner.

## Sequencer

rtl/seq.sv is the wake-up sequencer, clocked by SQ. EN low or BIAS_OK low clears every flop at once and holds READY low, BIAS_EN follows EN without a clock, a two-stage synchroniser on SQ releases a 5-bit counter, and READY rises on the 32nd counted SQ edge, the 34th rising edge after the release.

| Register | Width | Reset | Function |
|---|---|---|---|
| sync | 2 | 0 | reset synchroniser on SQ |
| count | 5 | 0 | counted SQ edges |
| READY | 1 | 0 | high from the 32nd counted edge until EN falls |

The testbench rtl/seq_tb.sv runs in Icarus around a behavioural SQ whose period, duty and start can be set, and which can stop low or high and restart. A reference model counts SQ edges itself. The cases are EN rising and falling with SQ absent and running, the exact count at 136, 160 and 191 kHz and at duties of 10 to 60% (READY low on both sides of the 33rd edge and high after the 34th), BIAS_OK low at power-up and falling during and after the count, EN glitches shorter than a period, SQ stopping and restarting, a drifting period, and BIAS_EN equal to EN at all times. The reset test rtl/seq_reset_tb.sv starts four copies with every input unknown and SQ floating, EN high while the supply ramps and BIAS_OK low, and samples every output bit 100 times after reset asserts and releases. analysis/logic_bench.py runs both (`make logic`, or the `logic` bench in signoff):

| Figure | Value |
|---|---|
| checks of the testbench, failed | 4641, 0 |
| samples of the reset test, unknown or floating output bits | 100, 0 |

With a copy of seq.sv whose READY flop has no reset, the reset test counts 100 unknown bits, and with the planted fault logic_count_short (the count compared with 30 instead of 31) the testbench fails 121 checks.

flow/run_flow.sh takes seq through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2, flow/config.mk) at a 1 MHz clock on SQ, with the slow and fast corners, a 5% derate in flow/constraint.sdc and a hold margin of 0.1 ns, and then times the final database in one OpenROAD session a corner (`make flow`, or the `flow` bench in signoff, 43 s):

| Figure | Value |
|---|---|
| cells after synthesis, after the flow | 27 (8 flops), 34 |
| die, core (um) | 92.16 x 94.5, 3266 um2 of core |
| violations after detailed routing | 0 |
| worst setup slack (ns) | 599.5 at slow (EN to BIAS_EN), 599.7 at fast |
| worst hold slack (ns) | 0.128 at fast (counter to counter), 0.372 at slow |

The kit's standard-cell Liberty has its slow view at 1.08 V and 125 C and its fast view at 1.32 V and -40 C, so the flow is timed at those and not at the specification's -40 C and 85 C. One parasitics file serves both corners. The stock power grid needs a core of about 54 um or more, so the die is larger than the cells need. EN and BIAS_OK are asynchronous and have a one-period bound with no hold or removal check.

## Blocks

| Block | Current at tt | Source |
|---|---|---|
| whole macro, VDD | 87.1 uA (104.5 uW at 1.2 V) | macro bench, extracted integrators |
| bias_cgm | unit current 1.00 uA (0.66 at slow, 1.43 at fast) | bias bench |
| peak_det | 2.9 uA, its VDD and its IB together | detector bench |
| comp_sq | 2.55 uA, its VDD and its IB together | comp bench |

The integrators, agc_ota and the bias cell's own branches take the rest; no bench measures them one by one.

## Views

| View | Where | Made by |
|---|---|---|
| schematics | xschem/*.sch | drawn as circuits; bias_cgm, load_xc, cm_loop, integ_lossless, integ_lossy and comp_sq are hand-kept, agc_ota and peak_det are typed out by xschem/gen/ |
| SPICE netlists | build/xschem/*.spice | `make netlists` (xschem) |
| layouts (GDS) | build/layout/integ_lossless.gds, integ_lossy.gds | `make layout` (Magic, KLayout) |
| extracted netlists | build/signoff/scopesine/netlists/ | `signoff run` (Magic extraction with wiring capacitance) |
| RTL of the sequencer | rtl/seq.sv | hand-written; `make rtl` builds it for d_cosim |
| Verilog-A model | model/scopesine.va, model/loop_model.sp | hand-written; `make model` compiles it with OpenVAF into build/model/scopesine.osdi |
| sequencer flow views (DEF, GDS, netlist) | build/flow/results/ihp-sg13g2/seq/base/ | `make flow` (ORFS) |

## Benchmark

One macro run at tt with the extracted integrators now takes 1 min 35 s of one core (user time of `signoff sim signoff/scopesine.toml macro --corner tt --samples 0`, with other runs on the machine), against 4 min 44 s before. An ngspice profile of the old run showed 94 300 Newton iterations for 500 us. The sequencer's XSPICE bridges make ngspice cut trtol from 7 to 1 for the whole circuit, which took 2.4 times the iterations, so the decks set xtrtol back to 7 (failure note on the bridges and trtol). The seeded noise now has samples 500 ns apart in place of 50 ns, at the same density at f0, which leaves a tenth of its breakpoints. The solver runs at reltol 1e-3 with KLU, under an 80 ns step limit. Removing the bridges altogether gave the same iterations and figures, and the extracted netlist's wiring is kept.

Old settings (reltol 5e-4, trtol 1, 100 ns, noise at 50 ns steps) against new, on the same circuits (the commit that split the lossy bleeders):

| Figure | tt, old | tt, new | slow_hot, old | slow_hot, new | Largest move allowed |
|---|---|---|---|---|---|
| frequency (kHz) | 160.14 | 160.16 | 185.53 | 185.53 | 0.2% |
| amplitude OUT0 - OUT180 (mV) | 148.48 | 148.32 | 151.52 | 151.42 | 0.5% |
| THD (%) | 0.220 | 0.211 | 0.515 | 0.517 | 0.05 points |
| phase error (deg) | 0.380 | 0.380 | 0.174 | 0.172 | 0.05 deg |
| one core (s) | 284 | 95 | | 95 | |

The amplitude at READY is not among these figures, because it follows the noise realisation that starts the loop: at slow_hot it read 8.6% with the old noise source and 10.4% with the new one before the amplitude OTA gained its return current (failure note on the overshoot tail). The agc bench runs the same wake-up and a 10% step of VREF at 450 us, and now ends 250 us after the step. It takes 2 min 10 s of one core at tt (listed in signoff/pending against the 2 minute aim), against 6 to 8 min before, and its overshoot at tt is 8.6% with the new settings on the same circuits (8.4% in the previous sign-off run, on the circuits before the common-mode loops were changed).

The macro bench's operating point with EN low no longer needs ngspice's transient fallback: with every block off, many nodes float on leakage, and a 1 TOhm shunt from every node (gshunt, 2 nW at tt) lets dynamic gmin stepping converge at all four corners. The load bench finds its operating point by gmin stepping in all but six of its 124 runs (30 samples and the nominal run at each corner), and the deck says what the fallback leaves unsettled in the other six. It gets both ratios from one AC analysis, with side a driven by 1 and side b by j.

The model bench takes about 1 min of one core a corner (59.5 s at fast, against 5.3 min before). Its transistor loop starts at the model's amplitude and runs 12 cycles after 60 us of settling, and the fits share one operating point (Model).

## Sign-off

`.ci/run` on a clean clone with an empty HOME (2026-12-24, commit "Give the figures at four corners and the crossings...") took 13 min 4 s on 8 cores and exited 0. It builds everything from source, runs `make test` (125 tests pass) and the kit-rule measurement, and runs `signoff run` on each configuration at tt, slow, fast and slow_hot:

| Configuration | Verdict | Planted faults |
|---|---|---|
| signoff/integ_lossless.toml | SIGNOFF PASS | layout_centroid_source (one source of each M2 unit strapped to S1A) fails LVS |
| signoff/integ_lossy.toml | SIGNOFF PASS | |
| signoff/scopesine.toml | SIGNOFF PASS, 28 of 28 rows | load_cross_wide fails load_lossless, logic_count_short fails logic_bench, model_loads_twice fails model_freq |

The spec check took 472 s of that time. Two clean-clone runs came before it. The first, on the commit with the first return pair of the amplitude OTA, met every other row but drew 21 uA in power-down at fast and broke the model bench's OTA fit at fast and slow_hot (failure note on the overshoot tail). The second, on the commit that time-limits the return pair (the same circuits as the final run), met all 28 rows, and its faults check was cut off unfinished when its processes were stopped. The figures of the Specification table are the same in the second and the final run. The clean clone has no ../shared beside it, so the lock check reads N/A there; it passes in the working checkout.
