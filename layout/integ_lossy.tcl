# integ_lossy: M9, M10 with R2, M13, M14 with R3, the dummy pair and the
# steering of their tails, R4, bleeders, load_xc, cm_loop and C2; run by
# layout.mk from the project root

source [file join [file dirname [info script]] common.tcl]

set netlist [expr {[info exists env(LAYOUT_NETLIST)] ? $env(LAYOUT_NETLIST) : "build/xschem/integ_lossy.spice"}]
set gds [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/integ_lossy.gds"}]
set ports [lay::begin integ_lossy $netlist ly]

# cm_loop sense and reference, enable and bias, and the NMOS of the
# steering, which sets the M13 tail against the dummy tail
lay::row_begin sense
lay::chain {CM.MTAT CM.MTA CM.MA1 CM.MA2}
lay::chain {CM.MRT CM.MRS}
lay::chain {CM.MB2 CM.MB1 CM.MTB CM.MTBT}
lay::chain {MB MBD MI2}
lay::chain {MN13D MN13}
lay::chain {MPBN MST}
lay::chain {MND MNDD}
lay::row_end

# tails and their switches: dummy pair, M9 and M10, M13 and M14
lay::row_begin tails
lay::chain {SWDA SWDB}
lay::interdigit MDTA MDTB
lay::chain {SW11 SW12}
lay::interdigit M11 M12
lay::interdigit M15 M16
lay::chain {SW15 SW16}
lay::row_end

lay::row_begin input -center M9_M10
lay::centroid M9 M10
lay::row_end

# the negative conductance and the dummy pair that shares its tail current
lay::row_begin feedback
lay::centroid MD1 MD2
lay::centroid M13 M14
lay::row_end

lay::row_begin resistors
lay::resistors {R4A R4B} {R2 R3}
lay::row_end

lay::row_begin steering_p
lay::chain {MPB MPS MSTP}
lay::interdigit MS1 MS2
lay::chain {MI1 CM.MPD CM.MPU}
lay::row_end

lay::row_begin bleeders -center MX3_MX4
lay::interdigit MXF3 MXF4
lay::interdigit MX3 MX4
lay::row_end

# load_xc and the replica of its diode in cm_loop
lay::load_rows

lay::row_begin caps -gap 6.0
lay::capacitor C2A
lay::capacitor C2B 1
lay::row_end

lay::finish $gds $ports {T11 T12 T15 T16}
quit -noprompt
