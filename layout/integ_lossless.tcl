# integ_lossless: M1, M2 with R1 and their tails, the gate lag network,
# bleeders, load_xc, cm_loop and C1; run by layout.mk from the project root

source [file join [file dirname [info script]] common.tcl]

set netlist [expr {[info exists env(LAYOUT_NETLIST)] ? $env(LAYOUT_NETLIST) : "build/xschem/integ_lossless.spice"}]
set gds [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/integ_lossless.gds"}]
set ports [lay::begin integ_lossless $netlist ll]

# cm_loop sense and reference, enable and bias
lay::row_begin sense
lay::chain {CM.MTAT CM.MTA CM.MA1 CM.MA2}
lay::chain {CM.MRT CM.MRS}
lay::chain {CM.MB2 CM.MB1 CM.MTB CM.MTBT}
lay::chain {MB MBD MI2}
lay::row_end

# tails and their switches
lay::row_begin tails -center M3_M4
lay::chain {SW3 SW4}
lay::interdigit M3 M4
lay::row_end

lay::row_begin pair -center M1_M2
lay::centroid M1 M2
lay::row_end

lay::row_begin resistors
lay::resistors {RGA RGB} R1
lay::row_end

lay::row_begin bleeders -center MX1_MX2
lay::interdigit MX1 MX2
lay::chain {MI1 CM.MPD CM.MPU}
lay::row_end

# load_xc and the replica of its diode in cm_loop
lay::load_rows

lay::row_begin caps -center CG -gap 4.0
lay::capacitor C1A
lay::capacitor CG
lay::capacitor C1B 1
lay::row_end

lay::finish $gds $ports {T3 T4}
quit -noprompt
