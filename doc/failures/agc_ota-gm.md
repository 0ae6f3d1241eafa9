# agc_ota: gm three times the loop target

The loop wants 0.15 uS from the OTA, because the detector gives 1.5 V per volt of differential amplitude and the PI resistor is 1.49 MOhm. The first cut measured 0.46 uS. The tail copy was a single W 0.5 um device meant as one sixteenth of the 1 uA diode, but at that width it gave 180 nA instead of 62 nA, and the W 0.5 um, L 20 um pair ran near weak inversion.

The tail copy is now L 10 um (about 30 nA) and the pair W 0.3 um, L 30 um, so the pair sits further into strong inversion. The AC figure of the detector bench is 0.172 uS at tt, 0.213 uS at slow and 0.147 uS at fast.
