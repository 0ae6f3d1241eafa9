# peak_det: a max-minus-mean detector lost its accuracy in the output mirrors

The first attempt at a proportional detector took the largest of the four outputs with flipped voltage followers sharing one source node, and the mean of the four with one follower on each output. Four resistors from the shared node to the single followers then carry 4 max - (OUT0 + OUT90 + OUT180 + OUT270) over R, which is 3.6 times the single-ended amplitude and holds no common mode. A copy of each follower's sink brought that current out, and the followers' own bias was taken off again with matched units.

The front end worked. In a prototype deck run by hand at tt with an ideal 1 uA, the resistor current sat within 1% of the ideal value at tt, slow and fast once the source follower's body effect (a slope of 0.87 to 0.90) was counted. The output did not. Each sink carries the follower bias as well as the signal, and the bias of four followers was about twice the signal current, so a 1% error in the units that take it off became 2% of the set point. Over eight mismatch seeds at tt the output stage alone spread from 0.99 to 1.26 of its nominal gain, and at fast the NMOS units at different drain voltages moved the set point by 4.6%. The followers' own dynamic errors made it worse, because the mean needs the sum of the four sinks, in which their even-order errors add.

We changed the topology. The cell now converts each differential pair linearly (two followers with a resistor between them) and steers the sink copies with the sign of the pair from a comparator, so that the larger copy goes to P and the smaller to N. P - N is then twice the rectified current, with the follower bias cancelled by the steering itself, and the offsets of the followers and comparators enter only to second order. The same prototype gave a V-I gain spread of 0.02% over six seeds. The comparators are led by a sixth of the quadrature pair, which puts their decision about 10 degrees early and cancels their 100 to 250 ns delay. Without the lead, a delay of 250 ns at slow would take about 1.6% off the rectified mean, (omega tau) squared over 4.
