# integ_lossless: quadrature error from the conductance at V2

The first loop (the same kind of hand run at tt, ideal bias, behavioural amplitude control) gave 87.0 and 93.1 degrees between adjacent outputs at tt, an error of 3 degrees against a limit of 3. The conductance at each V2 node is about 1.7 uS, mostly the output conductance of M1, M2 (L 2 um, boosted only six times by the degeneration) and of the bleeders. It turns the lossless integrator's 90 degrees into 90 minus G/(omega C). A capacitor across R1 would add a lead and make this worse, so it was not used.

We put a lag of the same size in front of the pair instead: 27 kOhm of rppd in series with each gate and 0.94 pF between the gates. The lag omega R C tracks the integrator, because both follow R times C over corners. The error is now 0.76 degrees at tt in the macro bench of the final signoff run.
