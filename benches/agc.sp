scopesine amplitude loop: a 10% step of VREF once the amplitude has settled

.include macro_fixture.spice

* amplitude reference, through 10 kOhm
vref_drive vref_src 0 pwl(0 0.251 450u 0.251 451u 0.2761)
rref vref_src vref 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out0) v(out90) v(out180) v(out270)
tran 100n 750u 0 100n
let out0 = v(out0)
let out90 = v(out90)
let out180 = v(out180)
let out270 = v(out270)
wrdata agc.dat out0 out90 out180 out270
echo "t_step = 450e-6" > agc.cfg
echo "t_stop = 750e-6" >> agc.cfg
.endc

.end
