# model bench: transistor loop started at the model's VCTL

The short transistor loop first started with VCTL and the loop capacitor of agc_ota at the VCTL where the model loop settles. At fast that is 0.351 V, while the transistors regulate at 0.292 V. The steering is flat there, so the 4% by which the fitted M13, M14 conductance misses the measured one is 60 mV of VCTL. The loop's amplitude fell to 96 mV and its frequency read 0.27% above that of the 420 us run from noise, and the amplitude loop needs several hundred microseconds to recover from such a start. VCTL now starts where the measured small-signal steering gives the model's M13, M14 conductance, 0.313 V at fast. The frequency then reads 0.061% high at fast and 0.013% or less at tt, slow and slow_hot.

The first short runs started from the 200-cycle model run, where the OTA is still fitted at the small-signal estimate of VCTL. At fast that run settles at 155 mV instead of the 146.5 mV of the long run, so the transistor loop now starts from the long model run.
