# agc_ota: input offset from leaking presets and the mirror drain voltage

With the OTA alone and VCTL held at 0.50 V (a bench of the OTA with the bias cell), the output current crossed zero at VDET = VREF + 5.5 mV at tt and + 14.5 mV at fast. At 0.1 uS of gm a nA of stray current is 10 mV at the input, and three currents added up. The NMOS presets on VCTL and on the loop capacitor leaked with their gates at VSS: 0.3 nA each at ff, 1.32 V, 85 C with L 0.13 um, and 3.2 nA with L 2 um, because long sg13_lv NMOS devices have the lower threshold. The NMOS mirror in near weak inversion had its diode at 0.19 V against 0.5 V at the output, and the drain-induced barrier lowering put a few % more current in the output.

The presets are PMOS devices with their gates on EN, which conduct while EN is low and leak 41 pA at fast with EN high. The mirror is W 0.15 um, L 80 um, in strong inversion, so that its diode sits at 0.28 to 0.42 V, near the output. The same bench now crosses zero within 1.5 mV of VREF at tt, slow and fast.
