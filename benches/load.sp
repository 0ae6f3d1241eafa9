scopesine cancelled loads: each load cell driven alone at the integrators' operating voltages

.include kit_tt.spice
.param vdd=1.2 vddd=1.2
.include ../spice/scopesine_core.spice

* the loop at its operating point sets the voltages that the loads see; the sequencer plays no part
vsupply vdd 0 {vdd}
vref_drive vref_src 0 0.251
rref vref_src vref 10k
xbias vdd 0 vdd bias_ok ib_ll ib_ly ib_pk ib_ota ib_cmp bias_cgm
xcore vdd 0 vdd ib_ll ib_ly ib_pk ib_ota ib_cmp vref out0 out90 out180 out270 sq scopesine_core
csq sq 0 20f
cok bias_ok 0 20f
cl0 out0 0 1p
cl1 out90 0 1p
cl2 out180 0 1p
cl3 out270 0 1p

* The outputs of each integrator are held together for DC, so the loop can neither oscillate nor
* latch while ngspice looks for its operating point, which is the middle of the swing. The offsets of
* mismatch are carried by these sources in place of a few mV across the outputs. In runs without
* them, in the samples where those converged, the ratios differed by 5e-4 at most.
vdc_v1 out0 out180 0
vdc_v2 out90 out270 0

* Start the bias cell in its running state. Newton from there wanders off at some samples, and the
* resistor models' NaN then spoiled gmin stepping too. noopiter skips that first Newton; dynamic gmin
* stepping then converges in 118 of the 124 runs (30 samples and the nominal run at each of four
* corners), against 115 before. In the other six (slow and slow_hot under mismatch) gmin stepping
* fails below a gmin of about 1e-8 with VREF at NaN, as it did with gshunt or a larger gmin, and
* ngspice takes its transient fallback: it cannot oscillate here and leaves only the amplitude
* control unsettled. Between runs of a sample that converged and that fell back, the ratios agreed
* within 1e-4.
.nodeset v(xbias.gate_n)=0.2 v(xbias.gate_p)={vdd-0.45}

* The copies follow those voltages, with a test source in series on each side. Side a is driven
* with 1 and side b with j in one analysis, at 10 mHz: as the copies' admittances are real there
* (their imaginary parts are 1e-7 of them), the real parts of the currents give the response to
* side a and the imaginary parts that to side b, from one operating point in place of two.
ella lla0 0 out90 0 1
ellb llb0 0 out270 0 1
vtla lla0 lla dc 0 ac 1
vtlb llb0 llb dc 0 ac 1 90
xload_lossless vdd lla llb load_xc
elya lya0 0 out0 0 1
elyb lyb0 0 out180 0 1
vtya lya0 lya dc 0 ac 1
vtyb lyb0 lyb dc 0 ac 1 90
xload_lossy vdd lya lyb load_xc

.option method=gear reltol=1e-4 noopiter
.control
set num_threads=1
* 10 mHz, so that gate capacitance stays out of the real parts and out of the imaginary ones
ac lin 1 10m 10m
* gm_x over gm_d of each load from the operating point, for the datasheet
let gmx_gmd_lossless = @n.xload_lossless.xm6.nsg13_lv_pmos[gm] / @n.xload_lossless.xm5.nsg13_lv_pmos[gm]
let gmx_gmd_lossy = @n.xload_lossy.xm6.nsg13_lv_pmos[gm] / @n.xload_lossy.xm5.nsg13_lv_pmos[gm]
print gmx_gmd_lossless gmx_gmd_lossy
* response to side a: real parts; to side b: imaginary parts
let lla_a = real(i(vtla))
let llb_a = -real(i(vtlb))
let lya_a = real(i(vtya))
let lyb_a = -real(i(vtyb))
let llb_b = imag(i(vtlb))
let lla_b = -imag(i(vtla))
let lyb_b = imag(i(vtyb))
let lya_b = -imag(i(vtya))
* driven side: gm_d plus the load's gds; other side: gm_x
let ratio_a = abs(llb_a) / abs(lla_a)
let ratio_b = abs(lla_b) / abs(llb_b)
let ratio_c = abs(lyb_a) / abs(lya_a)
let ratio_d = abs(lya_b) / abs(lyb_b)
let ratio_lossless = (ratio_a + ratio_b + abs(ratio_a - ratio_b)) / 2
let ratio_lossy = (ratio_c + ratio_d + abs(ratio_c - ratio_d)) / 2
let gdrive_lossless_us = abs(lla_a) * 1e6
let gdrive_lossy_us = abs(lya_a) * 1e6
print ratio_lossless ratio_lossy gdrive_lossless_us gdrive_lossy_us
.endc

.end
