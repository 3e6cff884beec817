# Corner slack and derate report

set report $::env(REPORTS_DIR)/6_corner_checks.rpt
close [open $report w]

proc section { report title } {
  set stream [open $report a]
  puts $stream "\n=========================================================================="
  puts $stream $title
  puts $stream "--------------------------------------------------------------------------"
  close $stream
}

# Report worst slack by corner
foreach scene $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    section $report "slack $scene $check"
    report_checks -path_delay $delay -scenes $scene -format slack_only -digits 4 >> $report
  }
}

# Report the last cell arc of each worst path
# The path's pins run from its endpoint back to its clock source.
# report_dcalc gives the arc's delay before the derate and the path report
# gives it as timed, so the two show the derate that the flow applied.
foreach {scene delay} {slow max fast min} {
  set path_end [lindex [find_timing_paths -path_delay $delay -scenes $scene -sort_by_slack] 0]
  set pins [[$path_end path] pins]
  set arc {}
  for {set index 0} {$index < [llength $pins] - 1} {incr index} {
    set to_pin [lindex $pins $index]
    set from_pin [lindex $pins [expr {$index + 1}]]
    set from_name [get_full_name $from_pin]
    set to_name [get_full_name $to_pin]
    set from_slash [string last / $from_name]
    set to_slash [string last / $to_name]
    if {
      $from_slash > 0
      && [string range $from_name 0 $from_slash] eq [string range $to_name 0 $to_slash]
    } {
      set arc [list $from_pin $to_pin]
      break
    }
  }
  if { $arc eq {} } {
    error "no cell arc on the worst $delay path at $scene"
  }
  section $report "derate $scene $delay $from_name -> $to_name"
  report_checks -path_delay $delay -scenes $scene -through [list $to_pin] \
    -to [list [$path_end pin]] -format full -fields {input_pin} -digits 6 >> $report
  report_dcalc -from $from_pin -to $to_pin -scene $scene -$delay -digits 6 >> $report
}

puts "Corner checks written to $report"
