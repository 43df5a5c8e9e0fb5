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

# Drivers left without parasitics. An unused half-adder output and the tree's
# dummy clock loads drive nothing, so they need none and are not counted.
# Ports always count.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set driver [get_pins -quiet $name]
  set net [expr { $driver eq "" ? "" : [get_nets -quiet -of_objects $driver] }]
  if { $driver eq "" } {
    set loads 1
  } elseif { $net eq "" || $net eq "NULL" } {
    set loads 0
  } else {
    set loads [expr { [llength [get_pins -quiet -of_objects $net]] - 1
                      + [llength [get_ports -quiet [get_full_name $net]]] }]
  }
  if { $loads > 0 } {
    puts "unannotated $name"
    incr unannotated
  }
}
puts [string trim $annotation]
puts "loaded drivers without parasitics $unannotated"

# Constraints as the timer holds them, derates included
write_sdc -no_timestamp -digits 4 $::env(TIMING_SDC_OUT)

# ----------------------------------------------------------------------------
# Paths for the log
# ----------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -max_slew -max_capacitance -violators
