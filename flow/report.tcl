# Final timing of the routed timer at one library corner

foreach lib $::env(TIMER_LIBS) {
  read_liberty $lib
}
read_db $::env(TIMER_ODB)
set ::clock_tree_built 1
read_sdc $::env(WAKE_TIMER_SDC)

# Parasitics are the flow's own OpenRCX extraction of the routed layout. The
# platform's rules hold one nominal RC corner, so both library corners read it.
read_spef $::env(TIMER_SPEF)

set report $::env(TIMER_REPORT)
set out [open $report w]
puts $out "corner $::env(TIMER_CORNER)"
puts $out "liberty $::env(TIMER_LIBS)"
puts $out "parasitics $::env(TIMER_SPEF)"
close $out

sta::redirect_file_append_begin $report
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -digits 4 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -digits 4 -format full_clock_expanded
sta::redirect_file_end
