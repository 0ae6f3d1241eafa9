# integ_lossy: steering source out of saturation at slow

With the extracted integrators and the reworked amplitude loop, the steer bench at slow (`signoff sim signoff/scopesine.toml steer --corner tt,slow,fast`) gave a spread of the lossy load current of 73% over the VCTL sweep, against 16% at tt and 14% at fast, and the outputs' common mode moved by 32 mV. Nearly all of the change came in the upper half of the sweep, once VCTL passed VSTR.

The cause was the common source PT of the steering pair MS1, MS2. It sits one VSG above the lower of VCTL and VSTR, and VSTR was the VGS of MST, W 1 um, L 8 um, 0.466 V at slow. In a hand run of the steer deck at slow with PT saved, PT rose to 1.02 V once the current went to the dummy pair, which left the steering source MPS 60 mV under a supply of 1.08 V. MPS then gave about 5% less current, the dummy tails eight times that, and the common-mode loop could only take up that imbalance with a shift of the common mode, which the load diodes follow exponentially at -40 C. The regulated point at slow lies 39 mV above VSTR, so the amplitude loop worked on that slope.

MST is now W 2 um, L 4 um, which puts VSTR at 0.375 V at slow, 0.333 V at tt and 0.301 V at fast. MPS keeps 0.12 V or more, and in the same bench the spread is 13, 15 and 14% with the common mode moving 8.5, 6.6 and 12.5 mV at tt, slow and fast. What is left at tt and fast comes from the other end of the sweep, where MS1 runs with little drain voltage, and the loop does not sit there. W 4 um, L 2 um gave 10% at slow, but took VSTR down to 0.20 V at fast. There VCTL sits near 0.11 V during the growth (the macro bench at fast gives vstr_vctl_start_mv = 191 with the size chosen), so the steering would keep part of the start-up tail from M13, M14.

The regulated VCTL moved down with VSTR, to 0.29 V at fast, further from the 0.4 V or so of the OTA's mirror diode. On the ota bench, which holds VCTL 40 mV over VSTR, the OTA's offset at fast went from -5.8 to -12.0 mV, and in the macro at fast VDET - VREF went from -5.5 to -9.0 mV and the amplitude from 146.7 to 144.6 mV, inside the aim of 135 to 165 mV.
