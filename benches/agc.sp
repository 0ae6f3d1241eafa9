scopesine amplitude loop: a 10% step of VREF once the amplitude has settled

.include macro_fixture.spice

* The wake-up of the macro bench: EN rises at 10 us and the oscillation starts from the seeded noise.
* The step stays at 450 us: at slow the envelope still fell by 1.6 mV over the ten cycles before a
* step at 400 us, and the overshoot read 9.3% against 11.9%. The run ends 250 us after the step in
* place of 300 us. drift_before_pct and drift_after_pct give the change from the ten cycles before
* each settled window to the window, as a share of the step's change. A start near the operating
* amplitude, from a kick and the loop filter preset, settled no sooner: the loop's zero at 3.8 kHz,
* and at fast a time constant near 100 us, left 5 to 10% of the step's change to settle at 300 us
* at slow and fast.
ven en_drive 0 pwl(0 0 10u 0 10.02u {vddd})
ren en_drive en 1k
.include ../build/noise/macro_noise_500ns.spice

* amplitude reference, through 10 kOhm, 10% up at 450 us
vref_drive vref_src 0 pwl(0 0.251 450u 0.251 451u 0.2761)
rref vref_src vref 10k

.control
set num_threads=1
* undo ngspice's cut of trtol to 1 for the XSPICE bridges (see macro_fixture.spice); with a step
* limit of 100 ns in place of 80 ns the run stopped with 'timestep too small' at slow
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(out0) v(out90) v(out180) v(out270)
tran 100n 700u 0 80n
let out0 = v(out0)
let out90 = v(out90)
let out180 = v(out180)
let out270 = v(out270)
wrdata agc.dat out0 out90 out180 out270
echo "t_step = 450e-6" > agc.cfg
echo "t_stop = 700e-6" >> agc.cfg
.endc

.end
