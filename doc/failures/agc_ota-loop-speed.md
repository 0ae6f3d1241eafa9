# agc_ota: amplitude loop too fast at slow

With 0.17 uS of OTA gm, 3 MOhm and 9.7 pF, the wake-up settled within 0.4% at tt and slow, but a 10% step of VREF overshot by 38% at tt and 32% at slow (agc bench, behavioural detector), and the envelope rang at about 35 kHz at slow. The envelope responds to the steering much faster at -40 C, where the PMOS steering pair in weak inversion switches within 4 n Vt and the lossy integrator's tail is at its smallest share. Lowering the gm alone made the slow corner worse, because the zero then moved towards the crossover.

The steering pair is now W 4 um, L 2 um, which widens its transition so that the plant gain changes less with temperature, and its tail source is W/L 4 so that it stays saturated at 1.08 V. The OTA runs at 0.1 uS into 3 MOhm and 13.8 pF. The same step now overshoots 8.6% at tt, 12.1% at slow and 1.4% at fast, with the behavioural detector.
