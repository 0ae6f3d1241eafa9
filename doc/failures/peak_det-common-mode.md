# peak_det: set point moved with the common mode

In the first cut the set point followed the common mode of the outputs. With VREF fixed, the amplitude at which VDET equals VREF went from 166 mV at a common mode of 0.5 V to 128 mV at 1.0 V (tt, detector bench), and the fast and slow corners moved the same way.

The cause was the sink at X. Its drain sits at X, which follows the common mode from 0.3 to 0.75 V, and its current rose from 269 to 346 nA over that range, while the PMOS source that feeds the rectifiers stayed at 350 nA. The difference flows in MF1 together with the R1 current, and MF3 copies both into R2, so VDET carried a term of about 80 nA times 750 kOhm that has nothing to do with the amplitude.

We now take the PMOS diode current through MK2, an NMOS as wide as the four rectifiers together with its gate on VCM. Its source sits at the rectifiers' source voltage, so the NMOS that sets the PMOS mirror sees the same drain voltage as the sink at X and the two currents track. The error fell to 3 to 5 nA, and with VREF at 0.251 V the set point is 148.6 to 150.5 mV from 0.5 to 1.0 V at tt, slow and fast. The one case left outside is slow at 1.0 V (197 mV), where 1.08 V leaves the rectifiers no drain voltage. At slow the cell holds up to a common mode of 0.9 V.
