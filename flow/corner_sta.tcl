# Worst setup and hold slack of the routed sequencer at one corner, from its
# own Liberty alone, so that no other corner's latency enters the paths.
foreach name {APURA_CORNER APURA_LIBERTY APURA_ODB APURA_SPEF APURA_SDC APURA_REPORT} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

foreach liberty $::env(APURA_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(APURA_ODB)
read_sdc $::env(APURA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(APURA_SPEF)

set report $::env(APURA_REPORT)
set channel [open $report w]
puts $channel "corner $::env(APURA_CORNER)"
puts $channel "liberty $::env(APURA_LIBERTY)"
close $channel

report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report
set channel [open $report a]
puts $channel "== check_setup"
close $channel
check_setup -verbose >> $report
