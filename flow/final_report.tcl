# worst slack at each corner, appended to the final report
set report $::env(REPORTS_DIR)/6_finish.rpt
set file [open $report a]
puts $file ""
puts $file "=========================================================================="
puts $file "finish worst slack by corner"
puts $file "--------------------------------------------------------------------------"
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        puts $file [format "%s %s %.4f" $corner $side [worst_slack -corner $corner -$side]]
    }
}
close $file
