set results $::env(FLOW_RESULTS)
set lib $::env(PLATFORM_DIR)/lib
define_corners slow fast typ
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# slack at each corner, extracted wires
proc worst {corner min_max} {
  set slack {}
  foreach end [find_timing_paths -path_delay $min_max -scenes $corner -group_path_count 1] {
    lappend slack [$end slack]
  }
  return [tcl::mathfunc::min {*}$slack]
}
foreach corner {slow fast} {
  puts "setup slack $corner: [sta::format_time [worst $corner max] 4]"
  puts "hold slack $corner: [sta::format_time [worst $corner min] 4]"
}

# derate read back: one register path's arrival with and without it
proc arrival {corner min_max} {
  set ends [find_timing_paths -path_delay $min_max -scenes $corner -group_path_count 1 \
    -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  set end [lindex $ends 0]
  return [list [$end pin] [$end data_arrival_time]]
}
lassign [arrival slow max] late_pin late_arrival
lassign [arrival fast min] early_pin early_arrival
unset_timing_derate
proc arrival_to {pin corner min_max} {
  set end [lindex [find_timing_paths -path_delay $min_max -scenes $corner -group_path_count 1 \
    -from [all_registers -clock_pins] -to $pin] 0]
  return [$end data_arrival_time]
}
puts "late derate: [format %.4f [expr {$late_arrival / [arrival_to $late_pin slow max]}]]"
puts "early derate: [format %.4f [expr {$early_arrival / [arrival_to $early_pin fast min]}]]"

# power in lock, both clocks at the reference
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name div_clk -period 10.0 [get_ports div_clk]
set_propagated_clock [all_clocks]
report_power -scene typ -digits 6

report_design_area
set block [ord::get_db_block]
set die [$block getDieArea]
set unit [expr {double([$block getDefUnits])}]
puts "die: [expr {[$die dx] / $unit}] x [expr {[$die dy] / $unit}]"
