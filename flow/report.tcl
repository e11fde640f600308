# slacks at each corner, the derate that the timer applied, cells and core area
set out [open [file join $::env(REPORTS_DIR) 6_flow.rpt] w]

# the worst path of every path group, with the clock that captures it
foreach corner $::env(CORNERS) {
  foreach {delay check} {max setup min hold} {
    set ends [find_timing_paths -path_delay $delay -corner $corner]
    if { [llength $ends] == 0 } {
      error "no $check path at corner $corner"
    }
    foreach end $ends {
      set clock [get_property $end endpoint_clock]
      if { $clock eq "" } {
        set clock unclocked
      } else {
        set clock [get_name $clock]
      }
      puts $out [format "slack %s %s %s %.2f" $corner $check $clock [get_property $end slack]]
    }
  }
}

# derate: the data delay of the worst path, as timed and again once every derate is removed
proc data_delay { end } {
  set points [get_property $end points]
  return [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
}

set corner [lindex $::env(CORNERS) 0]
set timed [list]
foreach delay {max min} {
  set end [lindex [find_timing_paths -path_delay $delay -corner $corner] 0]
  lappend timed [list $delay [get_property $end startpoint] [get_property $end endpoint] [data_delay $end]]
}

# nothing is timed after this report
unset_timing_derate
foreach item $timed {
  lassign $item delay from to delay_timed
  set end [lindex [find_timing_paths -path_delay $delay -corner $corner -from $from -to $to] 0]
  puts $out [format "derate %s %.6f %.6f" $delay $delay_timed [data_delay $end]]
}

# cells and core
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if { ![string match {TAPCELL*} [[$inst getMaster] getName]] && ![string match {FILLER*} [[$inst getMaster] getName]] && ![string match {DECAP*} [[$inst getMaster] getName]] } {
    incr cells
  }
}
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts $out "cells $cells"
puts $out [format "core_area_um2 %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
close $out
