# scopesine

scopesine is a quadrature sine-excitation hard macro for an impedance sensor on IHP SG13G2. It gives four outputs at 0, 90, 180 and 270 degrees near 160 kHz, from a single-resistance-controlled loop of a lossless and a lossy integrator, with an amplitude loop that holds the differential peak at 150 mV. It runs on sg13_lv devices from a single supply of 1.08 to 1.32 V and from -40 to 85 C, powers down on EN, and raises READY 32 cycles of the squared output after the bias is up.

```
            IB_LL                       IB_LY
  +------------------+   V2 (OUT90/270) +------------------+
  | integ_lossless   |----------------->| integ_lossy      |
  | M1,M2 + R1, C1   |                  | M9,M10 + R2, C2  |
  | load_xc, cm_loop |<-----------------| M13,M14 + R3, R4 |
  +------------------+   V1 (OUT0/180)  | dummy, steering  |
           ^                  |         +------------------+
           |                  |            ^ VCTL     | VCM, VSTR
  +--------+-------+     +----v-----+   +--+------+   |
  | bias_cgm       |     | peak_det |-->| agc_ota |<--+-- VREF
  | constant gm    |     +----------+   +---------+
  +--+---------+---+     +----------+
     | BIAS_OK |  EN     | comp_sq  |-- SQ --> seq (RTL) --> READY
     +---------+---------+----------+
```

The frequency follows f0 = 1/(2 pi sqrt(C1' C2' (R1 + 2/gm1)(R2 + 2/gm9))), with the constant-gm bias making 2/gm track R. R4 against the negative conductance 1/(R3 + 2/gm13) sets the condition of oscillation, and the amplitude loop steers the M13, M14 tail against a dummy pair so that the DC current into V1 never moves. Each integrator's load is a pair of diode-connected PMOS cancelled by a cross-coupled pair at a ratio of 0.8, with a common-mode loop that holds the load current at a fixed share. doc/datasheet.md describes the blocks and their figures, and doc/design_review.rst the review of the plan.

## Results

The figures below come from the `signoff run signoff/scopesine.toml` of `.ci/run` on a clean clone (2026-12-24, commit "Give the figures at four corners and the crossings...", 13 min 4 s on 8 cores), which ended SIGNOFF PASS: all 28 rows are met at tt, slow, fast and slow_hot, and each of the three planted faults fails its row. Both integrators are drawn, and every bench that instantiates them simulates their extraction; the bias cell, detector, amplitude OTA and comparator are simulated from their schematics, in ngspice with the kit's models. The Source column says which. Worst means the worst corner of the row, or the worst sample for the rows with mismatch samples; all means the four corners.

| Figure | Limit | Corners | Worst | Source | Status |
|---|---|---|---|---|---|
| frequency at typical | 150 to 170 kHz | tt | 160.2 kHz | extracted | met |
| frequency at every corner | 110 to 220 kHz | all | 135.8 kHz (slow), 190.9 kHz (fast) | extracted | met |
| sustain ratio | 0.98 to 1.02 | all | 0.9978 (fast) | extracted | met |
| amplitude OUT0 - OUT180 | 120 to 180 mV | all | 146.0 mV (fast) | extracted | met |
| amplitude OUT90 - OUT270 | 120 to 180 mV | all | 146.0 mV (fast) | extracted | met |
| amplitude, 10 mismatch samples (project's row) | 120 to 180 mV | tt | 142.1 mV (OUT90 - OUT270), 150.9 mV (OUT0 - OUT180) | extracted | met |
| THD, worst output | 2% | all | 0.69% (fast), 0.52% (slow_hot) | extracted | met |
| THD at typical (stretch) | 0.5% | tt | 0.21% | extracted | met |
| quadrature phase error | 3 deg | all | 0.95 deg (slow) | extracted | met |
| phase error, 10 mismatch samples | 3 deg | tt | 0.47 deg | extracted | met |
| EN to READY | 500 us | all | 256 us (slow) | extracted | met |
| amplitude error at READY | 10% | all | 8.06% (fast), 0.74% (slow_hot) | extracted | met |
| running power | 110 uW | tt | 104.9 uW | extracted | met |
| power-down current | 1 uA | fast | 0.251 uA | extracted | met |
| load ratio, lossless and lossy | 0.9 | all | 0.823 (fast) | extracted | met |
| load ratio, 30 mismatch samples | 0.9 | all | 0.836 (fast) | extracted | met |
| common-mode loop phase margin, lossless | 45 deg | all | 71.3 deg (slow) | extracted | met |
| common-mode loop phase margin, lossy | 45 deg | all | 62.3 deg (slow) | extracted | met |
| bias start-up | 20 us | all | 8.3 us (slow) | schematic | met |
| amplitude overshoot after a 10% VREF step | 20% | all | 12.6% (slow) | extracted | met |
| unity-gain frequency of integ_lossless (own configuration) | 110 to 220 kHz | all | 136.5 kHz (slow), 192.7 kHz (fast) | extracted | met |
| unity-gain frequency of integ_lossy (own configuration) | 110 to 220 kHz | all | 138.3 kHz (slow), 194.2 kHz (fast) | extracted | met |
| model frequency against transistors | 3% | all | 0.85% (slow) | model, fitted to extracted | met |
| model SFDR over 1000 cycles (stretch) | 45 dBc | all | 46.4 dBc (slow) | model | met |
| sequencer testbench, failed checks | 0 | tt | 0 | RTL | met |
| sequencer reset test, unknown output bits | 0 | tt | 0 | RTL | met |
| sequencer flow: violations after routing | 0 | tt | 0 | flow | met |
| sequencer flow: setup and hold slack at slow and fast, 5% derate | 0 ns | tt | 599.5 ns, 0.128 ns (fast) | flow | met |

signoff/pending names no row of the specification; it lists figures that no row holds, with their values, aims that are not met, and finds in files that the project can't change. `signoff run signoff/integ_lossless.toml` and `signoff run signoff/integ_lossy.toml` sign off each drawn integrator on its own at the four corners (DRC, LVS, extraction and its unity-gain frequency), and both end SIGNOFF PASS. doc/datasheet.md gives every figure at each corner, the mismatch spreads at the four corners, and the macro and the blocks at four crossings of the ranges.

## Set-up

The machine image provides ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenVAF, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, and the IHP SG13G2 kit under $PDK_ROOT. The project also needs `signoff`, the sign-off command installed on the machine, which runs every bench at every corner and holds each figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is in signoff/pending.

Two commands cover the work:

```
make test     # the tests of the measurements and of the layout rule script (pytest)
make check    # make test, then .ci/run, which builds everything and signs off every configuration
```

`make all` builds the Python environment, the schematic netlists, the sequencer for d_cosim, the seeded noise source and the Verilog-A model (OpenVAF); `make layout` draws both integrators into build/layout/ and `make rules` measures LU.b and the wide-metal spacing on them. `make logic` runs the sequencer's testbench and reset test in Icarus, and `make flow` takes the sequencer through the stock OpenROAD flow; CI runs both as signoff benches. Outside CI, `make plot` runs the macro at the four corners and the model at tt and draws the datasheet's plots, `make layout-plot` draws the layout pictures, `make mismatch` runs the macro's 10 mismatch samples at tt, slow, fast and slow_hot, and `make crossings` runs the macro and each block's bench at four crossings of the specification's ranges.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (xschem schematics); xschem/gen/ types out agc_ota and peak_det |
| layout/ | Magic Tcl scripts that draw both integrators, and the rules of our own layout checks |
| spice/ | scopesine_core and scopesine, hand-written SPICE above the leaf cells |
| rtl/ | the wake-up sequencer (SystemVerilog), its d_cosim wrapper, its testbench and reset test |
| model/ | the Verilog-A model of the loop and the decks of the model bench |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow, and the script that runs it |
| benches/ | ngspice decks, one per bench |
| analysis/ | measurements (numpy, scipy), the benches' post scripts and command benches (model fits, logic), the noise source, the plots, the kit-rule measurement on GDS (KLayout) |
| signoff/ | the configurations of the macro and of each drawn integrator, the locked limits and the list of open items |
| tests/ | tests of the measurements, the model fits, the logic runner, the netlist comparison and the layout rule script, with their own inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, notes on design failures |
