# integ_lossy: dummy pair on a shared source

The dummy pair took the steered tail that M13, M14 do not need, from one tail on a shared source node. Its gates sit on VCM, so a differential voltage at V1 sees each dummy drain as a plain common-source device, with no degeneration. An AC run of a copy of the lossy integrator at the loop's operating point gave 5.6 uS of gds in each dummy device at tt, 2.8 uS of differential conductance, against 1.1 uS for everything else at V1. It made the loss at V1 depend on temperature, and at fast the start-up tail could hardly overcome it.

Each dummy device now has its own tail and switch, like M13 and M14, so its tail cascodes it. The same AC run gives 1.1 uS at V1 in all at tt, 0.9 uS at slow and 1.0 uS at fast with the amplitude control at the end that gives M13, M14 no current.
