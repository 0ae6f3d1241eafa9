# scopesine

scopesine is a quadrature sine-excitation hard macro for an impedance sensor on IHP SG13G2. It gives four outputs at 0, 90, 180 and 270 degrees near 160 kHz, from a single-resistance-controlled loop of a lossless and a lossy integrator, with an amplitude loop that holds the differential peak at 150 mV. It runs on sg13_lv devices from 1.08 to 1.32 V and from -40 to 85 C, powers down on EN, and raises READY 32 cycles of the squared output after the bias is up.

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

The figures below come from the `signoff run signoff/scopesine.toml` of `.ci/run` on a clean clone (2026-12-23), which ended SIGNOFF OPEN. Every figure is from the schematics in ngspice with the kit's models. No block is drawn yet, so no figure is from an extracted layout. Worst means the worst corner of the row.

| Figure | Limit | Corners | Worst | Status |
|---|---|---|---|---|
| frequency at typical | 150 to 170 kHz | tt | 161.0 kHz | met |
| frequency at every corner | 110 to 220 kHz | tt, slow, fast | 137.0 kHz (slow), 191.8 kHz (fast) | met |
| sustain ratio | 0.98 to 1.02 | all | 0.9996 (slow) | met |
| amplitude OUT0 - OUT180 | 120 to 180 mV | all | 121.5 mV (fast), 167.7 mV (slow) | met |
| amplitude OUT90 - OUT270 | 120 to 180 mV | all | 125.4 mV (fast), 173.1 mV (slow) | met |
| THD, worst output | 2% | all | 1.05% (slow) | met |
| THD at typical (stretch) | 0.5% | tt | 0.54% | missed, gates nothing |
| quadrature phase error | 3 deg | all | 2.79 deg (fast) | met |
| phase error, 10 mismatch samples | 3 deg | tt | 0.89 deg | met |
| EN to READY | 500 us | all | 263 us (slow) | met |
| amplitude error at READY | 10% | all | 11.2% (fast) | pending |
| running power | 110 uW | tt | 104.9 uW | met |
| power-down current | 1 uA | fast | 0.152 uA | met |
| load ratio, lossless and lossy | 0.9 | all | 0.816 | met |
| load ratio, 30 mismatch samples | 0.9 | all | 0.832 (slow) | met |
| common-mode loop phase margin, lossless | 45 deg | all | 67.0 deg (slow) | met |
| common-mode loop phase margin, lossy | 45 deg | all | 48.4 deg (slow) | met |
| bias start-up | 20 us | all | 8.3 us (slow) | met |
| amplitude overshoot after a 10% VREF step | 20% | all | 16.8% (tt) | met |
| model frequency against transistors | 3% | all | not built | pending |
| sequencer bench and reset test | 0 | tt | not built | pending |
| sequencer flow: violations, setup and hold slack | 0 | tt | not built | pending |

signoff/pending lists every open item with its reason, and also what is not built yet: the model, the sequencer's own bench and flow, the layouts of both integrators with the extracted loop, and the planted faults.

## Set-up

The machine image provides ngspice, xschem, Icarus Verilog, Yosys and the IHP SG13G2 kit under $PDK_ROOT. The project also needs `signoff`, the sign-off command installed on the machine, which runs every bench at every corner and holds each figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is in signoff/pending.

Two commands cover the work:

```
make plot     # runs the macro at tt and draws doc/outputs_tt.png
make check    # runs the tests (make test) and then .ci/run, which signs off every configuration
```

`make test` runs the Python tests of the measurements (pytest). `make all` builds the Python environment, the schematic netlists, the sequencer for d_cosim and the seeded noise source.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (xschem schematics) |
| spice/ | scopesine_core and scopesine, hand-written SPICE above the leaf cells |
| rtl/ | the wake-up sequencer (SystemVerilog) and its d_cosim wrapper |
| benches/ | ngspice decks, one per bench |
| analysis/ | measurements (numpy, scipy), the benches' post scripts, the noise source, the plot |
| signoff/ | the configuration, the locked limits and the list of open items |
| tests/ | tests of the measurements, with their own inputs in tests/cases/ |
| doc/ | datasheet, design review, notes on design failures |
