# Leaf cells

Each leaf cell of scopesine is an xschem schematic here, with the kit's symbols from sg13g2_pr. Devices are joined by net labels on their pins, and the reason for each size stands in a text beside the device. `make netlists` writes build/xschem/CELL.spice with the kit's xschemrc. The junction areas and perimeters of every MOSFET come from the kit's sg13_lv_nmos and sg13_lv_pmos wrappers, which compute as, ad, ps and pd from w and ng when they are left at zero.

The first version of each schematic was written as text by a short throw-away script (Python for bias_cgm, comp_sq, peak_det and agc_ota, a shell helper for the loop cells) that places one device and the labels on its pins per line of a device list. Those scripts are not kept in the project. The .sch files are the source from then on, and later changes (for example the clamp and loop capacitor of agc_ota) were made in the schematics themselves.

| Cell | Contents |
|---|---|
| bias_cgm | constant-gm bias in weak inversion with start-up, BIAS_OK and five 1 uA outputs |
| load_xc | cancelled load: two diode-connected and two cross-coupled PMOS |
| cm_loop | differential-difference common-mode sense against a replica of the load, bleeder gate output |
| integ_lossless | M1, M2 with R1, tails, bleeders, C1, gate lag network, load_xc, cm_loop |
| integ_lossy | M9, M10 with R2, M13, M14 with R3, dummy pair, steering, R4, C2, load_xc, cm_loop |
| peak_det | full-wave rectifier of the four outputs with replica, VDET = 5 (X - Y) |
| agc_ota | five-transistor OTA with series R and C, start-up clamp and preset |
| comp_sq | comparator with hysteresis squaring OUT0 against OUT180 |
