scopesine model bench: the transistor loop at the same corner, bias cell and core, started at the model's amplitude

.include header.spice
.include cells.spice
.include scopesine_core.spice
.include loop_values.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}

xbias vdd 0 en bias_ok ib_ll ib_ly ib_pk ib_ota ib_cmp bias_cgm
xcore vdd 0 en ib_ll ib_ly ib_pk ib_ota ib_cmp vref out0 out90 out180 out270 sq scopesine_core
xw_ll ib_ll 0 cparasitic c=20f
xw_ly ib_ly 0 cparasitic c=20f
xw_pk ib_pk 0 cparasitic c=20f
xw_ota ib_ota 0 cparasitic c=20f
xw_cmp ib_cmp 0 cparasitic c=20f
cok bias_ok 0 10f

vref_drive vref_src 0 {vref}
rref vref_src vref 10k

cl0 out0 0 1p
cl1 out90 0 1p
cl2 out180 0 1p
cl3 out270 0 1p
csq sq 0 20f

* V1 at its peak and V2 at zero, VDET where the model settles, and VCTL and the loop capacitor
* where the bench expects the amplitude loop to hold them. The loop capacitor moves by about
* 0.1 mV/us, so the amplitude loop takes hundreds of microseconds to correct a poor start.
.nodeset v(xbias.gate_n)=0.2 v(xbias.gate_p)={vdd-0.45}
.ic v(out0)={cm_v1 + amp / 2} v(out180)={cm_v1 - amp / 2} v(out90)={cm_v2} v(out270)={cm_v2}
+ v(xcore.vdet)={vdet0} v(xcore.vctl)={vctl0} v(xcore.xota.nc)={vctl0}
.csparam tstop={loop_stop}

.option method=gear reltol=5e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out0) v(out90) v(out180) v(out270) v(xcore.vdet) v(xcore.vctl)
tran 100n $&tstop 0 100n
let out0 = v(out0)
let out90 = v(out90)
let out180 = v(out180)
let out270 = v(out270)
let vdet = v(xcore.vdet)
let vctl = v(xcore.vctl)
wrdata loop_transistor.dat out0 out90 out180 out270 vdet vctl
.endc

.end
