# Leaf cells

Each leaf cell of scopesine is an xschem schematic here, with the kit's symbols from sg13g2_pr. Devices are joined by net labels on their pins, and the reason for each size stands in a text beside the device. `make netlists` writes build/xschem/CELL.spice with the kit's xschemrc. The junction areas and perimeters of every MOSFET come from the kit's sg13_lv_nmos and sg13_lv_pmos wrappers, which compute as, ad, ps and pd from w and ng when they are left at zero.

The first version of bias_cgm, comp_sq, load_xc, cm_loop, integ_lossless and integ_lossy was written as text by a short throw-away script that placed one device and the labels on its pins per line of a device list. Those scripts are not kept, and these six .sch files are the source from then on; later changes were made in the schematics themselves.

agc_ota.sch and peak_det.sch are generated files: xschem/gen/agc_ota.py and xschem/gen/peak_det.py type them out from a device list that holds every size with its reason, and the first lines of each .sch name its generator. Change the generator and rerun it (`python3 xschem/gen/peak_det.py`), never the .sch.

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
