# integ_lossless, integ_lossy: load starved by the tail mirror error

In the first closed-loop run (a hand run of the two integrators at tt, with ideal 1 uA bias and the amplitude control held fixed) the common mode of both integrators sat 45 mV below the replica level VCMR, and the cancelled loads carried almost nothing. The tails are copies of a unit diode at the same L, but the diode sits at Vds = Vgs (about 0.3 V) and the tails at about 0.45 V. The drain-induced barrier lowering of sg13_lv NMOS in weak inversion then puts 19% more current in every tail than its width ratio says (9.55 uA against 8 uA). The bleeders, sized for 8 uA, could not carry it, so the common-mode loop had to pull the node down until the loads were off.

The bleeders now carry the ratio that the tails really have (9.4u and 20.5u against the 2u output diode of the common-mode loop). The common mode then sits within a few mV of VCMR at tt and the loads run at their 36 nA.
