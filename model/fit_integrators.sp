scopesine model fit: both integrators, AC and DC, each loaded with its next stage

.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}

* One group for each integrator under test, each with its own bias cell. The copy that
* loads the block has its output held together, so that its operating point does not
* hang on its open-loop gain, and the lossy copy has its steering at the end that gives
* M13, M14 no current.

* lossless under test
xbias_l vdd 0 vdd ok_l ll_l ly_l pk_l ota_l cmp_l bias_cgm
xrx_ota_l ota_l ota_l 0 0 sg13_lv_nmos w=1u l=4u ng=1
xrx_cmp_l cmp_l cmp_l 0 0 sg13_lv_nmos w=1u l=4u ng=1
cok_l ok_l 0 20f
xdut_l vdd 0 vdd ll_l in_la in_lb l90 l270 l90 l270 integ_lossless
xnext_l vdd 0 vdd ly_l l0 l180 l90 l270 vdd lstr lcm lcm lcm integ_lossy
xdet_l vdd 0 vdd pk_l l0 l90 l180 l270 lcm ldet peak_det
cdet_l ldet 0 100f
cl_l0 l0 0 1p
cl_l90 l90 0 1p
cl_l180 l180 0 1p
cl_l270 l270 0 1p
xw_l0 l0 0 cparasitic c=40f
xw_l90 l90 0 cparasitic c=40f
xw_l180 l180 0 cparasitic c=40f
xw_l270 l270 0 cparasitic c=40f
vhold_l l0 l180 0
bcm_l cm_l 0 v=(v(l0)+v(l180))/2
bin_la in_la 0 v=v(cm_l)+0.5*v(vd)
bin_lb in_lb 0 v=v(cm_l)-0.5*v(vd)
vshort_l l90 l270 dc 0 ac 0

* lossy under test, loaded by the lossless copy, the detector and the squarer on V1
xbias_y vdd 0 vdd ok_y ll_y ly_y pk_y ota_y cmp_y bias_cgm
xrx_ota_y ota_y ota_y 0 0 sg13_lv_nmos w=1u l=4u ng=1
cok_y ok_y 0 20f
xdut_y vdd 0 vdd ly_y y0 y180 in_ya in_yb vctl ystr ycm ycm ycm integ_lossy
xnext_y vdd 0 vdd ll_y y0 y180 y90 y270 y90 y270 integ_lossless
xdet_y vdd 0 vdd pk_y y0 y90 y180 y270 ycm ydet peak_det
xsq_y vdd 0 vdd cmp_y y0 y180 ysq comp_sq
cdet_y ydet 0 100f
csq_y ysq 0 20f
cl_y0 y0 0 1p
cl_y90 y90 0 1p
cl_y180 y180 0 1p
cl_y270 y270 0 1p
xw_y0 y0 0 cparasitic c=40f
xw_y90 y90 0 cparasitic c=40f
xw_y180 y180 0 cparasitic c=40f
xw_y270 y270 0 cparasitic c=40f
xw_ycm ycm 0 cparasitic c=15f
xw_ystr ystr 0 cparasitic c=15f
vhold_y y90 y270 0
bcm_y cm_y 0 v=(v(y90)+v(y270))/2
bin_ya in_ya 0 v=v(cm_y)+0.5*v(vd)
bin_yb in_yb 0 v=v(cm_y)-0.5*v(vd)
vshort_y y0 y180 dc 0 ac 0

* VCTL is swept down from the supply, where the nodesets were solved
vdown down 0 0
bctl vctl 0 v={vdd} - v(down)

* differential drive shared by both groups
vdrive vd 0 dc 0 ac 1

.nodeset v(xbias_l.gate_n)=0.2 v(xbias_l.gate_p)={vdd-0.45}
.nodeset v(xbias_y.gate_n)=0.2 v(xbias_y.gate_p)={vdd-0.45}
.include fit_integrators_nodesets.spice
.csparam vmax={vdd}

* From the nodesets the first point of each steering sweep takes more than the default 100
* Newton iterations at tt, and gmin stepping after a failed first try costs ten times that.
.option method=gear reltol=1e-4 itl1=300 itl2=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transconductance: 1 V across the inputs, current through each output short
ac dec 10 1k 3meg
let gm_l_re = real(i(vshort_l))
let gm_l_im = imag(i(vshort_l))
let gm_y_re = real(i(vshort_y))
let gm_y_im = imag(i(vshort_y))
wrdata ac_gm.dat gm_l_re gm_l_im gm_y_re gm_y_im

* output admittance: 1 V across each output, inputs grounded differentially
alter vdrive acmag = 0
alter vshort_l acmag = 1
alter vshort_y acmag = 1
ac dec 10 1k 3meg
let y_l_re = -real(i(vshort_l))
let y_l_im = -imag(i(vshort_l))
let y_y_re = -real(i(vshort_y))
let y_y_im = -imag(i(vshort_y))
wrdata ac_y.dat y_l_re y_l_im y_y_re y_y_im

* pair linearity: the differential input swept, outputs shorted
dc vdrive -0.4 0.4 0.01
let vin = v(vd)
let i_l = i(vshort_l)
let i_y = i(vshort_y)
wrdata dc_pair.dat vin i_l i_y

* steering: differential conductance at V1 against VCTL, from 10 mV either way
alter vshort_y dc = 0.01
dc vdown 0 $&vmax 0.005
let vc = v(vctl)
let i_up = -i(vshort_y)
wrdata dc_steer_up.dat vc i_up
alter vshort_y dc = -0.01
dc vdown 0 $&vmax 0.005
let vc = v(vctl)
let i_down = -i(vshort_y)
wrdata dc_steer_down.dat vc i_down

.endc

.end
