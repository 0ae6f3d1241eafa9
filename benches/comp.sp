comp_sq hysteresis, delay, duty cycle and input capacitance, fed by bias_cgm
.include kit_tt.spice
.param vdd=1.2
* Common mode of the macro outputs at each corner's supply: 0.64 V at 1.08 V, 0.80 V at 1.2 V, 0.96 V at 1.32 V.
.param vcm={0.8 + (vdd - 1.2) * 4 / 3}
* ac_run=1 holds EN high from the operating point, for the input capacitance
.param ac_run=0 acp=0 acn=0

* supplies, the comparator on its own source
vsupply vdd 0 {vdd}
vcomp vddc 0 {vdd}
ven ens 0 pwl(0 {ac_run * vdd} 1u {ac_run * vdd} 1.02u {vdd})
ren ens en 10k
cen en 0 100f

* bias cell, its other outputs into receiving diodes as on the bias bench
xbias vdd 0 en bias_ok ll ly pk ota ibcmp bias_cgm
xload_ll ll ll 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_ly ly ly 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_pk pk pk 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_ota ota ota 0 0 sg13_lv_nmos w=1u l=4u ng=1
cwire_cmp ibcmp 0 20f
cflag bias_ok 0 10f
vsib ibcmp ib 0

* slow differential ramp once the bias is up, then 150 mV differential peak at 160 kHz
vcm cm 0 {vcm}
vramp_p cm ramp_p pwl(0 10m 10u 10m 50u -10m 90u 10m 100u 0)
vramp_n cm ramp_n pwl(0 -10m 10u -10m 50u 10m 90u -10m 100u 0)
vsine_p ramp_p src_p sin(0 75m 160k 110u)
vsine_n ramp_n src_n sin(0 -75m 160k 110u)
vacp src_p srcac_p dc 0 ac {acp}
vacn src_n srcac_n dc 0 ac {acn}
rsource_p srcac_p inp 10k
rsource_n srcac_n inn 10k

xdut vddc 0 en ib inp inn sq comp_sq
cload sq 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(inn) v(sq) v(vddc) i(vcomp) i(vsib)
tran 10n 170u 0 10n
let supply = v(vddc)[length(time) - 1]
let half = supply / 2
let diff = v(inp) - v(inn)

* trip points on the ramp, where the differential input moves monotonically
let high = v(sq) gt half
let rising_part = (time gt 12u) * (time lt 50u)
let falling_part = (time gt 52u) * (time lt 90u)
let trip_up = vecmin(diff + (1 - high * rising_part))
let trip_down = vecmax(diff - (1 - (1 - high) * falling_part))
let hyst = (trip_up - trip_down) * 1e3

* four steady cycles at the end of the sine
meas tran cross_up when v(inp)=v(inn) rise=1 td=140u > /dev/null
meas tran sq_up when v(sq)=$&half rise=1 td=$&cross_up > /dev/null
meas tran cross_down when v(inp)=v(inn) fall=1 td=$&sq_up > /dev/null
meas tran sq_down when v(sq)=$&half fall=1 td=$&cross_down > /dev/null
meas tran sq_up_last when v(sq)=$&half rise=5 td=$&cross_up > /dev/null
let delay = ((sq_up - cross_up) + (sq_down - cross_down)) / 2 * 1e9
let duty = 100 * (sq_down - sq_up) * 4 / (sq_up_last - sq_up)
meas tran edge_rise trig v(sq) val=$&supply*0.1 rise=1 td=$&cross_up targ v(sq) val=$&supply*0.9 rise=1 td=$&cross_up > /dev/null
meas tran edge_fall trig v(sq) val=$&supply*0.9 fall=1 td=$&cross_down targ v(sq) val=$&supply*0.1 fall=1 td=$&cross_down > /dev/null
let edge = (edge_rise + edge_fall + abs(edge_rise - edge_fall)) / 2 * 1e9
meas tran supply_avg avg i(vcomp) from=$&sq_up to=$&sq_up_last > /dev/null
meas tran ib_avg avg i(vsib) from=$&sq_up to=$&sq_up_last > /dev/null
let iq = (ib_avg - supply_avg) * 1e6
set hyst_mv = "$&hyst"
set delay_ns = "$&delay"
set duty_pct = "$&duty"
set edge_ns = "$&edge"
set iq_ua = "$&iq"

* Input capacitance at 1 MHz from the operating point, inputs 20 mV apart with
* INP below: close to the trip point the off side is multiplied by the latch.
* The unit current is printed beside it, so that a bias stuck at zero shows.
alterparam ac_run = 1
alterparam acp = 1
reset
op
let ib_op = i(vsib) * 1e6
set ib_op_ua = "$&ib_op"
ac lin 1 1meg 1meg
let cin_p = real(imag((v(srcac_p) - v(inp)) / 10k / v(inp)) / (2 * pi * 1meg) * 1e15)
set cin_p = "$&cin_p"
alterparam acp = 0
alterparam acn = 1
reset
ac lin 1 1meg 1meg
let cin_n = real(imag((v(srcac_n) - v(inn)) / 10k / v(inn)) / (2 * pi * 1meg) * 1e15)
let cin_ff = ($cin_p + cin_n + abs($cin_p - cin_n)) / 2
let ib_op_ua = $ib_op_ua

let hyst_mv = $hyst_mv
let delay_ns = $delay_ns
let duty_pct = $duty_pct
let edge_ns = $edge_ns
let iq_ua = $iq_ua
print hyst_mv delay_ns duty_pct edge_ns iq_ua cin_ff ib_op_ua
.endc
.end
