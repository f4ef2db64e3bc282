# Open the latches to clock tree synthesis

# CTS cuts each latch's GATE net to insert its buffers, which a dont_touch
# instance refuses. The latches are opened for this step alone. Their VDDL
# nets stay dont_touch, and each cell's own footprint keeps it from a swap.
#
# A latch is told by a register clock pin, one whose edge launches an output
# in the Liberty, which is also how CTS picks its sinks. A clock gate's CLK
# reaches GCLK through a combinational arc and is no register clock, so CTS
# traces through the gate to the latches it drives and never cuts its pins.
# It stays dont_touch, so the repair steps can neither resize it nor buffer
# its nets.
proc wg_register_clock {inst} {
  set cell [get_lib_cells -quiet -of_objects [get_cells [$inst getName]]]
  if {$cell eq "" || $cell eq "NULL"} {
    error "wade-gate: no Liberty cell for [$inst getName] ([[$inst getMaster] getName])"
  }
  foreach port [get_lib_pins -quiet -of_objects $cell] {
    if {[get_property $port is_register_clock]} {
      return 1
    }
  }
  return 0
}

set wg_clocked {}
set wg_gates {}
foreach inst [[ord::get_db_block] getInsts] {
  if {![string match "wg_*" [[$inst getMaster] getName]]} {
    continue
  }
  if {[wg_register_clock $inst]} {
    unset_dont_touch [get_cells [$inst getName]]
    lappend wg_clocked [$inst getName]
  } elseif {[$inst findITerm GCLK] ne "NULL"} {
    lappend wg_gates [$inst getName]
  }
}
puts "wade-gate: [llength $wg_clocked] latches open to CTS"
puts "wade-gate: [llength $wg_gates] clock gates stay dont_touch ([join $wg_gates { }])"
