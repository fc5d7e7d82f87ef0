# Worst setup and hold paths at each corner

set filename $::env(REPORTS_DIR)/6_corners.rpt
close [open $filename w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $filename a]
    puts $channel "\n=========================================================================="
    puts $channel "finish report_checks -path_delay $delay -scenes $corner"
    puts $channel "--------------------------------------------------------------------------"
    close $channel
    report_checks -path_delay $delay -scenes $corner -fields {slew cap input net fanout} \
      -format full_clock_expanded -digits 4 >> $filename
  }
}
