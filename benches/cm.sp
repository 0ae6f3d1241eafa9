scopesine common-mode loops, each broken at its sense inputs for AC

.include kit_tt.spice
.param vdd=1.2

vsupply vdd 0 {vdd}
xbias vdd 0 vdd bias_ok ib_ll ib_ly ib_pk ib_ota ib_cmp bias_cgm
cok bias_ok 0 20f

* The loop with the steering at the end that gives M13, M14 no current. The dummy pair then takes
* the same tail, so each output carries its running common-mode current, and the cross-coupled pair
* cannot latch the DC operating point.
xlossless vdd 0 vdd ib_ll out0 out180 out90 out270 cma_ll cmb_ll integ_lossless
xlossy vdd 0 vdd ib_ly out0 out180 out90 out270 vdd vstr vcm cma_ly cmb_ly integ_lossy
xdetector vdd 0 vdd ib_pk out0 out90 out180 out270 vcm vdet peak_det
xsquarer vdd 0 vdd ib_cmp out0 out180 sq comp_sq
cdet vdet 0 100f
csq sq 0 20f
cl0 out0 0 1p
cl1 out90 0 1p
cl2 out180 0 1p
cl3 out270 0 1p

* Each sense input is closed for DC through 1 MH and driven for AC through 1 F. The lossy
* integrator senses the midpoint of R4, as in the macro.
lla out90 cma_ll 1e6
llb out270 cmb_ll 1e6
cla inj_ll cma_ll 1
clb inj_ll cmb_ll 1
vinj_ll inj_ll 0 dc 0 ac 1
lya vcm cma_ly 1e6
lyb vcm cmb_ly 1e6
cya inj_ly cma_ly 1
cyb inj_ly cmb_ly 1
vinj_ly inj_ly 0 dc 0 ac 0

.option method=gear reltol=1e-4
.control
set num_threads=1
ac dec 40 1k 200meg
let t_ll = -(v(out90) + v(out270)) / 2
let mag_ll = mag(t_ll)
let ph_ll = cph(t_ll) * 180 / pi
meas ac fu_ll when mag_ll=1 fall=1 > /dev/null
meas ac phu_ll find ph_ll at=fu_ll > /dev/null
meas ac ph0_ll find ph_ll at=1k > /dev/null
meas ac g2f0_ll find mag_ll at=320k > /dev/null
alter vinj_ll acmag = 0
alter vinj_ly acmag = 1
ac dec 40 1k 200meg
let t_ly = -v(vcm)
let mag_ly = mag(t_ly)
let ph_ly = cph(t_ly) * 180 / pi
meas ac fu_ly when mag_ly=1 fall=1 > /dev/null
meas ac phu_ly find ph_ly at=fu_ly > /dev/null
meas ac ph0_ly find ph_ly at=1k > /dev/null
meas ac g2f0_ly find mag_ly at=320k > /dev/null
* the unwrapped phase may start at a multiple of 360 degrees
let pm_lossless_deg = 180 + ac1.phu_ll - 360 * floor((ac1.ph0_ll + 180) / 360)
let pm_lossy_deg = 180 + phu_ly - 360 * floor((ph0_ly + 180) / 360)
let fu_lossless_mhz = ac1.fu_ll / 1e6
let fu_lossy_mhz = fu_ly / 1e6
let gain_2f0_lossless = ac1.g2f0_ll
let gain_2f0_lossy = g2f0_ly
print pm_lossless_deg pm_lossy_deg fu_lossless_mhz fu_lossy_mhz gain_2f0_lossless gain_2f0_lossy
.endc

.end
