scopesine detector testbench: peak_det fed by bias_cgm, loaded by agc_ota, amplitude loop open
.include kit_tt.spice

.param vdd=1.2
* Common mode of the macro outputs at each corner's supply: 0.64 V at 1.08 V, 0.80 V at 1.2 V, 0.96 V at 1.32 V.
.param cm={0.8 + (vdd - 1.2) * 4 / 3}
* ends of the common-mode sweep; 1.08 V leaves room up to 0.8 V
.param cm_lo=0.55
.param cm_hi={vdd < 1.1 ? 0.8 : 1.0}
.param f0=160k
.param vref=0.251
.param vstr=0.45

* each run holds one setting up to tswitch and another after it
* a is the peak of one output, so the differential peak is twice it
.param a1=0.075 a2=0.075 tswitch=30u
* csw=1 steps the common mode from cm_lo to cm_hi
.param csw=0
.param cm1={csw > 0.5 ? cm_lo : cm} cm2={csw > 0.5 ? cm_hi : cm}
* sel=1 feeds IB from the ideal source instead of the bias cell
.param sel=0 ib1=0.6u ib2=1.5u
.option method=gear reltol=1e-4

* supplies, the detector on its own source
vdd vdd 0 {vdd}
vdddet vdddet 0 {vdd}
ven ens 0 pulse(0 {vdd} 1u 20n 20n 1 2)
ren ens en 10k
cen en 0 100f

* quadrature outputs, OUT90 lagging OUT0, each through 10 kOhm
b0 s0 0 v = {cm1} + ({cm2} - {cm1}) * u(time - {tswitch}) + ({a1} + ({a2} - {a1}) * u(time - {tswitch})) * sin(2 * pi * {f0} * time)
b90 s90 0 v = {cm1} + ({cm2} - {cm1}) * u(time - {tswitch}) + ({a1} + ({a2} - {a1}) * u(time - {tswitch})) * sin(2 * pi * {f0} * time - pi / 2)
b180 s180 0 v = {cm1} + ({cm2} - {cm1}) * u(time - {tswitch}) + ({a1} + ({a2} - {a1}) * u(time - {tswitch})) * sin(2 * pi * {f0} * time - pi)
b270 s270 0 v = {cm1} + ({cm2} - {cm1}) * u(time - {tswitch}) + ({a1} + ({a2} - {a1}) * u(time - {tswitch})) * sin(2 * pi * {f0} * time - 3 * pi / 2)
r0 s0 out0 10k
r90 s90 out90 10k
r180 s180 out180 10k
r270 s270 out270 10k
bcm scm 0 v = {cm1} + ({cm2} - {cm1}) * u(time - {tswitch})
rcm scm vcm 20k

* bias cell, its other outputs into receiving diodes as on the bias bench
xbias vdd 0 en bias_ok ll ly ibpk ibota cmp bias_cgm
xload_ll ll ll 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_ly ly ly 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_cmp cmp cmp 0 0 sg13_lv_nmos w=1u l=4u ng=1
cwire_pk ibpk 0 20f
cwire_ota ibota 0 20f
cflag bias_ok 0 10f

* IB from the bias cell, or from an ideal source stepped from ib1 to ib2 for the sweep;
* the unused bias output then goes into a receiving diode
vsel sel_on 0 {sel}
vuse sel_off 0 {1 - sel}
.model link sw vt=0.5 vh=0.1 ron=1 roff=1e12
slink ibpk ibdet sel_off 0 link
spark ibpk ibpark sel_on 0 link
xload_pk ibpark ibpark 0 0 sg13_lv_nmos w=1u l=4u ng=1
iideal vdd ibdet pwl(0 0 1u 0 1.1u {sel * ib1} {tswitch} {sel * ib1} {tswitch + 0.1u} {sel * ib2})
vsib ibdet ib 0

* detector and its load, the PMOS input of the amplitude OTA
xdet vdddet 0 en ib out0 out90 out180 out270 vcm vdet peak_det
xota vdd 0 en ibota vref vdet vstr vctl agc_ota
xw_vdet vdet 0 cparasitic c=15f
cload vctl 0 300f
vref_drive sref 0 {vref}
rref sref vref 10k
vstr_drive sstr 0 {vstr}
rstr sstr vstr 40k

.control
set num_threads=1

save v(vdet) v(vref) i(vdddet) i(vsib)

* A = 150 mV: VDET over two periods, ripple and current
alterparam tswitch = 40u
reset
tran 10n 40u 0 20n
meas tran v150 avg v(vdet) from=27.5u to=40u
meas tran vrefnode avg v(vref) from=27.5u to=40u
meas tran vpp pp v(vdet) from=27.5u to=40u
meas tran idet avg i(vdddet) from=27.5u to=40u
meas tran ibin avg i(vsib) from=27.5u to=40u
let ripple = 1000 * vpp

* ripple at f0, 2 f0 and 4 f0, mV peak, fitted over the same two whole periods;
* the control block cannot read f0, so its value is repeated here
let w0 = 2 * pi * 160e3
let vac = v(vdet) - v150
let c1 = vac * cos(w0 * time)
let s1 = vac * sin(w0 * time)
let c2 = vac * cos(2 * w0 * time)
let s2 = vac * sin(2 * w0 * time)
let c4 = vac * cos(4 * w0 * time)
let s4 = vac * sin(4 * w0 * time)
meas tran ic1 integ c1 from=27.5u to=40u
meas tran is1 integ s1 from=27.5u to=40u
meas tran ic2 integ c2 from=27.5u to=40u
meas tran is2 integ s2 from=27.5u to=40u
meas tran ic4 integ c4 from=27.5u to=40u
meas tran is4 integ s4 from=27.5u to=40u
let window = 12.5u
let f0_pk = 2000 * sqrt(ic1 * ic1 + is1 * is1) / window
let f2_pk = 2000 * sqrt(ic2 * ic2 + is2 * is2) / window
let f4_pk = 2000 * sqrt(ic4 * ic4 + is4 * is4) / window
set ripple_f0 = "$&f0_pk"
set ripple_2f0 = "$&f2_pk"
set ripple_4f0 = "$&f4_pk"
let idd = -1e6 * idet
let ib = 1e6 * ibin
set v150 = "$&v150"
set vrefnode = "$&vrefnode"
set ripple_mv = "$&ripple"
set idd_ua = "$&idd"
set ib_ua = "$&ib"

* A = 100 mV, then 200 mV from 30 us; the step gives the pole
alterparam tswitch = 30u
alterparam a1 = 0.05
alterparam a2 = 0.1
reset
tran 10n 45u 0 20n
meas tran v100 avg v(vdet) from=17.5u to=30u
meas tran v200 avg v(vdet) from=38.75u to=45u
meas tran vstep avg v(vdet) from=30u to=36.25u

* Over the first whole period after the step VDET falls short of its final
* value by tau / T of the step, for tau well under T; whole periods leave out
* the ripple, including the parts at f0 and 2 f0 that mismatch brings.
let tau = 6.25u * (v200 - vstep) / (v200 - v100)
let pole = 1e-3 / (2 * pi * tau)
set v100 = "$&v100"
set v200 = "$&v200"
set pole_khz = "$&pole"

* unit current from the ideal source, 0.6 uA then 1.5 uA
alterparam a1 = 0.075
alterparam a2 = 0.075
alterparam sel = 1
reset
tran 10n 45u 0 20n
meas tran vib_lo avg v(vdet) from=17.5u to=30u
meas tran vib_hi avg v(vdet) from=38.75u to=45u
set vib_lo = "$&vib_lo"
set vib_hi = "$&vib_hi"

* common mode at the ends of its range, bias cell again
alterparam sel = 0
alterparam csw = 1
reset
tran 10n 45u 0 20n
meas tran vcm_lo avg v(vdet) from=17.5u to=30u
meas tran vcm_hi avg v(vdet) from=38.75u to=45u

* set point: VDET = VREF, linear between 100, 150 and 200 mV
if $vrefnode le $v150
  let setpoint_mv = 100 + 50 * ($vrefnode - $v100) / ($v150 - $v100)
else
  let setpoint_mv = 150 + 50 * ($vrefnode - $v150) / ($v200 - $v150)
end

* VDET / VREF against A / 150 mV
let prop100 = abs(($v100 / $vrefnode) / (100 / 150) - 1)
let prop150 = abs($v150 / $vrefnode - 1)
let prop200 = abs(($v200 / $vrefnode) / (200 / 150) - 1)
let prop_worst = (prop100 + prop200 + abs(prop100 - prop200)) / 2
let prop_err_pct = 100 * (prop_worst + prop150 + abs(prop_worst - prop150)) / 2

* Along the sweeps the set point moves as 1 / VDET, because VDET is
* proportional to the amplitude near it.
let sp_ib_lo_mv = setpoint_mv * $v150 / $vib_lo
let sp_ib_hi_mv = setpoint_mv * $v150 / $vib_hi
let sp_cm_lo_mv = setpoint_mv * $v150 / vcm_lo
let sp_cm_hi_mv = setpoint_mv * $v150 / vcm_hi

* worst distance of each sweep from 150 mV, nominal point included
let dev0 = abs(setpoint_mv / 150 - 1)
let dev1 = abs(sp_ib_lo_mv / 150 - 1)
let dev2 = abs(sp_ib_hi_mv / 150 - 1)
let dev12 = (dev1 + dev2 + abs(dev1 - dev2)) / 2
let ib_spread_pct = 100 * (dev0 + dev12 + abs(dev0 - dev12)) / 2
let dev1 = abs(sp_cm_lo_mv / 150 - 1)
let dev2 = abs(sp_cm_hi_mv / 150 - 1)
let dev12 = (dev1 + dev2 + abs(dev1 - dev2)) / 2
let cm_spread_pct = 100 * (dev0 + dev12 + abs(dev0 - dev12)) / 2

let vdet_mv = 1000 * $v150
let ripple_mv = $ripple_mv
let ripple_f0_mv = $ripple_f0
let ripple_2f0_mv = $ripple_2f0
let ripple_4f0_mv = $ripple_4f0
let pole_khz = $pole_khz
let idd_ua = $idd_ua
let ib_ua = $ib_ua
let current_ua = idd_ua + ib_ua
print setpoint_mv sp_ib_lo_mv sp_ib_hi_mv sp_cm_lo_mv sp_cm_hi_mv ib_spread_pct cm_spread_pct
print prop_err_pct vdet_mv ripple_mv ripple_f0_mv ripple_2f0_mv ripple_4f0_mv pole_khz idd_ua ib_ua current_ua
.endc
.end
