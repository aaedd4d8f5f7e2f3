read_db 6_final.odb

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_spef 6_final.spef

set ::clock_tree_built 1
read_sdc $::env(WARLET_SEQ_SDC)

set report [open $::env(WARLET_SEQ_TIMING) w]

proc slacks { report label } {
  foreach corner {slow fast} {
    foreach check {max min} {
      puts $report "$label $corner $check [sta::worst_slack -corner $corner -$check]"
    }
  }
}

# SLACKS
slacks $report derated
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

# WITHOUT DERATE
# The same paths once more with the derate taken off, so the bench can show that it was applied.
unset_timing_derate
slacks $report plain

puts $report "endpoints [llength [sta::endpoints]]"
close $report
