# cm_loop: 20% second harmonic from the sense pairs

With the first common-mode loop, in a hand run of the two integrators at tt with ideal 1 uA bias and a behavioural amplitude control in the bench, each output carried 17 to 20% of second harmonic at tt, while the differential signals were clean (0.35 mV at 2 f0 against 150 mV). The common mode moved by 15 mV at 2 f0. The sense pairs were W 4 um, L 1 um in weak inversion, so their linear range was about 50 mV against 75 mV of swing on each output. Because the pairs also sat far from balance (see the note on the starved load), the sum of their two currents kept a large even-order term, and the loop drove the bleeders with it.

The sense devices are now W 1 um, L 10 um in strong inversion, with twice the tail current, and the bleeders are resized so that the pairs work near balance. In the same hand run the 2 f0 common-mode ripple fell to 0.3 mV and the THD to about 0.5% at tt.
