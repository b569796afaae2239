# Worst slack at each corner

# Write the worst setup and hold slack of every corner beside the stock final report, which gives only the worst of all
set path $::env(REPORTS_DIR)/6_finish_corners.rpt
set report [open $path w]
puts $report "finish worst slack by corner (ns)"
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "%s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
close $report
puts "Wrote $path"
