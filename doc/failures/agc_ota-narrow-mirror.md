# agc_ota: clamp comparator with a mirror of unequal finger widths

The comparator that switches the clamp copies the OTA's VDET-side current with MM3 and compares four times that copy with 2.6 tails. MM3 was first drawn as one 0.6 um finger against the 0.15 um diode MM1. Narrow-width effects made its copy ratio 2.7 instead of 4, so at fast the comparator never switched during the wake-up, the loop capacitor stayed discharged at full tail, and the envelope ran to 224 mV and slewed back for 300 us (macro bench at fast, with a behavioural envelope detector in the place of peak_det while the OTA was tuned). MM3 is now four fingers of 0.15 um, the same width as MM1.
