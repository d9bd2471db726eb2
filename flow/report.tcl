# Timing of the routed bp_trim at the slow and fast corners: parasitics extracted by OpenRCX
# with the flow's rules, the SDC read again with propagated clocks (5 % derate in it).
# Prints the worst setup and hold slack over both corners (report_worst_slack).
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(BP_ODB)
read_sdc $::env(BP_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(BP_SPEF)
read_spef -corner slow $::env(BP_SPEF)
read_spef -corner fast $::env(BP_SPEF)

check_setup -verbose
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
# the toggle flop's own loop (Q_N into D) at the undivided ring clock, both corners
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -to [get_pins *u_rdiv/D] -format full_clock_expanded -digits 3
  report_checks -path_delay min -corner $corner -to [get_pins *u_rdiv/D] -format full_clock_expanded -digits 3
}

# worst over both corners; recovery, removal and clock-gating checks included (on by default)
puts "recovery_removal_checks [sta::recovery_removal_checks_enabled] gated_clock_checks [sta::gated_clk_checks_enabled]"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
