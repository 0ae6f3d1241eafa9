# Leaf cells

Each leaf cell of scopesine is an xschem schematic here, with the kit's symbols from sg13g2_pr. Every cell is drawn as a circuit: VDD at the top, VSS at the bottom, signal from left to right, each pair in the middle with its degeneration resistor, loads above and tails and power-down switches below. Devices are joined by wires, and labels are used only for ports, for the supplies at the bodies of stacked devices and for bias lines that feed several gates (IB, EN, ENB, VBL, N13, ND, GATE_P, GATE_N, CASCODE, and in peak_det PB, VC, KB, ENI and the steering lines GI1, GI2, GQ1, GQ2). In peak_det the switched supply VDDS and the switched ground VSSS run as rails just inside VDD and VSS. The reason for each size stands in a short text beside the device. `make netlists` writes build/xschem/CELL.spice with the kit's xschemrc. The junction areas and perimeters of every MOSFET come from the kit's sg13_lv_nmos and sg13_lv_pmos wrappers, which compute as, ad, ps and pd from w and ng when they are left at zero.

bias_cgm, comp_sq, load_xc, cm_loop, integ_lossless and integ_lossy are hand-kept .sch files, and they are the source. They were first typed out as a grid of devices with a label on every pin and later redrawn as circuits. The redrawing kept every instance name, device parameter, net name and port order, so each netlist is the same device for device. integ_lossless and integ_lossy are also the LVS reference of the drawn layout, so any change to their netlist shows up in `signoff extract`.

A redrawn schematic is checked against the netlist it had before:

```
make netlists
python3 xschem/gen/compare_netlists.py OLD_DIR build/xschem load_xc cm_loop integ_lossless integ_lossy bias_cgm comp_sq peak_det
```

The script joins continuation lines, drops comments and the xschem header, and compares the sorted instance lines of every subcircuit together with its port order. It exits 1 on any difference, which includes a new net named like net1 (a wire end that missed its pin), and 2 on a missing or empty netlist. Note that xschem draws no junction dot where four wire ends meet, so these schematics keep every junction to three ends and a plain crossing means no connection.

agc_ota.sch and peak_det.sch are generated files, and the first lines of each .sch name its generator. Change the generator and rerun it (`python3 xschem/gen/peak_det.py`), never the .sch. Both generators place every device with its size and reason and draw the wires between the pins, in the same style as the hand-kept cells. peak_det.sch was also a grid at first, and its redrawn netlist is the same device for device. Its four rectifier channels and its two sign comparators are each drawn by one function, so the copies look alike side by side. The full reasons stand in the OUT0 channel and in the I comparator, and every other copy points to its original (as MS0).

| Cell | Contents |
|---|---|
| bias_cgm | constant-gm bias in weak inversion with start-up, BIAS_OK and five 1 uA outputs |
| load_xc | cancelled load: two diode-connected and two cross-coupled PMOS |
| cm_loop | differential-difference common-mode sense against a replica of the load, bleeder gate output |
| integ_lossless | M1, M2 with R1, tails, bleeders, C1, gate lag network, load_xc, cm_loop |
| integ_lossy | M9, M10 with R2, M13, M14 with R3, dummy pair, steering, R4, C2, load_xc, cm_loop |
| peak_det | full-wave detector of both pairs: a linear V-I converter per pair (flipped voltage followers and a resistor), sink copies steered by the sign of the pair, VDET = 2 (abs(i_I) + abs(i_Q)) R_O |
| agc_ota | PMOS-input OTA with series R and C, a start-up clamp switched by the OTA's own current balance, and presets |
| comp_sq | comparator with hysteresis squaring OUT0 against OUT180 |
