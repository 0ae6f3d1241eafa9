# agc_ota: start-up clamp conducting in regulation at fast

In the first cut the clamp was an offset pair, MK1 with 256 times the W/L of MK2, on a fixed 180 nA tail. At 85 C its balance point sits about 0.22 V under VSTR, and at fast the regulated operating point was only 76 mV under VSTR, because the lossy integrator needed nearly its whole steered tail there. MK2 then fed a few nA into the loop capacitor in regulation, and the OTA, with 0.17 uS of gm, could only sink it with about 20 mV of input error. The macro bench at fast showed VDET settled 22.2 mV under VREF (vdet_err_mv), and the amplitude 121.5 mV instead of 150 mV.

The clamp tail is now switched. A copy of the OTA's VDET-side current (MM3, four fingers) is compared with 2.6 tails from MPR, and the clamp tail MKC runs only while that side carries more than about 65% of the tail, that is while VDET is well below VREF. In regulation the clamp switch MKS is off and MK2 leaks under a pA at tt and 0.14 nA at fast. With the switched tail the clamp level could move to about 40 mV under VSTR, where the steering gives at least 1.5 times the regulated tail at every corner.
