# agc_ota: systematic offset from the NMOS mirror

With both inputs at VREF and VCTL held at 0.45 V, the first cut pushed 8 nA out of VCTL, which is 17 mV at the input for the gm it had then. The mirror was W 1 um, L 4 um in weak inversion, and its output carried 20% more than the diode because VCTL sits at 0.45 V against 0.2 V on the diode. In the loop that offset shifts the amplitude set point by about 10 mV, and it moves with wherever VCTL settles.

The mirror is now W 0.3 um, L 20 um, which puts it in strong inversion with a much smaller drain-voltage term (3.5% over the same swing). The residual is about 1 nA at 0.45 V and stays within 0.6 to 2.2 nA between 0.35 and 0.6 V. Tying the pair's body to VDD instead of its own source raised the tail node by 70 mV, so the output stays linear up to about 0.6 V at tt.
