# load_xc: second harmonic from the cancelled loads

The diode and cross-coupled devices of each load run in weak inversion, so their currents are exponential in the 75 mV swing of each output, and each node draws a common-mode current at 2 f0 about as large as the load's DC current. At 36 nA a side this was the largest single source of 2 f0 current at V2, and the THD of the first cut (0.54% at tt, 1.05% at slow) was mostly this second harmonic.

The loads now have a third of the W/L (1 um and 0.8 um at L 30 um), so that at the replica's current density they carry about 12 nA a side. A run of the macro at slow with the device currents saved showed the load's 2 f0 current falling to 7.5 nA a node. The rest of the 2 f0 current at V1 then came from the tails of M13, M14 and the dummy pair, modulated by the amplitude loop's 2 f0 ripple, which the detector and the OTA now keep small.
