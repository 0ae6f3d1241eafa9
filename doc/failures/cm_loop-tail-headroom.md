# cm_loop: sense tails in triode at slow devices, 1.08 V and 85 C

At ss, 1.08 V, 85 C with bcs passives the macro gave 5.41% THD and 4.06 mV of 2 f0 ripple on the common mode, and the cm bench gave a loop gain at 2 f0 of only 3.0 (lossless) and 5.4 (lossy). An operating point of the two integrators there (the cm bench's netlist with `op` and the device currents printed) showed the cause. The sense devices were W 1 um, L 10 um, and needed 0.48 to 0.54 V of Vgs at 1.1 uA, while the outputs sat at 0.59 to 0.64 V. That left 0.10 to 0.12 V across the switch and the 2 unit tail, whose Vdsat is 0.19 V there, so the tails ran in triode. A tail with a low output resistance takes most of a single-ended input change as tail current through the input device, and only about a fifth of gm v reached VBL in place of half. The loop's unity-gain frequency halved. The tail in triode also carried less than its ratio, so the bleeders needed more current than the balanced pairs give, and the lossless common mode sat 60 mV under VCMR. The loads then drew twice their current, and with it twice the 2 f0 current.

The sense devices are now W 2 um, L 4 um. Their Vgs is about 0.1 V lower, which keeps the tails in saturation with at least 60 mV to spare at every corner and crossing, and their gm is nearly twice as large. Three things followed from that, each found in a run.

- The lossy loop crossed over near the pole at VBL, which the gates of its large bleeders set (phase margin 43 degrees at tt). Shortening the lossy bleeders to L 1.2 um moved that pole up, but their output conductance at V1 cut the start-up growth at fast from 0.34 to 0.09 e-folds a cycle, and the macro was still growing at 500 us there. The lossy bleeders are now split. MX3, MX4 (L 2 um) under VBL carry about half of the node current, and MXF3, MXF4 (L 4 um) carry a fixed half from PB, the steering source's bias. The gates on VBL are half as large as before and the loop gain at 2 f0 halves, which the lossy loop can spare.
- With the lower overdrive, the pairs' gain falls over the 75 mV swing of each output, so a pair that works off balance turns the differential swing into a 2 f0 current at VBL. The bleeders had been sized for the tails' real current, which left every pair at 46% to 54%, and the 2 f0 ripple at tt rose from 0.29 to 0.74 mV. The bleeders of the lossless integrator are now 6.5/2 of MPD (from 7/2), which puts its pairs at 49% to 50% at every corner.
- The lossy integrator's pairs sat between 47% and 52% over the corners and crossings in regulation, and no single width centres them all (with the fixed half of the bleeders they sit at 43% to 55%). Its loop now senses VCM, the midpoint of R4, so its pairs see no swing at all and their balance does not matter. The pole of R4 and the sense gates costs the lossy loop a few degrees of phase margin.

On the extracted integrators the cm bench now gives a loop gain at 2 f0 of 9.3 to 10.8 (lossless) and 8.1 to 9.5 (lossy) over tt, slow, fast and slow_hot, with phase margins of at least 71 and 62 degrees (`signoff sim signoff/scopesine.toml cm --corner tt,slow,fast,slow_hot --samples 0`). The macro gives a THD of 0.22, 0.49, 0.69 and 0.51% and a 2 f0 ripple of 0.13, 0.17, 0.50 and 0.39 mV at tt, slow, fast and slow_hot, and the start-up growth is 0.68, 0.88, 0.35 and 0.52 e-folds a cycle (`signoff sim signoff/scopesine.toml macro --corner tt,slow,fast,slow_hot --samples 0`).
