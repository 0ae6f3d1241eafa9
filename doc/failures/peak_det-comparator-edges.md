# peak_det: comparator edges stopped the macro

The detector that steered each pair's sink copies with a comparator on the sign of the pair met its block targets, but the whole macro never finished with it. In `signoff sim macro --corner tt` the transient stopped with a timestep too small at 103.7 us, about when the amplitude first overshoots to 270 mV, after 3.4 minutes of CPU for those 103 us. The supply current showed spikes from 87 to 125 uA at each comparator edge, and ngspice took its steps in bursts around them. The comparators had a latch (cross-coupled loads at 1.2 times the diode), a second stage and rail-to-rail inverters driving the switch gates, so every zero crossing of OUT0 - OUT180 or OUT90 - OUT270 brought a regenerative edge of a few ns. Slowing the inverters only moved the stop, and the detector bench itself needed 5 ns steps.

The cell now has no edge inside. Each pair's sign comes from a differential pair whose PMOS loads are cross-coupled at half the diode, which gives a gain of three near zero and no hysteresis. Its two currents are copied into stacks of two NMOS diodes, so each steering line swings smoothly between VSS and two VGS, and NMOS differential pairs with their common source on the sink copies do the steering. The starved side of the drive only drifts up to VDD or down to VSS at the speed of its tens of nA. With this cell the macro bench runs to 500 us at tt, slow and fast. The number of accepted timepoints is within 2% of the run with the behavioural detector, and the extra CPU time, about 40%, comes from the 110 devices the cell adds, not from the solver. The detector bench now runs with 20 ns steps.
