# cm_loop: bleeders at L 6 um slowed the common-mode loops

To cut the output conductance at V1 and V2, the bleeders MX1 to MX4 were lengthened from 2 to 6 um at the same W/L. Their gates load VBL, the output of the common-mode loop, with nine times the capacitance, and the pole there moved under the loop's crossover. The cm bench gave phase margins of 25 to 34 degrees, and the 2 f0 common-mode ripple rose from 0.4 to 0.9 mV at slow. A cascode over L 2 um bleeders was tried next, with its gate from a replica diode, but at fast only 0.39 V lies between VDD and the outputs, and the cascode ran in triode.

The bleeders stay at L 2 um. The conductance at V1 was taken out at its largest source instead, the dummy pair of integ_lossy (see the note on its shared source).
