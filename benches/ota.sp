scopesine amplitude OTA: gm, input offset and the start-up clamp, fed as in the macro

.include kit_tt.spice
.param vdd=1.2 vddd=1.2
.param vdet=0.251

vsupply vdd 0 {vdd}
xbias vdd 0 vdd bias_ok ib_ll ib_ly ib_pk ib_ota ib_cmp bias_cgm
cok bias_ok 0 20f
xload_ll ib_ll ib_ll 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_pk ib_pk ib_pk 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=1u l=4u ng=1

* The lossy integrator gives VSTR and takes VCTL at its steering pair; its inputs sit at its own
* common mode, and the steering end that gives M13, M14 no current keeps its operating point stable.
xlossy vdd 0 vdd ib_ly out0 out180 vcm vcm vctl_ly vstr vcm vcm vcm integ_lossy
vctl_ly vctl_ly 0 {vdd}
cl0 out0 0 1p
cl1 out180 0 1p

* inputs through the source impedances of the macro
vref_drive vref_src 0 0.251
rref vref_src vref 10k
vdet_drive vdet_src 0 dc {vdet} ac 1
rdet vdet_src vdet 10k

* VCTL held 40 mV over VSTR, near the regulated point, and its current measured
ehold hold 0 vstr 0 1
vhold hold vctl_h 0.04
vmeas vctl_h vctl 0
xota vdd 0 vdd ib_ota vref vdet vstr vctl agc_ota

.option method=gear reltol=1e-4
.control
set num_threads=1

* small-signal gm into the held output
op
let clamp_off_na = @n.xota.xmks.nsg13_lv_pmos[ids] * 1e9
print clamp_off_na
ac lin 1 1k 1k
let ota_gm_ns = mag(i(vmeas)) * 1e9
print ota_gm_ns

* input offset: VDET where the output current crosses zero, above the range where the clamp runs
dc vdet_drive 0.21 0.29 0.2m
let iout = i(vmeas)
meas dc vzero when iout=0 cross=1 > /dev/null
let offset_mv = (vzero - 0.251) * 1e3
print offset_mv

* clamp with VDET at zero, as at the start of the wake-up
alter vdet_drive dc = 0
op
let clamp_on_na = @n.xota.xmks.nsg13_lv_pmos[ids] * 1e9
print clamp_on_na
.endc

.end
