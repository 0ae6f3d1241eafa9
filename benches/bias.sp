bias_cgm start-up on a ramped supply
.include kit_tt.spice
.param vdd=1.2

* supply ramp, EN tied to the supply
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 5
xdut vdd 0 vdd ok ll ly pk ota cmp bias_cgm

* receiving diodes and wire
vsense ll ll_load 0
xload_ll ll_load ll_load 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_ly ly ly 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_pk pk pk 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_ota ota ota 0 0 sg13_lv_nmos w=1u l=4u ng=1
xload_cmp cmp cmp 0 0 sg13_lv_nmos w=1u l=4u ng=1
cwire_ll ll 0 300f
cwire_ly ly 0 300f
cwire_pk pk 0 300f
cwire_ota ota 0 300f
cwire_cmp cmp 0 300f
cflag ok 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(ok) v(vdd) i(vsense) v(ll)
tran 10n 80u 0 20n

* settled within 5% of the current at the end of the run
let current = i(vsense)
let final = current[length(current) - 1]
let outside = abs(current / final - 1) gt 0.05
let t_start_us = vecmax(outside * time) * 1e6

* first time the flag is above half the supply
let supply_final = v(vdd)[length(time) - 1]
let high = v(ok) gt supply_final / 2
let bias_ok_us = vecmin(time + (1 - high)) * 1e6
let ib_ua = final * 1e6
print t_start_us ib_ua bias_ok_us
.endc
.end
