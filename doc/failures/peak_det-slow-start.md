# peak_det: VDET overshoot after EN at slow

In a hand run of the detector deck at slow with a constant 150 mV input, VDET read 399 mV in the second period after EN and took about 20 us to come down to 255 mV. The diode on N and its mirror into P were W 64 um, L 8 um each, about 10 pF on N, charged by the 130 nA of the smaller sink copies. Until N settled, the mirror took too little off P, so P - N read high. The detector bench did not see it, because it measures from 17.5 us, but in the macro it would have told the amplitude loop that the outputs were large while they were still growing.

MDN and MMN are now W 32 um, L 4 um. W/L stays 8, so the steering pairs keep their headroom at 1.08 V, and the area, and with it the match of the mirror that weighs the whole N current, is half of what it was. In the same run VDET is within 4% of its final value one period after EN and settles by 10 us at slow. N filtered part of the 4 f0 ripple before, so that ripple grew from 6 to 8 mV, and the capacitor on VDET went from 7 x 7 to 11 x 11 um to keep the pole between 136 and 171 kHz.
