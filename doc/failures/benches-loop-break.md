# cm bench: loop broken through too small an inductor

The cm bench breaks each common-mode loop at its sense inputs, closed for DC through an inductor and driven for AC through a capacitor. With 1 H the inductor is only 6 kOhm at 1 kHz, while the common-mode impedance of an output node is several hundred kOhm. The test source then drove the output through the inductor, and at slow the return ratio read 1 at 1 kHz with a phase of 167 degrees, which gave a phase margin of 427 degrees. The inductors are now 1 MH, and the margins read 48 to 71 degrees at every corner.

# load bench: operating point of the loop under mismatch

The load bench takes its voltages from the whole loop at its operating point. With mismatch, 12 of 90 samples at slow stopped with 'timestep too small' in the transient fallback of the operating point. The bench now uses Gear integration with reltol 1e-4, as the macro bench does, and all 30 samples at slow converge.
