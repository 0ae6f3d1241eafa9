* scopesine: bias, loop and the wake-up sequencer, which runs from its RTL through d_cosim

.include scopesine_core.spice

.subckt scopesine VDD VDDD VSS EN VREF OUT0 OUT90 OUT180 OUT270 SQ READY

xbias VDD VSS BIAS_EN BIAS_OK IB_LL IB_LY IB_PK IB_OTA IB_CMP bias_cgm
xcore VDD VSS BIAS_EN IB_LL IB_LY IB_PK IB_OTA IB_CMP VREF OUT0 OUT90 OUT180 OUT270 SQ scopesine_core

* bias lines run across the macro
xw0 IB_LL VSS cparasitic c=20f
xw1 IB_LY VSS cparasitic c=20f
xw2 IB_PK VSS cparasitic c=20f
xw3 IB_OTA VSS cparasitic c=20f
xw4 IB_CMP VSS cparasitic c=20f
xw5 BIAS_EN VSS cparasitic c=30f
xw6 BIAS_OK VSS cparasitic c=10f

* sequencer
* One threshold at half the supply, because Icarus takes 0 to x and x to 1 as two rising edges.
aseq_in [EN BIAS_OK SQ] [en_d bias_ok_d sq_d] seq_to_logic
.model seq_to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
aseq [en_d bias_ok_d sq_d] [bias_en_d ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_cosim.vvp"]
aseq_out [bias_en_d ready_d] [BIAS_EN READY] seq_to_analog
.model seq_to_analog dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=20n t_fall=20n

.ends scopesine
