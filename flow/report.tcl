# Figures of the routed design at one Liberty corner, printed as "figure NAME VALUE"

proc figure { name value } {
  puts "figure $name $value"
}

read_liberty $::env(REPORT_LIB)
read_db $::env(REPORT_ODB)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# Extraction
source $::env(PLATFORM_DIR)/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules

if { $::env(REPORT_KIND) == "timing" } {
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  check_setup -verbose
  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3
  report_checks -from [get_ports rst_n] -digits 3
  report_checks -from [get_ports above] -path_delay min -digits 3
  figure setup_slack_ns [sta::worst_slack -max]
  figure hold_slack_ns [sta::worst_slack -min]
} else {
  # Calibration activity
  # OpenSTA's own propagation around the timer's feedback gives most registers half a toggle per
  # cycle, which is far above what the logic does, so every net gets a fixed rate instead.
  set_power_activity -global -activity 0.1
  set_power_activity -input -activity 0.1
  set_power_activity -input_ports [get_ports {rst_n force_en force_mode force_freq[*]}] -activity 0
  report_power -digits 6
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  figure power_uw [expr { $total * 1e6 }]
  figure leakage_nw [expr { $leakage * 1e9 }]

  # Geometry
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set core [$block getCoreArea]
  figure core_area_um2 [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]
  set cells 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master isFiller] || [string match *tapvpwrvgnd* [$master getName]] \
      || [string match *decap* [$master getName]] } {
      continue
    }
    incr cells
  }
  figure cell_count $cells
}
