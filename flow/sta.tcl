# One corner of the routed calib in OpenSTA: its own Liberty, the SDC with its derate, RCX parasitics
foreach name {STA_LIB STA_RESULTS STA_SDC} {
  if {![info exists ::env($name)]} {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(STA_LIB)
read_verilog $::env(STA_RESULTS)/6_final.v
link_design calib
read_sdc $::env(STA_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "worst setup slack [format %.3f [worst_slack -max]]"
puts "worst hold slack [format %.3f [worst_slack -min]]"
exit
