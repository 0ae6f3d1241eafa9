# integ_lossless, integ_lossy: size limits of the MIM

The kit's Magic generator for cap_cmim stops at 30 um on a side by default. Asked for the 69.4 um halves of C1 and C2 it prints a warning and draws 30 x 30 um instead. That limit is a default of the generator, not a rule of the kit, so the script passes a larger maximum.

The rule that does bind is MIM.g, at most 5625 um2 for one MIM device. A run with the MIMs 27% larger (88 x 88 um) failed it in signoff's DRC. The script now cuts a MIM above 5625 um2 along its length into pieces of equal size, whose bottom plates abut and whose top plates are joined on TopMetal1. signoff's LVS adds up the areas of parallel MIMs, so the pieces match the one capacitor of the schematic, and the 88 x 88 um run passes DRC and LVS with two pieces of 88 x 44 um.
