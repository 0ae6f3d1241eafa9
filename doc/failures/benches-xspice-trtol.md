# macro and agc benches: the sequencer's bridges cut trtol for the whole circuit

With any XSPICE 'A' device in the circuit, ngspice sets trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"), for every analog node and not only for the bridges. The sequencer's d_cosim instance and its adc and dac bridges are such devices, so the macro bench stepped the whole loop at a seventh of the usual truncation-error allowance: 94 300 Newton iterations for 500 us at tt, of which the bridges' own events took about 2%. `set xtrtol=7` in the deck's control section restores the default (ngspice then prints "Override trtol to 7"); with the bridges removed instead, the run took the same iterations and gave the same figures.

With trtol 7 the step sits at its limit for most of each cycle, and the frequency then follows that limit: at tt it read 159.99 kHz with 100 ns, 160.15 kHz with 80 ns and 160.28 kHz with 60 ns, against 160.13 kHz from the old settings and 160.23 kHz with reltol 1e-4. The benches keep 80 ns.

# macro bench: no DC operating point with EN low at slow

With EN low every block is off, and at slow (-40 C) many nodes float on sub-femtoampere leakage. Newton from zero failed at every corner, and at slow dynamic gmin stepping, true gmin stepping and source stepping failed as well, so the run started from ngspice's transient operating point. Nodesets on every node of that solution did not help, and neither did more gmin or source steps. A shunt of 1e-12 S from every node (gshunt), 2 nW at tt against 104 uW, lets dynamic gmin stepping converge at all four corners.
