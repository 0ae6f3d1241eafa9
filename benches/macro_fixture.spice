* scopesine whole-macro fixture: supplies, EN rising at 10 us, the macro, its loads and noise; each bench adds VREF
.include kit_tt.spice
.include ../spice/scopesine.spice
.param vdd=1.2 vddd=1.2

* supplies and inputs
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
ven en_drive 0 pwl(0 0 10u 0 10.02u {vddd})
ren en_drive en 1k

xdut vdd vddd 0 en vref out0 out90 out180 out270 sq ready scopesine

* loads: 1 pF on each output, logic inputs on SQ and READY
cl0 out0 0 1p
cl1 out90 0 1p
cl2 out180 0 1p
cl3 out270 0 1p
csq sq 0 20f
cready ready 0 100f

* the circuit's own noise, as a seeded current into OUT0 over the first 100 us
.include ../build/noise/macro_noise.spice

* Gear against 'timestep too small'; reltol 5e-4 moved the figures at tt by under 0.1% from 1e-4
.option method=gear reltol=5e-4
