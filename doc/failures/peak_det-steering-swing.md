# peak_det: steering swing too small at fast

The first soft drive put one NMOS diode under each steering line, so a line swung between VSS and one VGS. At fast that is about 0.17 V, and at 85 C the steering pairs need about 6 n Vt, 0.24 V, to leave under 0.2% of a sink copy on the wrong side. In a hand run of the detector deck at fast, with current probes on one steering pair, 1.4% of the copy went the wrong way on average and up to 5% near the crossings, and since that share of the follower bias cancels between P and N, VDET fell by 3%. With an ideal 0.6 uA unit current at fast it fell by 5%.

Longer diodes raised the swing but slowed the drive, so that at slow the steering came 260 ns late and the 4 f0 ripple grew from 8 to 11 mV. The lines now sit on two diodes in series, W 0.15 um, L 16 um each, fed by a copy of the pair current, and the steering devices are W 3 um, L 0.35 um, so they stay in weak inversion. The drive's tail went from two to three units to keep it fast, and a lead pair on a seventh of the main tail adds the quadrature pair, so the steering turns about 8 degrees early. In `signoff sim detector --corner tt,slow,fast` the set point now moves by 0.7%, 1.1% and 2.1% over the unit-current sweep from 0.6 to 1.5 uA.
