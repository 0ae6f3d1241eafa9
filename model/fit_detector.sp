scopesine model fit: detector on quadrature sines whose amplitude steps, loaded by the amplitude OTA

.include header.spice
.include cells.spice
.include fit_values.spice

vsupply vdd 0 {vdd}

xbias vdd 0 vdd ok ll ly pk ota cmp bias_cgm
xrx_ll ll ll 0 0 sg13_lv_nmos w=1u l=4u ng=1
xrx_ly ly ly 0 0 sg13_lv_nmos w=1u l=4u ng=1
xrx_cmp cmp cmp 0 0 sg13_lv_nmos w=1u l=4u ng=1
cok ok 0 20f

* Outputs at the loop's common modes and estimated frequency, through 10 kOhm. The differential
* peak steps from 130 to 170 mV at 20 us, over 1 us.
.param a1=0.13 a2=0.17 tstep=20u
bamp amp 0 v={a1} + ({a2} - {a1}) * min(max((time - {tstep}) / 1u, 0), 1)
b0 s0 0 v={cm_v1} + v(amp) / 2 * cos(2 * pi * {f_est} * time)
b90 s90 0 v={cm_v2} + v(amp) / 2 * sin(2 * pi * {f_est} * time)
b180 s180 0 v={cm_v1} - v(amp) / 2 * cos(2 * pi * {f_est} * time)
b270 s270 0 v={cm_v2} - v(amp) / 2 * sin(2 * pi * {f_est} * time)
r0 s0 out0 10k
r90 s90 out90 10k
r180 s180 out180 10k
r270 s270 out270 10k
cl0 out0 0 1p
cl90 out90 0 1p
cl180 out180 0 1p
cl270 out270 0 1p
vcm_drive vcm 0 {vcm}

xdet vdd 0 vdd pk out0 out90 out180 out270 vcm vdet peak_det
xw_vdet vdet 0 cparasitic c=15f
xota vdd 0 vdd ota vref vdet vstr vctl agc_ota
xw_vctl vctl 0 cparasitic c=15f
vref_drive sref 0 {vref}
rref sref vref 10k
vstr_drive vstr 0 {vstr}

.nodeset v(xbias.gate_n)=0.2 v(xbias.gate_p)={vdd-0.45}
.option method=gear reltol=1e-4 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out0) v(out90) v(out180) v(out270) v(vdet)
tran 10n 40u 0 50n
let v1 = v(out0) - v(out180)
let v2 = v(out90) - v(out270)
let vdet = v(vdet)
wrdata detector.dat v1 v2 vdet
.endc

.end
