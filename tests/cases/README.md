# Measurement test inputs

`sine.dat` was written by ngspice from `sine_wrdata.sp` (two 160 kHz sines in antiphase, 25 us). The other files are copies of it, each edited to carry one fault:

| File | Fault |
|---|---|
| truncated.dat | cut in the middle of a row, no final newline |
| empty.dat | no bytes |
| header_only.dat | vector names but no rows |
| nan.dat | the out0 column is all `nan` |
| garbled.dat | one number of out0 holds an `x` |
| ragged.dat | one row lacks its out180 field |
| backwards.dat | two rows swapped, so time steps back |

The kit-rule script's tests write every layout they judge themselves, in a temporary folder: drawings made with klayout.db, and a few lines of text under a GDS name, which the script must refuse.
