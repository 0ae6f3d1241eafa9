# Worst slack of the routed sequencer at one corner

foreach file $::env(TIMING_LIBERTY) {
  read_liberty $file
}
read_db $::env(TIMING_RESULTS)/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_RESULTS)/6_final.spef

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# An unconstrained design reports an infinite slack, which must not pass.
set slacks {}
foreach check {max min} {
  set slack [worst_slack -$check]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    puts stderr "no $check path timed at $::env(TIMING_CORNER): $slack"
    exit 1
  }
  lappend slacks [format %.3f $slack]
}
puts "$::env(TIMING_CORNER) corner: setup slack [lindex $slacks 0] ns, hold slack [lindex $slacks 1] ns"
