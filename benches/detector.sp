scopesine detector testbench: peak_det and agc_ota, amplitude loop open
.include kit_tt.spice

.param vdd=1.2
.param cm=0.7
* amp is the peak of one output, so the differential peak is twice it
.param amp=0.075
.param vref=0.251
.param vstr=0.45
.option method=gear reltol=1e-4

* supplies and enable
vdd vdd 0 {vdd}
ven ens 0 pulse(0 {vdd} 1u 20n 20n 1 2)
ren ens en 10k

* quadrature outputs, each through 10 kOhm
v0 s0 0 sin({cm} {amp} 160k 0 0 0)
v90 s90 0 sin({cm} {amp} 160k 0 0 90)
v180 s180 0 sin({cm} {amp} 160k 0 0 180)
v270 s270 0 sin({cm} {amp} 160k 0 0 270)
r0 s0 out0 10k
r90 s90 out90 10k
r180 s180 out180 10k
r270 s270 out270 10k
vcm scm 0 {cm}
rcm scm vcm 20k

* references
vref sref 0 {vref}
rref sref vref 10k
vstr sstr 0 {vstr}
rstr sstr vstr 40k

* bias currents from the bias cell
ib1 vdd ib1 1u
ib2 vdd ib2 1u

xdet vdd 0 en ib1 out0 out90 out180 out270 vcm vdet peak_det
xota vdd 0 en ib2 vref vdet vstr vctl agc_ota

* steering pair gate
cload vctl 0 300f

* second OTA with its output held, for gm by AC
ib3 vdd ib3 1u
vdet3 sdet3 0 dc {vref} ac 1
rdet3 sdet3 vdet3 10k
vhold vctl3 0 {vstr}
xgm vdd 0 vdd ib3 vref vdet3 vstr vctl3 agc_ota

.control
set num_threads=1

* VDET at 130, 170 and 150 mV, averaged over the last ten cycles
alterparam amp = 0.065
reset
tran 20n 100u
meas tran vlo avg v(vdet) from=37.5u to=100u
set vlo = "$&vlo"

alterparam amp = 0.085
reset
tran 20n 100u
meas tran vhi avg v(vdet) from=37.5u to=100u
meas tran vrefnode avg v(vref) from=37.5u to=100u
set vhi = "$&vhi"
set vrefnode = "$&vrefnode"

alterparam amp = 0.075
reset
tran 20n 100u
meas tran vnom avg v(vdet) from=37.5u to=100u
meas tran vpp pp v(vdet) from=37.5u to=100u

* set point by linear interpolation between 130 and 170 mV
let vdet_mv = 1000 * vnom
let ripple_mv = 1000 * vpp
let setpoint_mv = 2000 * (0.065 + ($vrefnode - $vlo) * 0.02 / ($vhi - $vlo))
print vdet_mv setpoint_mv ripple_mv

* gm into the held output
ac lin 1 1k 1k
let ota_gm_us = 1e6 * mag(i(vhold))
print ota_gm_us
.endc
.end
