# one report a file: a title, then `==== corner NAME` and the commands' output for each corner,
# then `==== end` (flow/run.py reads each corner's part and fails on a file cut short)
proc qclk_by_corner {file title cmds} {
  set f [open $file w]
  puts $f $title
  close $f
  foreach c $::env(CORNERS) {
    set f [open $file a]
    puts $f "==== corner $c"
    close $f
    foreach cmd $cmds { eval "$cmd -scenes $c >> $file" }
  }
  set f [open $file a]
  puts $f "==== end"
  close $f
}
qclk_by_corner $::env(REPORTS_DIR)/6_corners.rpt "qclk per-corner timing, final extraction" {
  {report_checks -path_delay max -group_path_count 1 -format end -digits 3 -no_line_splits}
  {report_checks -path_delay min -group_path_count 1 -format end -digits 3 -no_line_splits}
}
qclk_by_corner $::env(REPORTS_DIR)/6_latency.rpt "qclk reference clock's latency to the registers per corner, final extraction" {
  {report_clock_latency -clock ref -digits 3}
}
