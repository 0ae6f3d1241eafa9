scopesine amplitude control swept over its range: spread of the lossy load current

.include kit_tt.spice
.param vdd=1.2

vsupply vdd 0 {vdd}
xbias vdd 0 vdd bias_ok ib_ll ib_ly ib_pk ib_ota ib_cmp bias_cgm
cok bias_ok 0 20f
xlossless vdd 0 vdd ib_ll out0 out180 out90 out270 out90 out270 integ_lossless
xlossy vdd 0 vdd ib_ly out0 out180 out90 out270 vctl vstr vcm vcm vcm integ_lossy
xdetector vdd 0 vdd ib_pk out0 out90 out180 out270 vcm vdet peak_det
xsquarer vdd 0 vdd ib_cmp out0 out180 sq comp_sq
cdet vdet 0 100f
csq sq 0 20f
cl0 out0 0 1p
cl1 out90 0 1p
cl2 out180 0 1p
cl3 out270 0 1p

* the OTA's place is taken by a source through the OTA's output resistance
vctl_drive vctl_src 0 0.3
rctl vctl_src vctl 100k

* a copy of the load at the lossy outputs' voltages, with its supply current measured
ecopy_a copy_a 0 out0 0 1
ecopy_b copy_b 0 out180 0 1
vcopy vdd copy_vdd 0
xcopy copy_vdd copy_a copy_b load_xc

.option method=gear reltol=1e-4
.control
set num_threads=1
dc vctl_drive 0 0.8 0.01
let iload = i(vcopy)
let cm = (v(out0) + v(out180)) / 2
meas dc iload_min min iload > /dev/null
meas dc iload_max max iload > /dev/null
meas dc iload_mean avg iload > /dev/null
meas dc cm_min min cm > /dev/null
meas dc cm_max max cm > /dev/null
let load_spread_pct = (iload_max - iload_min) / iload_mean * 100
let load_na = iload_mean * 1e9
let cm_spread_mv = (cm_max - cm_min) * 1e3
print load_spread_pct load_na cm_spread_mv
.endc

.end
