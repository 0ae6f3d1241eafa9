scopesine lossy integrator alone: unity-gain frequency Gm/(2 pi C) near 160 kHz

.include kit_tt.spice
.param vdd=1.2 vddd=1.2

* The neighbours come from their schematic netlists, in which xschem leaves the top level unwrapped.
* Only the block under test is a cell of the configuration, so only it is replaced by its extraction.
.subckt bias_cgm VDD VSS EN BIAS_OK IB_LL IB_LY IB_PK IB_OTA IB_CMP
.include ../build/xschem/bias_cgm.spice
.ends bias_cgm
.subckt integ_lossless VDD VSS EN IB V1A V1B V2A V2B CMA CMB
.include ../build/xschem/integ_lossless.spice
.ends integ_lossless
.subckt peak_det VDD VSS EN IB OUT0 OUT90 OUT180 OUT270 VCM VDET
.include ../build/xschem/peak_det.spice
.ends peak_det
.subckt comp_sq VDD VSS EN IB INP INN SQ
.include ../build/xschem/comp_sq.spice
.ends comp_sq

vsupply vdd 0 {vdd}

* bias from the bias cell, the unused output into a receiving diode
xbias vdd 0 vdd bias_ok ib_ll ib_ly ib_pk ib_ota ib_cmp bias_cgm
xload_ota ib_ota ib_ota 0 0 sg13_lv_nmos w=1u l=4u ng=1
cok bias_ok 0 20f

* Start the bias cell in its running state, which helps Newton on the extracted blocks at slow.
* Where Newton still fails, the transient fallback settles, because nothing here can oscillate and
* no node is slow. The extracted lossless integrator at slow gave the same figure both ways.
.nodeset v(xbias.gate_n)=0.2 v(xbias.gate_p)={vdd-0.45}

* Block under test, with the steering at the end that gives M13, M14 no current. The dummy pair
* then takes the whole steered tail, and the block has no negative conductance.
xdut vdd 0 vdd ib_ly out0 out180 in_a in_b vdd vstr vcm vcm vcm integ_lossy
xw4 vcm 0 cparasitic c=15f
xw5 vstr 0 cparasitic c=15f

* next stage as in the macro: the lossless integrator, the detector and the squarer on V1
xlossless vdd 0 vdd ib_ll out0 out180 out90 out270 out90 out270 integ_lossless
xdetector vdd 0 vdd ib_pk out0 out90 out180 out270 vcm vdet peak_det
xsquarer vdd 0 vdd ib_cmp out0 out180 sq comp_sq
cdet vdet 0 100f
csq sq 0 20f
xw6 sq 0 cparasitic c=10f
cl0 out0 0 1p
cl1 out90 0 1p
cl2 out180 0 1p
cl3 out270 0 1p
xw0 out0 0 cparasitic c=40f
xw1 out90 0 cparasitic c=40f
xw2 out180 0 cparasitic c=40f
xw3 out270 0 cparasitic c=40f

* The copy's V2 is held together, because the lossless integrator has no differential feedback of
* its own and its operating point would hang on the open-loop gain. Its input pair then sees no
* Miller swing, which moves only the real part of the load at V1, since in the loop V2 lags V1 by
* 90 degrees at f0.
vhold out90 out270 0

* Inputs at the common mode of V2 from the lossless copy. Both follow one node, so the drive
* between them is the test sources alone, and with those at zero the inputs are grounded
* differentially, as the measurement of C needs.
bcm cm_in 0 v=(v(out90)+v(out270))/2
ein_a in_a0 0 cm_in 0 1
ein_b in_b0 0 cm_in 0 1
vin_a in_a0 in_a dc 0 ac 0.5
vin_b in_b0 in_b dc 0 ac 0.5 180

* test source across V1, which also holds V1 together for DC
vshort out0 out180 dc 0 ac 0

.option method=gear reltol=1e-4
.control
set num_threads=1

* Gm: 1 V differential at the inputs, current through the short
ac lin 1 160k 160k

* C: 1 V across V1 with the inputs grounded, from the imaginary part of the admittance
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
