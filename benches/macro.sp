scopesine whole macro: wake-up and steady state at one corner

.include kit_tt.spice
.include ../spice/scopesine.spice
.param vdd=1.2 vddd=1.2


* supplies and inputs
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
ven en_drive 0 pwl(0 0 10u 0 10.02u {vddd})
ren en_drive en 1k
vref_drive vref_src 0 0.251
rref vref_src vref 10k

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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out0) v(out90) v(out180) v(out270) v(sq) v(ready) v(en) i(vsupply) i(vlogic)
+ v(xdut.xcore.xlossless.t3) v(xdut.xcore.xlossless.t4) v(xdut.xcore.xlossy.t11)
+ v(xdut.xcore.xlossy.t12) v(xdut.xcore.xlossy.t15) v(xdut.xcore.xlossy.t16)
tran 100n 500u 0 100n
let lossless_tail = (v(xdut.xcore.xlossless.t3) + v(xdut.xcore.xlossless.t4) - abs(v(xdut.xcore.xlossless.t3) - v(xdut.xcore.xlossless.t4))) / 2
let lossy_tail = (v(xdut.xcore.xlossy.t11) + v(xdut.xcore.xlossy.t12) - abs(v(xdut.xcore.xlossy.t11) - v(xdut.xcore.xlossy.t12))) / 2
let steered_tail = (v(xdut.xcore.xlossy.t15) + v(xdut.xcore.xlossy.t16) - abs(v(xdut.xcore.xlossy.t15) - v(xdut.xcore.xlossy.t16))) / 2
let main_tail = (lossless_tail + lossy_tail - abs(lossless_tail - lossy_tail)) / 2
let vds_tail = (main_tail + steered_tail - abs(main_tail - steered_tail)) / 2
let out0 = v(out0)
let out90 = v(out90)
let out180 = v(out180)
let out270 = v(out270)
let sq = v(sq)
let ready = v(ready)
let en = v(en)
let i_vdd = -i(vsupply)
let i_vddd = -i(vlogic)
wrdata macro.dat out0 out90 out180 out270 sq ready en i_vdd i_vddd vds_tail
echo "t_en = 10e-6" > macro.cfg
echo "t_stop = 500e-6" >> macro.cfg
.endc

.end
