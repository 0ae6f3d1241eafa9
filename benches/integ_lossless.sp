scopesine lossless integrator alone: unity-gain frequency Gm/(2 pi C) near 160 kHz

.include kit_tt.spice
.param vdd=1.2 vddd=1.2

* The neighbours come from their schematic netlists, in which xschem leaves the top level unwrapped.
* Only the block under test is a cell of the configuration, so only it is replaced by its extraction.
.subckt bias_cgm VDD VSS EN BIAS_OK IB_LL IB_LY IB_PK IB_OTA IB_CMP
.include ../build/xschem/bias_cgm.spice
.ends bias_cgm
.subckt integ_lossy VDD VSS EN IB V1A V1B V2A V2B VCTL VSTR VCM CMA CMB
.include ../build/xschem/integ_lossy.spice
.ends integ_lossy
.subckt peak_det VDD VSS EN IB OUT0 OUT90 OUT180 OUT270 VCM VDET
.include ../build/xschem/peak_det.spice
.ends peak_det

vsupply vdd 0 {vdd}

* bias from the bias cell, the unused outputs into receiving diodes
xbias vdd 0 vdd bias_ok ib_ll ib_ly ib_pk ib_ota ib_cmp bias_cgm
xload_ota ib_ota ib_ota 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=1u l=4u ng=1
cok bias_ok 0 20f

* Start the bias cell in its running state, which helps Newton on the extracted blocks at slow.
* Where Newton still fails, the transient fallback settles, because nothing here can oscillate and
* no node is slow. The extracted lossless integrator at slow gave the same figure both ways.
.nodeset v(xbias.gate_n)=0.2 v(xbias.gate_p)={vdd-0.45}

* block under test
xdut vdd 0 vdd ib_ll in_a in_b out90 out270 out90 out270 integ_lossless

* Next stage as in the macro: the lossy integrator and the detector on V2, with the steering at the
* end that gives M13, M14 no current so that the copy has a stable operating point of its own.
xlossy vdd 0 vdd ib_ly out0 out180 out90 out270 vdd vstr vcm vcm vcm integ_lossy
xdetector vdd 0 vdd ib_pk out0 out90 out180 out270 vcm vdet peak_det
cdet vdet 0 100f
cl0 out0 0 1p
cl1 out90 0 1p
cl2 out180 0 1p
cl3 out270 0 1p
xw0 out0 0 cparasitic c=40f
xw1 out90 0 cparasitic c=40f
xw2 out180 0 cparasitic c=40f
xw3 out270 0 cparasitic c=40f
xw4 vcm 0 cparasitic c=15f
xw5 vstr 0 cparasitic c=15f

* Inputs at the common mode of V1 from the lossy copy. Both follow one node, so the drive
* between them is the test sources alone, and with those at zero the inputs are grounded
* differentially, as the measurement of C needs.
bcm cm_in 0 v=(v(out0)+v(out180))/2
ein_a in_a0 0 cm_in 0 1
ein_b in_b0 0 cm_in 0 1
vin_a in_a0 in_a dc 0 ac 0.5
vin_b in_b0 in_b dc 0 ac 0.5 180

* Test source across V2. It holds V2 together for DC as well, because the block has no
* differential feedback of its own and its operating point would hang on the open-loop gain.
vshort out90 out270 dc 0 ac 0

.option method=gear reltol=1e-4
.control
set num_threads=1

* Gm: 1 V differential at the inputs, current through the short
ac lin 1 160k 160k

* C: 1 V across V2 with the inputs grounded, from the imaginary part of the admittance
alter vin_a acmag = 0
alter vin_b acmag = 0
alter vshort acmag = 1
ac lin 1 160k 160k

* Each figure names its own analysis, so that one that did not run stops the deck
let gm = abs(ac1.i(vshort))
let c = -imag(ac2.i(vshort)) / (2 * pi * real(ac2.frequency))
let gm_us = gm * 1e6
let c_pf = c * 1e12
let fu_khz = gm / (2 * pi * c) / 1e3
print gm_us c_pf fu_khz
.endc

.end
