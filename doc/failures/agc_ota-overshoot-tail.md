# agc_ota: slow return from the start-up overshoot

At ss, 1.08 V, 85 C with bcs passives READY rose while the envelope was still 8.6 to 10.4% above its final value, depending on the seeded noise that starts the loop (`signoff sim signoff/scopesine.toml macro --corner slow_hot --samples 0` with the two noise sources of the macro bench). The growth runs on the full start-up tail until VDET reaches VREF, so the envelope overshoots to nearly twice its final value. The OTA then pulls the loop capacitor with only its 40 nA tail against 13.8 pF, and the envelope came down with the loop's slow time constant.

The OTA now adds a return current while VDET is well above VREF. A copy of four times the VDET-side current of the input pair (MM4) is compared with 1.8 tails from PB (MPY), so node Y rises only once the VDET side carries under 45% of the tail. Y then turns on MRS, which passes about 80 nA from MRC (two tails from PB) into NC, the loop capacitor, and the tail of M13, M14 falls at three times the OTA's own rate. Near regulation the VDET side carries half of the tail, Y sits at VSS and MRS is off with its gate far under NC, so nothing feeds the loop capacitor at the operating point. The amplitude at READY is now 0.41, 0.36, 8.0 and 0.54% off at tt, slow, fast and slow_hot (`signoff sim signoff/scopesine.toml macro --corner tt,slow,fast,slow_hot --samples 0`). At fast the envelope overshoots by only about 16%, too little to raise Y, and comes down with the loop's slow time constant there, so the return current does not help it. The overshoot after a 10% step of VREF is 8.8, 14.1, 1.5 and 0.7% (`signoff sim signoff/scopesine.toml agc --corner tt,slow,fast,slow_hot --samples 0`).
