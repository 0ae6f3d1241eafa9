scopesine model bench: the transistor loop at the same corner, bias cell and core, EN rising at 10 us

.include header.spice
.include cells.spice
.include scopesine_core.spice
.include loop_values.spice

vsupply vdd 0 {vdd}
ven en_drive 0 pwl(0 0 10u 0 10.02u {vdd})
ren en_drive en 1k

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

.include macro_noise.spice

.option method=gear reltol=5e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out0) v(out90) v(out180) v(out270) v(xcore.vdet) v(xcore.vctl)
tran 100n 420u 0 100n
let out0 = v(out0)
let out90 = v(out90)
let out180 = v(out180)
let out270 = v(out270)
let vdet = v(xcore.vdet)
let vctl = v(xcore.vctl)
wrdata loop_transistor.dat out0 out90 out180 out270 vdet vctl
.endc

.end
