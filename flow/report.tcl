# LIBERTY AND DESIGN
set lib_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set results $::env(FLOW_RESULTS)

define_corners slow fast typical
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typical $lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib

read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The flow extracts one set of parasitics, which every corner reads.
foreach corner {slow fast typical} {
  read_spef -corner $corner $results/6_final.spef
}
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}

# TIMING
foreach corner {slow fast} {
  puts "setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}
puts "paths"
report_checks -path_delay max -group_path_count 1 -scenes slow -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -scenes fast -format full_clock_expanded
puts "check_setup"
check_setup -verbose

# AREA
set block [ord::get_db_block]
set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
puts "area"
puts [format "die %.3f %.3f um" [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]]
report_design_area

# POWER
# In lock div_clk runs at the reference frequency, so power is taken with both clocks at 80 MHz.
create_clock -name div_clk -period 12.5 [get_ports div_clk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1
puts "power"
report_power -scene typical -digits 6
