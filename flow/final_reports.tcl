set report $::env(REPORTS_DIR)/6_ctrl.rpt
set scenes {slow fast}
set phase_pins [get_pins {div_rise_sync.first*/D div_fall_sync.first*/D}]
set count_pins [get_pins {div4_sync.first*/D}]
if { [llength $phase_pins] != 2 || [llength $count_pins] != 10 } {
  error "final_reports: found [llength $phase_pins] phase-pattern and [llength $count_pins] count sampling flops"
}

proc section { report title } {
  set out [open $report a]
  puts $out "\n=========================================================================="
  puts $out $title
  puts $out "--------------------------------------------------------------------------"
  close $out
}

close [open $report w]

# worst slack at each corner
foreach scene $scenes {
  foreach side {max min} {
    section $report "$scene report_checks -path_delay $side"
    report_checks -path_delay $side -scenes $scene -group_path_count 1 -format end -digits 4 >> $report
  }
}

# phase pattern and count sampling
foreach scene $scenes {
  foreach pin $phase_pins {
    section $report "$scene phase [get_full_name $pin]"
    report_checks -path_delay min_max -scenes $scene -from [get_ports clk_div] -to $pin \
      -format full_clock_expanded -digits 4 >> $report
  }
  foreach pin $count_pins {
    section $report "$scene count [get_full_name $pin]"
    report_checks -path_delay min_max -scenes $scene -from [get_clocks div4] -to $pin \
      -format full_clock_expanded -digits 4 >> $report
  }
}

# derate, read as the ratio of a register path's arrival with and without it
set clock_pins {}
foreach pin [all_registers -clock_pins] {
  dict set clock_pins [get_full_name $pin] 1
}
set derate_paths {}
foreach scene $scenes {
  foreach side {max min} {
    set path_end [lindex [find_timing_paths -path_delay $side -scenes $scene \
      -from [all_registers -clock_pins] -sort_by_slack] 0]
    if { $path_end == "" } {
      error "final_reports: no $side register path at $scene"
    }
    set pins [lmap pin [[$path_end path] pins] { get_full_name $pin }]
    set from ""
    foreach pin $pins {
      if { [dict exists $clock_pins $pin] } {
        set from $pin
        break
      }
    }
    if { $from == "" } {
      error "final_reports: the worst $side path at $scene starts at no register"
    }
    lappend derate_paths [list $scene $side $from [lindex $pins 0]]
  }
}
foreach pass {derated bare} {
  if { $pass == "bare" } {
    unset_timing_derate
  }
  foreach entry $derate_paths {
    lassign $entry scene side from to
    section $report "$scene derate $side $pass"
    report_checks -path_delay $side -scenes $scene -from $from -to $to \
      -format full_clock_expanded -digits 6 >> $report
  }
}
