scopesine model loop: the fitted blocks closed into the oscillator and its amplitude loop

.include model_values.spice

* v1 is OUT0 - OUT180 and v2 is OUT90 - OUT270
nlossless v1 0 v2 lossless
nlossy 0 v2 v1 lossy
nneg vctl v1 negative
ndet v1 v2 vdet detect
nota vref vdet vctl amplifier
rzero vctl nzero {ota_r}
czero nzero 0 {ota_c}
cshunt vctl 0 {ota_cp}
vref vref 0 {vref}

.model lossless integrator gm={gm1} fg={fg1} imax={imax1} shape={shape1} g={g1} c={c1}
.model lossy integrator gm={gm2} fg={fg2} imax={imax2} shape={shape2} g={g2} c={c2}
.model negative steered_pair itail={neg_itail} vs={neg_vs} vk={neg_vk} r3={neg_r3} vt2={neg_vt2} shape={neg_shape}
.model detect detector offset={det_offset} gain={det_gain} tau={det_tau}
.model amplifier ota gm={ota_gm} imax={ota_imax} shape={ota_shape} offset={ota_offset} g={ota_g} vout={vctl_reg}

* The loop starts near its amplitude with VCTL at the steering point of the fit, and
* runs 40 slow cycles of the amplitude loop before the record.
.ic v(v1)={start_amp} v(v2)=0 v(nzero)={vctl_reg} v(vctl)={vctl_reg} v(vdet)={det_offset + det_gain * start_amp}

.control
pre_osdi scopesine.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(v1) v(v2) v(vdet) v(vctl)
tran $&tstep_value $&tstop_value 0 $&tstep_value
let v1 = v(v1)
let v2 = v(v2)
let vdet = v(vdet)
let vctl = v(vctl)
wrdata loop_model.dat v1 v2 vdet vctl
.endc

.end
