* scopesine whole-macro fixture: supplies, the macro, its loads and the solver settings; each bench adds EN, VREF and its start
.include kit_tt.spice
.include ../spice/scopesine.spice
.param vdd=1.2 vddd=1.2

* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

xdut vdd vddd 0 en vref out0 out90 out180 out270 sq ready scopesine

* loads: 1 pF on each output, logic inputs on SQ and READY
cl0 out0 0 1p
cl1 out90 0 1p
cl2 out180 0 1p
cl3 out270 0 1p
csq sq 0 20f
cready ready 0 100f

* Gear against 'timestep too small', reltol 1e-3 and KLU. Each bench also sets xtrtol=7 and an
* 80 ns step limit: the d_cosim bridges make ngspice cut trtol from 7 to 1 for the whole circuit,
* which cost 1.36 times the Newton iterations. Against the former reltol 5e-4, trtol 1, 100 ns and
* SPARSE, these settings moved frequency, amplitude, THD and phase at tt and slow_hot by at most
* 0.02%, 0.15%, 0.005 points and 0.004 deg, for 0.44 times the iterations (doc/datasheet.md,
* Benchmark). With 100 ns the frequency fell 0.13% at slow_hot, and the agc bench stopped with
* 'timestep too small' at slow.
* The operating point: with EN low every block is off and many nodes float on leakage, so Newton
* from zero fails (noopiter skips it) and, at slow (-40 C), gmin and source stepping failed too and
* ngspice fell back to its transient operating point. A 1 TOhm shunt from every node (gshunt),
* 2 nW of the 104 uW at tt, lets dynamic gmin stepping converge at all four corners.
.option method=gear reltol=1e-3 klu noopiter gshunt=1e-12
