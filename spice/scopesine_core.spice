* scopesine_core: the oscillator loop with its amplitude loop and squarer

.subckt scopesine_core VDD VSS EN IB_LL IB_LY IB_PK IB_OTA IB_CMP VREF OUT0 OUT90 OUT180 OUT270 SQ

* loop
xlossless VDD VSS EN IB_LL OUT0 OUT180 OUT90 OUT270 OUT90 OUT270 integ_lossless
xlossy VDD VSS EN IB_LY OUT0 OUT180 OUT90 OUT270 VCTL VSTR VCM VCM VCM integ_lossy

* amplitude loop
xdetector VDD VSS EN IB_PK OUT0 OUT90 OUT180 OUT270 VCM VDET peak_det
xota VDD VSS EN IB_OTA VREF VDET VSTR VCTL agc_ota

* squarer
xsquarer VDD VSS EN IB_CMP OUT0 OUT180 SQ comp_sq

* estimated wire loads between the blocks
xw0 OUT0 VSS cparasitic c=40f
xw1 OUT90 VSS cparasitic c=40f
xw2 OUT180 VSS cparasitic c=40f
xw3 OUT270 VSS cparasitic c=40f
xw4 VCM VSS cparasitic c=15f
xw5 VDET VSS cparasitic c=15f
xw6 VSTR VSS cparasitic c=15f
xw7 VCTL VSS cparasitic c=15f
xw8 SQ VSS cparasitic c=10f

.ends scopesine_core
