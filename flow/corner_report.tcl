# Worst paths at each corner

foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_finish_$corner.rpt
  puts "Worst setup and hold paths at corner $corner: $report"
  set file [open $report w]
  puts $file "corner $corner"
  close $file
  report_checks -corner $corner -path_delay max -format end >> $report
  report_checks -corner $corner -path_delay min -format end >> $report
}

# The deserializer bytes alone, against their word_clk pins
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_finish_${corner}_word.rpt
  puts "Worst setup and hold paths from rx_word_i at corner $corner: $report"
  set file [open $report w]
  puts $file "word inputs at corner $corner"
  close $file
  report_checks -corner $corner -path_delay max -from [get_ports rx_word_i*] -format end >> $report
  report_checks -corner $corner -path_delay min -from [get_ports rx_word_i*] -format end >> $report
}
