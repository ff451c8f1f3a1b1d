# Routed timing of one corner, with a 5% derate on cells and nets

set corner $env(FLOW_CORNER)
set results $env(FLOW_RESULTS)
set reports $env(FLOW_REPORTS)

foreach liberty $env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_verilog $results/6_final.v
link_design test_controller
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

foreach {check delay} {setup max hold min} {
  set file $reports/${check}_$corner.rpt
  set stream [open $file w]
  puts $stream "corner: $corner"
  close $stream
  report_checks -path_delay $delay -format full_clock_expanded -digits 4 >> $file
}
