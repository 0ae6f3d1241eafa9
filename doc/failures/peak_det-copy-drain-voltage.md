# peak_det: sink copies at the wrong drain voltage

With the soft steering in place, the sink copies lost their cascode at first, because the cascode with its gate on the input holds the copy's drain near the follower's source and needs the copy node S above the common mode minus 0.15 V, which the steering pairs cannot give at 1.08 V. The copy then saw S, fixed by the steering drive at about 0.4 V, while the loop's sink MF saw the follower's source, which follows the common mode. In a hand run of the detector deck at 150 mV (ideal sines, bias cell) the chain from the V-I resistors to VDET had a gain of 0.97 at tt, 1.02 at slow and 0.87 at fast, where the common mode is 0.96 V. A fixed cascode gate for both MF and its copy then held the two drains at only 0.07 to 0.09 V, where the copy ratio fell to 0.96 at fast.

The cascodes MG and MGC now share a gate KB one VGS of MG plus about 0.12 V above VSS, so MF and its copy sit at the same drain voltage, 0.12 to 0.2 V, at every common mode. The steering lines come from two diodes in series, which keeps S at 0.3 to 0.77 V, clear of the copy cascode. In the same hand run the copy ratio is 0.998 at tt and 0.997 at fast, and `signoff sim detector --corner tt,slow,fast` gives a set point of 149.4, 149.1 and 150.1 mV.
