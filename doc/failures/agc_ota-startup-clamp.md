# agc_ota: start-up clamp set by a follower's Vgs

The first clamp was an NMOS follower with its gate on VSTR and its source on VCTL. Its Vgs set the start-up level, and that Vgs moved from 0.32 V at slow to about 0.05 V at fast, because the follower only carries the OTA's tens of nA. In `signoff sim signoff/scopesine.toml macro --corner tt,slow,fast` runs of the whole macro, at fast the clamp held VCTL only 68 mV under VSTR, which steers too little tail to the negative-resistance pair at 85 C, and the macro never started. At slow it held the loop capacitor near VSS, so the OTA had to slew 0.35 V before the amplitude loop took hold, and the amplitude was still 90% high when READY rose. Moving the follower onto the loop capacitor and lengthening it only moved the problem between the corners.

The clamp is now an offset pair. MK1 (gate VSTR) has 256 times the W/L of MK2, a PMOS diode into the loop capacitor, on a shared 180 nA tail. The pair balances with the capacitor at VSTR - n Vt ln 256, about 0.19 V under VSTR, and below that MK2 sources the tail into the capacitor. The offset is PTAT like the full-steer range of the steering pair, so it gives the full start-up tail at every corner and leaves the OTA a short way to the operating point. At the operating point MK2 carries under 1 nA. The wake-up figures are in doc/datasheet.md.
