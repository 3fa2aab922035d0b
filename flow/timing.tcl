# Routed shine_fsm at the kit's slow and fast Liberty with a 5% derate
read_db $::env(FLOW_RESULTS)/6_final.odb

define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_cmd_units -time ns

# an unclocked register or an unconstrained port would leave paths out of the slack
if { ![check_setup -verbose] } {
  puts "timing: check_setup found gaps in the constraints"
  exit 1
}

foreach edge {early late} derate {0.95 1.05} {
  set_timing_derate -$edge -cell_delay $derate
  set_timing_derate -$edge -net_delay $derate
}

foreach scene {slow fast} {
  puts "timing $scene setup"
  report_checks -path_delay max -scenes $scene -format slack_only -digits 4
  puts "timing $scene hold"
  report_checks -path_delay min -scenes $scene -format slack_only -digits 4
}

# worst paths, design rules and skew for the log
report_checks -path_delay max -scenes slow -digits 4
report_checks -path_delay min -scenes fast -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_skew
