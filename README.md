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

All figures are from the schematics, simulated in ngspice with the kit's models, as run by `signoff run signoff/scopesine.toml` (the run is named in each row). No block is drawn yet, so no figure is from an extracted layout.

RESULTS_TABLE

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
