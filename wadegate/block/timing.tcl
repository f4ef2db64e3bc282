# Block timing at one corner

# The caller sets wg_libs, wg_netlist, wg_top, wg_sdc and wg_spef. Every
# line this script prints starts with "wg-timing", so that any other line,
# such as a tool's warning, can be told apart and fails the run.

proc wg_say {args} {
  puts "wg-timing [join $args { }]"
}

# Run a report into a string. OpenSTA's with_output_to_variable swallows
# errors, so the redirect is closed here and the error raised again.
proc wg_capture {body} {
  sta::redirect_string_begin
  set code [catch {uplevel 1 $body} message]
  set text [sta::redirect_string_end]
  if {$code == 1} {
    error $message
  }
  return $text
}

proc wg_section {name text} {
  wg_say begin $name
  foreach line [split [string trimright $text "\n"] "\n"] {
    puts "| $line"
  }
  wg_say end $name
}

# Pins that a setup or hold check of their own cell constrains, each with
# 1 for a clock-gate enable and 0 for a latch D. A latch's enable launches
# its output on an edge and is a register clock, while a clock gate's CLK
# reaches GCLK through a combinational arc, so the gate has no register
# clock pin.
proc wg_check_pins {} {
  set pins {}
  foreach inst [get_cells -hierarchical *] {
    set cell [get_lib_cells -quiet -of_objects $inst]
    if {$cell eq "" || $cell eq "NULL"} {
      continue
    }
    set ports {}
    foreach arcs [$cell timing_arc_sets] {
      if {[$arcs role] in {setup hold}} {
        lappend ports [[$arcs to] name]
      }
    }
    set enable 1
    foreach port [get_lib_pins -quiet -of_objects $cell] {
      if {[get_property $port is_register_clock]} {
        set enable 0
      }
    }
    foreach port [lsort -unique $ports] {
      lappend pins [list "[get_full_name $inst]/$port" $enable]
    }
  }
  return $pins
}

proc wg_run {} {
  global wg_libs wg_netlist wg_top wg_sdc wg_spef

  # views
  foreach lib $wg_libs {
    read_liberty $lib
  }
  set_cmd_units -time ns -capacitance pF
  read_verilog $wg_netlist
  link_design -no_black_boxes $wg_top
  read_sdc $wg_sdc
  read_spef $wg_spef

  # constraint gaps
  wg_section gaps [wg_capture {
    check_setup -verbose -no_input_delay -no_output_delay -unconstrained_endpoints \
      -no_clock -loops -multiple_clock -generated_clocks
  }]

  # worst path to each endpoint and check pin
  # Ports and check pins must be timed. Any other endpoint, such as an
  # adder's spare output or a clock tree's dummy load, counts only when a
  # path reaches it.
  set checked {}
  set enables {}
  foreach entry [wg_check_pins] {
    lassign $entry pin enable
    lappend checked $pin
    if {$enable} {
      lappend enables $pin
      wg_say enable $pin
    }
  }
  foreach object [sta::endpoints] {
    set name [get_full_name $object]
    set objects($name) $object
    set required($name) [$object is_top_level_port]
  }
  foreach pin $checked {
    set objects($pin) [get_pins $pin]
    set required($pin) 1
  }
  foreach pin [lsort [array names objects]] {
    set is_check [expr {$pin in $checked}]
    foreach min_max {max min} {
      set ends [find_timing_paths -to $objects($pin) -path_delay $min_max -endpoint_path_count 1]
      if {$ends eq ""} {
        if {$required($pin)} {
          wg_say path $min_max $pin none 0 $is_check
        }
        continue
      }
      set end [lindex $ends 0]
      wg_say path $min_max $pin [format %.6e [$end slack]] [$end is_latch_check] $is_check
      if {$min_max eq "max" && [$end is_latch_check]} {
        wg_section "borrow $pin" [wg_capture {
          report_checks -to $objects($pin) -path_delay max -format full -digits 6
        }]
      }
    }
  }

  # setup and hold paths of each clock-gate enable
  foreach pin $enables {
    wg_section "enable $pin" [wg_capture {
      foreach min_max {max min} {
        report_checks -to $objects($pin) -path_delay $min_max -format full_clock_expanded \
          -fields {capacitance slew} -digits 4
      }
    }]
  }

  # electrical limits at every pin
  set count [expr {[llength [get_pins -hierarchical *]] + [llength [get_ports *]]}]
  foreach {name flag} {max_transition -max_slew max_capacitance -max_capacitance} {
    wg_section $name [wg_capture {report_check_types $flag -max_count $count -format end -digits 6}]
  }
}

if {[catch wg_run message]} {
  wg_say error [string map {"\n" " "} $message]
  exit 1
}
wg_say done
exit 0
