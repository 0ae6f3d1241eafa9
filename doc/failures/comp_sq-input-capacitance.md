# comp_sq: input capacitance near the trip point

With 5 um wide input devices the AC input capacitance was 9 fF on the conducting side but 42 fF on the other side at slow, with the inputs 20 mV apart. Close to the trip point the positive feedback gives the drain of the off device a large gain from its gate, and the gate-drain overlap is multiplied by it.

We halved the input devices to 2.5 um by 0.5 um. The current is the same, so gm in weak inversion hardly changes, and the worst measured input capacitance is now 19 fF at slow against the 30 fF limit. The offset grows by about the square root of two, which moves the duty cycle by well under 1% at 150 mV.
