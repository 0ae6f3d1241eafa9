scopesine model fit: lossy integrator at large signal, V1 driven by a slow current triangle

.include header.spice
.include cells.spice
.include fit_values.spice

vsupply vdd 0 {vdd}

* Lossy integrator as in its AC fit, loaded by the lossless copy. The detector and the
* squarer are left out: they load V1 with gates alone, whose current the triangle's two
* halves cancel, and the regenerative sign pairs in both snap at each slow zero crossing,
* which stops the transient with 'timestep too small' at slow. V1 is driven by a current,
* which stays stable wherever the net conductance is positive, so VCTL is held only there.
xbias vdd 0 vdd ok ll ly pk ota cmp bias_cgm
xrx_ota ota ota 0 0 sg13_lv_nmos w=1u l=4u ng=1
cok ok 0 20f
xdut vdd 0 vdd ly y0 y180 in_a in_b vctl ystr ycm ycm ycm integ_lossy
xnext vdd 0 vdd ll y0 y180 y90 y270 y90 y270 integ_lossless
xrx_pk pk pk 0 0 sg13_lv_nmos w=1u l=4u ng=1
xrx_cmp cmp cmp 0 0 sg13_lv_nmos w=1u l=4u ng=1
cl0 y0 0 1p
cl90 y90 0 1p
cl180 y180 0 1p
cl270 y270 0 1p
xw0 y0 0 cparasitic c=40f
xw90 y90 0 cparasitic c=40f
xw180 y180 0 cparasitic c=40f
xw270 y270 0 cparasitic c=40f
xwcm ycm 0 cparasitic c=15f
xwstr ystr 0 cparasitic c=15f
vhold y90 y270 0
bcm cm 0 v=(v(y90)+v(y270))/2
bin_a in_a 0 v=v(cm)
bin_b in_b 0 v=v(cm)

* A triangle of 1 ms a slice into V1A and out of V1B, its peak chosen for about 0.25 V
* across V1; VCTL at the off end in the first slice and at neg_vctl1 to neg_vctl3 after it,
* each step while the drive is zero.
vsense y180 ys 0
idrive ys y0 pwl(0 0 0.25m {neg_ipk0} 0.75m {-neg_ipk0} 1m 0 1.25m {neg_ipk1} 1.75m {-neg_ipk1} 2m 0
+ 2.25m {neg_ipk2} 2.75m {-neg_ipk2} 3m 0 3.25m {neg_ipk3} 3.75m {-neg_ipk3} 4m 0)
vctl_drive vctl 0 pwl(0 {vdd} 1m {vdd} 1.04m {neg_vctl1} 2m {neg_vctl1} 2.04m {neg_vctl2} 3m {neg_vctl2}
+ 3.04m {neg_vctl3} 4m {neg_vctl3})

.nodeset v(xbias.gate_n)=0.2 v(xbias.gate_p)={vdd-0.45}
.option method=gear reltol=5e-4 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y0) v(y180) v(vctl) i(vsense)
tran 4u 4m 0 4u
let v1 = v(y0) - v(y180)
let vctl_held = v(vctl)
let i_v1 = i(vsense)
wrdata tran_neg.dat v1 i_v1 vctl_held
.endc

.end
