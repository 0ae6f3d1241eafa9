scopesine power-down: analog supply current with EN held low

.include kit_tt.spice
.param vdd=1.2 vddd=1.2
.include ../spice/scopesine.spice

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
ven en_drive 0 0
ren en_drive en 1k
vref_drive vref_src 0 0.251
rref vref_src vref 10k

xdut vdd vddd 0 en vref out0 out90 out180 out270 sq ready scopesine

cl0 out0 0 1p
cl1 out90 0 1p
cl2 out180 0 1p
cl3 out270 0 1p
csq sq 0 20f
cready ready 0 100f

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vsupply) v(sq)
tran 100n 50u
* An operating point can land on a transient fallback, so the current is averaged once settled.
meas tran idd avg i(vsupply) from=30u to=50u > /dev/null
meas tran sq_max max v(sq) from=30u to=50u > /dev/null
let idd_ua = -idd * 1e6
let sq_off_mv = sq_max * 1e3
print idd_ua sq_off_mv
.endc

.end
