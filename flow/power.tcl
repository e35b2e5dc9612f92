set results $::env(RESULTS_DIR)

# ROUTED DESIGN AT THE POWER CORNERS
define_corners typical fast_hot
read_liberty -corner typical $::env(POWER_TYPICAL_LIB)
read_liberty -corner fast_hot $::env(POWER_FAST_HOT_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# POWER-DOWN STATE
# en low holds every flop in reset and closes the clock gate, and clk_div stops
# with the analog blocks. Only clk_ref keeps running, up to the gate's clock pin.
# Case analysis on en would say so, but report_power then ends in a segmentation
# fault here. Instead clk_div's clock is removed, clk_ref's stops at the gate's
# output, and every other pin is given no activity.
set gate [get_cells -hierarchical -filter "ref_name == sky130_fd_sc_hd__dlclkp_1"]
if {[llength $gate] != 1} {
  error "expected one clock-gating cell, found [llength $gate]"
}
set_power_activity -input -activity 0 -duty 0
delete_clock [get_clocks clk_div]
set_sense -type clock -stop_propagation -clocks [get_clocks clk_ref] [get_pins [get_full_name $gate]/GCLK]
set still {}
foreach cell [get_cells -hierarchical *] {
  foreach pin [get_pins -of_objects $cell] {
    if {![string equal [get_full_name $pin] "[get_full_name $gate]/CLK"]} {
      lappend still $pin
    }
  }
}
set_power_activity -pins $still -activity 0 -duty 0

# REPORTS
# design_power gives the total's internal, switching, leakage and total first.
# With no other pin active, the internal and switching parts are the clock
# gate's own, clocked by clk_ref.
foreach {corner volts} [list typical $::env(POWER_TYPICAL_VOLTS) fast_hot $::env(POWER_FAST_HOT_VOLTS)] {
  report_power -corner $corner
  lassign [sta::design_power [sta::find_scene $corner]] internal switching leakage total
  puts [format "powerdown_logic_%s_leakage_ua = %.5f" $corner [expr {$leakage / $volts * 1e6}]]
  puts [format "powerdown_logic_%s_clock_gate_ua = %.5f" $corner [expr {($internal + $switching) / $volts * 1e6}]]
  puts [format "powerdown_logic_%s_ua = %.5f" $corner [expr {$total / $volts * 1e6}]]
}
