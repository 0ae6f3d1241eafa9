scopesine model fit: amplitude OTA with its output held at the regulated VCTL

.include header.spice
.include cells.spice
.include fit_values.spice

vsupply vdd 0 {vdd}

xbias vdd 0 vdd ok ll ly pk ota cmp bias_cgm
xrx_ll ll ll 0 0 sg13_lv_nmos w=1u l=4u ng=1
xrx_ly ly ly 0 0 sg13_lv_nmos w=1u l=4u ng=1
xrx_pk pk pk 0 0 sg13_lv_nmos w=1u l=4u ng=1
xrx_cmp cmp cmp 0 0 sg13_lv_nmos w=1u l=4u ng=1
cok ok 0 20f

xota vdd 0 vdd ota vref vdet vstr vctl agc_ota
vref_drive sref 0 {vref}
rref sref vref 10k
vstr_drive vstr 0 {vstr}
vdet_drive vdet 0 dc {vref} ac 1
vhold vctl 0 dc {vctl_reg} ac 0

.nodeset v(xbias.gate_n)=0.2 v(xbias.gate_p)={vdd-0.45}
.csparam vlo={vref - 0.06}
.csparam vhi={vref + 0.3}
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transconductance, current into the held output
ac dec 10 10 1meg
let gm_re = real(i(vhold))
let gm_im = imag(i(vhold))
wrdata ota_gm.dat gm_re gm_im

* admittance of the output, the series R and C
alter vdet_drive acmag = 0
alter vhold acmag = 1
ac dec 10 10 1meg
let y_re = -real(i(vhold))
let y_im = -imag(i(vhold))
wrdata ota_y.dat y_re y_im

* large signal: VDET swept about VREF
dc vdet_drive $&vlo $&vhi 0.002
let vdiff = v(vdet) - v(vref)
let iout = i(vhold)
wrdata ota_dc.dat vdiff iout
.endc

.end
