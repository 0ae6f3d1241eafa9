scopesine whole macro: wake-up and steady state at one corner

.include macro_fixture.spice

* EN rises at 10 us
ven en_drive 0 pwl(0 0 10u 0 10.02u {vddd})
ren en_drive en 1k

* the circuit's own noise, as a seeded current into OUT0 over the first 100 us (6 pA/rtHz at f0,
* samples 500 ns apart): the oscillation starts from it
.include ../build/noise/macro_noise_500ns.spice

* amplitude reference, through 10 kOhm
vref_drive vref_src 0 0.251
rref vref_src vref 10k

.control
set num_threads=1
* undo ngspice's cut of trtol to 1 for the XSPICE bridges (see macro_fixture.spice)
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(out0) v(out90) v(out180) v(out270) v(sq) v(ready) v(en) i(vsupply) i(vlogic)
+ v(xdut.xcore.xlossless.t3) v(xdut.xcore.xlossless.t4) v(xdut.xcore.xlossy.t11)
+ v(xdut.xcore.xlossy.t12) v(xdut.xcore.xlossy.t15) v(xdut.xcore.xlossy.t16)
+ v(vref) v(xdut.xcore.vdet) v(xdut.xcore.vctl) v(xdut.xcore.vstr)
tran 100n 500u 0 80n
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
let vref = v(vref)
let vdet = v(xdut.xcore.vdet)
let vctl = v(xdut.xcore.vctl)
let vstr = v(xdut.xcore.vstr)
let i_vdd = -i(vsupply)
let i_vddd = -i(vlogic)
wrdata macro.dat out0 out90 out180 out270 sq ready en i_vdd i_vddd vds_tail vref vdet vctl vstr
echo "t_en = 10e-6" > macro.cfg
echo "t_stop = 500e-6" >> macro.cfg
.endc

.end
