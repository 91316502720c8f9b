# ------------------------------------------------------------------------
# report_corners.tcl  routed controller's slack and power at one corner
# ------------------------------------------------------------------------

foreach name {LIBERTY_FILE ODB_FILE SDC_FILE SPEF_FILE} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    error "$name is unset or unreadable"
  }
}

read_liberty $::env(LIBERTY_FILE)
read_db      $::env(ODB_FILE)
read_sdc     $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Parasitics from the flow's own OpenRCX extraction of the final layout
read_spef $::env(SPEF_FILE)

# ------------------------------------------------------------------------
# Annotation
# ------------------------------------------------------------------------

# Drivers without a load (tie outputs, dummy clock loads) stay unannotated
# and are skipped. Any other unannotated driver means a stale SPEF.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]

set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set net [[sta::find_pin $name] net]
  if {$net eq "NULL"} continue
  set terminals [expr {[llength [get_pins -quiet -of_objects $net]] \
                     + [llength [get_ports -quiet -of_objects $net]]}]
  if {$terminals > 1} {
    puts "unannotated driver: $name"
    incr unannotated
  }
}
if {$unannotated > 0} {
  error "$unannotated loaded nets have no parasitics"
}

# ------------------------------------------------------------------------
# Clock gate
# ------------------------------------------------------------------------

set gates [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *]
if {[llength $gates] != 1} {
  error "[llength $gates] clock gates in the layout, one expected"
}
set gate [get_full_name $gates]

# Every register must hang below the gate through clock buffers and
# inverters only. The tree's dummy loads drive nothing and end the walk.
set sinks {}
set frontier [list [get_pins $gate/GCLK]]
while {[llength $frontier] > 0} {
  set frontier [lassign $frontier pin]
  set net [get_nets -quiet -of_objects $pin]
  if {$net eq "" || $net eq "NULL"} continue
  foreach load [get_pins -quiet -of_objects $net -filter "direction == input"] {
    set cell   [get_cells -of_objects $load]
    set master [get_lib_cells -of_objects $cell]
    if {[get_property $master is_buffer] || [get_property $master is_inverter]} {
      lappend frontier {*}[get_pins -of_objects $cell -filter "direction == output"]
    } else {
      lappend sinks [get_full_name $load]
    }
  }
}
set registers [lsort [lmap pin [all_registers -clock_pins] {get_full_name $pin}]]
if {[llength $registers] == 0 || [lsort $sinks] ne $registers} {
  error "[llength $sinks] of [llength $registers] register clock pins lie below $gate"
}

# The kit cell carries its own setup and hold arcs on GATE, so the timer
# checks the enable against the rising edge at CLK as it checks a flop.
report_checks -to [get_pins $gate/GATE] -path_delay max -digits 3
report_checks -to [get_pins $gate/GATE] -path_delay min -digits 3

set gate_setup [get_property [get_pins $gate/GATE] slack_max]
set gate_hold  [get_property [get_pins $gate/GATE] slack_min]
foreach slack [list $gate_setup $gate_hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "the clock gate's enable is not timed: slack $slack"
  }
}
puts [format "gate_setup_slack_ns = %.4f" $gate_setup]
puts [format "gate_hold_slack_ns = %.4f" $gate_hold]

# ------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained path: worst slack $slack"
  }
}
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]

# ------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------

# Free-running: clock from the SDC (2.4 MHz), single and start held low,
# and OpenSTA's default activity at the other inputs, propagated through
# the logic
set_power_activity -input_ports [get_ports {single start}] -activity 0 -duty 0
report_power -digits 6

# ------------------------------------------------------------------------
# Open nets
# ------------------------------------------------------------------------

set open 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals > 1 && [$net getWire] eq "NULL"} {
    puts "open net: [$net getName]"
    incr open
  }
}
puts "open_nets = $open"
