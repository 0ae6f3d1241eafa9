scopesine wake-up sequencer through d_cosim and Icarus

* READY is expected on the 34th SQ edge after BIAS_OK, 211.3 us after EN.

.param vdd=1.2
.param fclk=160k
.param edge=20n
.csparam vhalf={0.5*vdd}

* stimulus, each through 1 kOhm onto 50 fF
ven en_drive 0 pwl(0 0 10u 0 {10u+edge} {vdd})
vbias bias_drive 0 pwl(0 0 12u 0 {12u+edge} {vdd})
vsq sq_drive 0 pulse(0 {vdd} 15u {edge} {edge} {0.5/fclk-edge} {1/fclk})
ren en_drive en 1k
rbias bias_drive bias_ok 1k
rsq sq_drive sq 1k
cen en 0 50f
cbias bias_ok 0 50f
csq sq 0 50f

* analog to logic at half the supply
* The bridge reports unknown between in_low and in_high, and Icarus takes 0 to x
* and x to 1 as two rising edges, so the counter would count each SQ edge twice.
* A single threshold avoids that.
abridge_in [en bias_ok sq] [en_d bias_ok_d sq_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* sequencer RTL in Icarus
aseq [en_d bias_ok_d sq_d] [bias_en_d ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_cosim.vvp"]

* logic to analog with 20 ns edges and 1 kOhm drivers, loaded like the macro pins
abridge_out [bias_en_d ready_d] [bias_en_drive ready_drive] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise={edge} t_fall={edge}
rbias_en bias_en_drive bias_en 1k
rready ready_drive ready 1k
cbias_en bias_en 0 100f
cready ready 0 1p

.control
set num_threads=1
tran 10n 300u

* preset so that a failed measure cannot pass an old value, and keep the
* measure lines out of the log because they look like figures
let t_en = -1
let t_bias_en = -1
let t_ready = -1
meas tran t_en when v(en)=vhalf rise=1 >> meas.log
meas tran t_bias_en when v(bias_en)=vhalf rise=1 >> meas.log
meas tran t_ready when v(ready)=vhalf rise=1 >> meas.log

if t_en < 0 or t_bias_en < 0 or t_ready < 0
  echo "error: EN, BIAS_EN or READY never crossed half the supply"
  quit 1
end
let t_ready_us = (t_ready - t_en) * 1e6
let bias_delay_ns = (t_bias_en - t_en) * 1e9
echo "t_ready_us = $&t_ready_us"
echo "bias_en_delay_ns = $&bias_delay_ns"
.endc

.end
