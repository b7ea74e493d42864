# Adder stage timing paths

# Check the corner
set corners {typ_1p20V_25C slow_1p08V_125C}
if {![info exists ::env(CORNER)] || [lsearch -exact $corners $::env(CORNER)] < 0} {
  puts "timing: set CORNER to one of $corners"
  exit 1
}
set corner $::env(CORNER)
set root [file normalize [file join [file dirname [info script]] .. ..]]
set flow_home /opt/orfs/flow
if {[info exists ::env(FLOW_HOME)]} {
  set flow_home $::env(FLOW_HOME)
}
set netlist $root/build/block/6_final.v
set parasitics $root/build/block/6_final.spef
set constraints $root/blocks/adder_stage/constraint.sdc
puts "timing: corner $corner"

# Read the kit and Erhyst Liberty
read_liberty $flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_$corner.lib
read_liberty $root/views/lib/erhyst_$corner.lib

# Take the SDC's own bound
# OpenSTA makes an internal pin a path end only under an exception, so each
# segment below gets set_max_delay with the bound that the SDC puts on the ports.
set sdc [open $constraints]
set sdc_text [read $sdc]
close $sdc
if {![regexp {set_max_delay\s+([0-9.]+)} $sdc_text -> bound]} {
  puts "timing: no set_max_delay bound in $constraints"
  exit 1
}

# Silence the warnings that internal pins are not natural path ends
suppress_msg 1551 1554

# Load the design with the handshake loop cut at the given load pins
# OpenSTA 3.1 breaks loops while it levelizes, where its search happens to
# close them, ignores set_disable_timing there, and gives each arc it breaks
# zero delay. Left to itself it broke arcs of the carry chain and of the
# completion tree. Each path below is therefore timed in a netlist cut at pins
# that it does not pass.
proc load_design {cut} {
  global netlist parasitics constraints
  puts "timing: reading [file tail $netlist], cut at $cut"
  read_verilog $netlist
  link_design adder_stage
  read_spef $parasitics
  foreach pin [get_pins $cut] {
    disconnect_pin [get_nets -of_objects $pin] $pin
  }
  read_sdc $constraints
  # Stop on a loop that the cut left
  with_output_to_variable disabled { report_disabled_edges }
  if {[regexp -line {loop$} $disabled]} {
    puts "timing: the cut at $cut leaves a loop:\n$disabled"
    exit 1
  }
}

# Report the longest path of a segment, and stop if there is none
proc report_segment {name from to} {
  global bound
  set_max_delay $bound -from $from -to $to
  if {[llength [find_timing_paths -from $from -to $to]] == 0} {
    puts "timing: no path for $name"
    exit 1
  }
  puts "timing: begin $name"
  report_checks -from $from -to $to -fields {slew cap input_pins} -digits 3
  puts "timing: end $name"
}

# Time the data and the input completion with the input register's B pins cut
load_design r1_*/B
report_segment register_to_register [get_pins r1_*/Z] [get_pins r2_*/A]
report_segment completion_to_ko [get_pins r1_*/Z] [get_ports ko]

# Time the acknowledge with the output register's A pins cut
load_design r2_*/A
report_segment completion_to_acknowledge [get_pins r2_*/Z] [get_pins r1_*/B]

puts "timing: done"
