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

# Clock from the SDC (2.4 MHz), and OpenSTA's default activity at the
# inputs, propagated through the logic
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
