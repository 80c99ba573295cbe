# Power of the final layout in power-down, one report per corner

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Every input held and the gated clock stopped. clk keeps the activity of its SDC clock, so the pd
# synchroniser, the clock gate and their clock buffers switch at 100 kHz.
set_power_activity -input -activity 0
set_power_activity -pins [get_pins clock_gate/GCLK] -activity 0

# supply of a corner, from its Liberty
proc nominal_voltage {path} {
  set file [open $path]
  set text [read $file]
  close $file
  if {![regexp {nom_voltage\s*:\s*([0-9.]+)} $text -> volts]} {
    error "no nom_voltage in $path"
  }
  return $volts
}

foreach corner $::env(CORNERS) {
  set libraries $::env([string toupper $corner]_LIB_FILES)
  set path $::env(REPORTS_DIR)/6_standby_$corner.rpt
  set report [open $path w]
  puts $report "corner $corner supply [nominal_voltage [lindex $libraries 0]] V"
  close $report
  report_power -corner $corner >> $path
}
exit
