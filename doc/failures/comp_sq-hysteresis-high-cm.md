# comp_sq: hysteresis lost at high input common mode

The first cut had 5.6 mV of hysteresis at tt with the inputs at 0.7 V, but only 2.4 mV at 1.0 V and 0.3 mV at slow, 1.08 V, 1.0 V. At high common mode the input pair drains sit at VDD minus one load VSG, which is below the pair's saturation voltage, so the pair runs in triode. The drain voltage then feeds back into the pair current and cancels part of the cross-coupled gain.

We widened the loads (10 diode fingers and 12 cross fingers of 1 um, L 2 um), so their VSG is lower and the drains sit higher, and we set the cross to diode ratio at 1.2. Hysteresis now runs from 3.2 to 9.3 mV over the corners and 0.45 to 1.0 V of common mode, with the smallest value at slow with 1.0 V on a 1.08 V supply.
