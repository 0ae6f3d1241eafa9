# agc_ota: slow return from the start-up overshoot

At ss, 1.08 V, 85 C with bcs passives READY rose while the envelope was still 8.6 to 10.4% above its final value, depending on the seeded noise that starts the loop (`signoff sim signoff/scopesine.toml macro --corner slow_hot --samples 0` with the two noise sources of the macro bench). The growth runs on the full start-up tail until VDET reaches VREF, so the envelope overshoots to nearly twice its final value. The OTA then pulls the loop capacitor with only its 40 nA tail against 13.8 pF, and the envelope came down with the loop's slow time constant.

The OTA now has a return pair. A comparator (MY1, MY2, four to one) lowers YA once VDET is 40 to 55 mV over VREF, and two inverters sharpen it. While YA is low and a timer (MTU, MTD and 0.3 pF) has not run out, YP is low and a second pair (MR1, MR2 on VDET and VREF, two tails of about 80 nA) drives its output into NC, the loop capacitor, so the tail of M13, M14 falls about three times as fast. The timer lets the pair run for about 40 us at a time, so a slow DC sweep of the OTA (the model bench's fit) never sees it. Near regulation YA is high and the pair's tail is switched off, so nothing feeds the loop capacitor at the operating point.

A first version without the timer broke the model bench's OTA fit at fast and slow_hot (worst residual 0.56 and 0.78 of full scale), and one in which MU3 held YA high in power-down drew 21 uA at fast with EN low, because MY1 then conducted backwards into its floating tail and MYN1 sank the current. The mirror MYN1, MYN2 now has a series switch, MYS, on EN.

The amplitude at READY is now 0.49, 0.39, 8.1 and 0.74% off at tt, slow, fast and slow_hot (`signoff sim signoff/scopesine.toml macro --corner tt,slow,fast,slow_hot --samples 0`). At fast the envelope overshoots by only about 16%, too little to trip the comparator, and comes down with the loop's slow time constant there, so the return pair does not help it. The overshoot after a 10% step of VREF is 8.3, 12.6, 1.6 and 0.7% (`signoff sim signoff/scopesine.toml agc --corner tt,slow,fast,slow_hot --samples 0`), and the power-down current at fast is 0.25 uA (pd bench).
