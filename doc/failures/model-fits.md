# model bench: large-signal fit of M13, M14 at slow

The first fit of the negative conductance held V1 with a voltage source and swept it across 0.3 V at four values of VCTL. As DC sweeps this took 2 to 9 minutes a sweep at slow, with gmin stepping at every point. As one slow transient of the same source it stopped with 'timestep too small' at a zero crossing of V1 at slow, with the trouble reported in the bias cell. Driving V1 through 5 kOhm, a sine in place of the triangle, vntol up to 100 uV, rshunt and trapezoidal integration all stopped the same way. The regenerative sign pairs of the detector and the squarer snap at each slow zero crossing of V1, and with the detector and squarer left out and V1 driven by a current triangle, the transient runs in 13 s at slow. The detector and squarer load V1 with gates alone, whose current the two halves of the triangle cancel, and they stay in the AC fit of the node capacitance. A current drive needs a positive net conductance, so VCTL is held at the points where the small-signal conductance across V1 is 1.5, 3 and 6 uS.

# model bench: OTA fitted at the start-up clamp

At fast the first fit held the OTA's output at the VCTL of the small-signal estimate, 0.24 V, where the start-up clamp conducts. The fit then gave an output conductance of 21 nS and an offset of -16 mV, and the model loop settled at 155 mV against the transistors' 144 mV. The OTA is now fitted at the VCTL where a first 200-cycle run of the model settles, 0.35 V at fast, and the model gives 146.5 mV.

# model bench: record too short for a slow model

The long model run was first sized from the frequency that the fitted Gm and C give. With the planted fault model_loads_twice the model ran 11% below that estimate, its record held 906 whole cycles, and the SFDR measurement stopped the bench, so the fault's row was not judged at all. The long run now takes its length from the frequency of the bench's own 200-cycle model run, and the faulted copy gives a frequency error of 11.2% at tt, which fails model_freq as it must.
