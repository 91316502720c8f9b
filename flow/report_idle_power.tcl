# ------------------------------------------------------------------------
# report_idle_power.tcl  routed controller's power in single-shot idle
# ------------------------------------------------------------------------

foreach name {LIBERTY_FILE ODB_FILE SDC_FILE SPEF_FILE VCD_FILE} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    error "$name is unset or unreadable"
  }
}

read_liberty $::env(LIBERTY_FILE)
read_db      $::env(ODB_FILE)
read_sdc     $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef    $::env(SPEF_FILE)

# ------------------------------------------------------------------------
# Activity
# ------------------------------------------------------------------------

# The testbench dumps the pins of every cell of the final netlist, one
# level below the controller's instance.
read_vcd -scope idle_activity/dut $::env(VCD_FILE)
report_activity_annotation

set gates [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *]
if {[llength $gates] != 1} {
  error "[llength $gates] clock gates in the layout, one expected"
}
set gate [get_full_name $gates]
puts "clock_gate = $gate"

proc print_activity {name pin} {
  lassign [get_property $pin activity] density duty origin
  puts "${name}_density = $density"
  puts "${name}_origin = $origin"
}

puts "clock_period_ns = [get_property [get_clocks clk] period]"
print_activity clock       [get_ports clk]
print_activity gated_clock [get_pins $gate/GCLK]

# ------------------------------------------------------------------------
# Clock input net
# ------------------------------------------------------------------------

# OpenSTA charges a net's switching to the cell that drives it, and clk is
# driven from outside, so its capacitance is printed for the figure.
set clock_net [get_nets -of_objects [get_pins $gate/CLK]]
if {[get_full_name [get_ports -quiet -of_objects $clock_net]] ne "clk"} {
  error "$gate/CLK is not on the clk port's net"
}
set library   [lindex [get_libs *] 0]
puts "clock_net_capacitance_f = [$clock_net capacitance [sta::cmd_scene] max]"
puts "supply_v = [[$library default_operating_conditions] voltage]"
report_net -digits 5 [get_full_name $clock_net]

# ------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------

report_power -digits 6
report_power -instances $gates -digits 6
