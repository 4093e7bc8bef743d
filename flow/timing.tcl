# Routed timing of the register logic at one Liberty corner, with the committed SDC and its derates

foreach name {TIMING_LIB TIMING_NETLIST TIMING_SPEF TIMING_SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "timing: $name is not set or not readable"
    exit 1
  }
}

set sta_recovery_removal_checks_enabled 1

read_liberty $::env(TIMING_LIB)
read_verilog $::env(TIMING_NETLIST)
link_design dac_registers
read_spef $::env(TIMING_SPEF)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

puts "== clock"
puts "clock_period_ns [get_property [get_clocks clk] period]"

puts "== checks"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

puts "== setup"
report_checks -path_delay max -format end -group_path_count 10000 -endpoint_path_count 1 -digits 3

puts "== hold"
report_checks -path_delay min -format end -group_path_count 10000 -endpoint_path_count 1 -digits 3

puts "== end"
