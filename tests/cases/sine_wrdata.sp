wrdata sample for the measurement tests
* Writes sine.dat: two 160 kHz sines of 75 mV about 0.5 V in antiphase.
v0 out0 0 sin(0.5 0.075 160k)
v180 out180 0 sin(0.5 -0.075 160k)
r0 out0 0 1meg
r180 out180 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 25u
wrdata sine.dat out0 out180
.endc
.end
