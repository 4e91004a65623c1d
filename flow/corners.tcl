# Worst paths at each corner and the refresh outputs' paths at the slow corner, after the final report
set ::corners_report [file join $::env(REPORTS_DIR) 6_corners.rpt]
close [open $::corners_report w]

proc corners_heading { text } {
  set channel [open $::corners_report a]
  puts $channel "== $text"
  close $channel
}

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    corners_heading "worst paths $delay corner $corner"
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded \
      -digits 4 >> $::corners_report
  }
}

foreach port {refresh_up refresh_dn} {
  corners_heading "path to $port corner slow"
  report_checks -path_delay max -corner slow -to [get_ports $port] \
    -format full_clock_expanded -digits 4 >> $::corners_report
}
