# ============================================================================
#  timing.tcl : routed liftring_ctrl timed at one Liberty corner
# ============================================================================
# Only this corner's Liberty is loaded, so no latency or slew from the other
# corner leaks into a path.
read_db $::env(TIMING_ODB)
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "ref_clk period [get_property [get_clocks ref_clk] period]"

# Constraints as the timer holds them, derates included
write_sdc -no_timestamp -digits 4 $::env(TIMING_SDC_OUT)

# ----------------------------------------------------------------------------
# Paths for the log
# ----------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -max_slew -max_capacitance -violators
