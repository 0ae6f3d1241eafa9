comp_sq hysteresis, delay and duty cycle
.include kit_tt.spice
.param vdd=1.2
.param vcm=0.7

* supplies and bias
vsupply vdd 0 {vdd}
ven en 0 {vdd}
ibias 0 ib 1u

* slow differential ramp, then 150 mV differential peak at 160 kHz
vcm cm 0 {vcm}
vramp_p cm ramp_p pwl(0 10m 40u -10m 80u 10m 90u 0)
vramp_n cm ramp_n pwl(0 -10m 40u 10m 80u -10m 90u 0)
vsine_p ramp_p src_p sin(0 75m 160k 100u)
vsine_n ramp_n src_n sin(0 -75m 160k 100u)
rsource_p src_p inp 10k
rsource_n src_n inn 10k

xdut vdd 0 en ib inp inn sq comp_sq
cload sq 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(inn) v(sq) v(vdd) i(vsupply)
tran 10n 160u 0 10n
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
let diff = v(inp) - v(inn)

* trip points on the ramp, where the differential input moves monotonically
let high = v(sq) gt half
let rising_part = (time gt 2u) * (time lt 40u)
let falling_part = (time gt 42u) * (time lt 80u)
let trip_up = vecmin(diff + (1 - high * rising_part))
let trip_down = vecmax(diff - (1 - (1 - high) * falling_part))
let hyst_mv = (trip_up - trip_down) * 1e3

* four steady cycles at the end of the sine
meas tran cross_up when v(inp)=v(inn) rise=1 td=130u > /dev/null
meas tran sq_up when v(sq)=$&half rise=1 td=$&cross_up > /dev/null
meas tran cross_down when v(inp)=v(inn) fall=1 td=$&sq_up > /dev/null
meas tran sq_down when v(sq)=$&half fall=1 td=$&cross_down > /dev/null
meas tran sq_up_last when v(sq)=$&half rise=5 td=$&cross_up > /dev/null
let delay_ns = ((sq_up - cross_up) + (sq_down - cross_down)) / 2 * 1e9
let duty_pct = 100 * (sq_down - sq_up) * 4 / (sq_up_last - sq_up)
meas tran edge_rise trig v(sq) val=$&supply*0.1 rise=1 td=$&cross_up targ v(sq) val=$&supply*0.9 rise=1 td=$&cross_up > /dev/null
meas tran edge_fall trig v(sq) val=$&supply*0.9 fall=1 td=$&cross_down targ v(sq) val=$&supply*0.1 fall=1 td=$&cross_down > /dev/null
let edge_ns = (edge_rise + edge_fall + abs(edge_rise - edge_fall)) / 2 * 1e9
meas tran supply_avg avg i(vsupply) from=$&sq_up to=$&sq_up_last > /dev/null
let iq_ua = (1u - supply_avg) * 1e6
print hyst_mv delay_ns duty_pct edge_ns iq_ua
.endc
.end
