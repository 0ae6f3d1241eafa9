# agc_ota: clamp level above the regulated tail

The clamp only keeps the loop capacitor from going below its level, which is a limit on how much tail the start-up may have. With the clamp level at VSTR + 15 to 27 mV, the slow corner needed more tail than the clamp allowed: the amplitude settled at 93 mV with VDET far below VREF, which kept the clamp on, and the loop never reached regulation (macro bench at slow, behavioural detector). The regulated control voltage moves from 11 mV under VSTR at fast to 65 mV over it at tt, so the clamp level must lie below all of them.

The clamp now balances about 40 mV under VSTR, which gives 1.5 times the regulated tail or more at every corner, and the clamp is released once VDET is within about 35% of VREF, before the amplitude reaches its target.
