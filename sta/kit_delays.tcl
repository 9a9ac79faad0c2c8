# Kit delay of one driver arc

# The inputs come from inputs.tcl in the working folder: liberty, cell, input, output,
# sides (pin and level pairs), when, rise_slew and fall_slew (ns), load (pF).
source inputs.tcl
file delete -force report.txt

# Run a script and fail on any message OpenSTA reports, as its warnings leave the exit status at 0.
# Its output goes to report.txt, so the log holds only the figures.
proc checked {script} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $script} result]
  set text [sta::redirect_string_end]
  set report [open report.txt a]
  puts -nonewline $report $text
  close $report
  if {$failed} {
    error $result
  }
  if {[regexp {Warning|Error} $text]} {
    error "OpenSTA reported a problem with $::cell"
  }
  return $text
}

# One-cell netlist
set inputs [list $input {*}[dict keys $sides]]
set connections {}
foreach pin [list {*}$inputs $output] {
  lappend connections ".$pin\($pin\)"
}
set netlist [open cell.v w]
puts $netlist "module top ([join [list {*}$inputs $output] {, }]);
  input [join $inputs {, }];
  output $output;
  $cell u1 ([join $connections {, }]);
endmodule"
close $netlist

# Design and constraints
checked {
  read_liberty $liberty
  set_cmd_units -time ns -capacitance pF
  read_verilog cell.v
  link_design top
  foreach {pin level} $sides {
    set_case_analysis $level [get_ports $pin]
  }
  set_input_transition -rise $rise_slew [get_ports $input]
  set_input_transition -fall $fall_slew [get_ports $input]
  set_load $load [get_ports $output]
}

# Edge of the wanted arc
# OpenSTA prints a when with * and + where Liberty may write & and |.
set wanted [string map {& * | + " " ""} $when]
set matches {}
foreach edge [get_timing_edges -from u1/$input -to u1/$output] {
  if {[string map {" " ""} [$edge cond]] eq $wanted} {
    lappend matches $edge
  }
}
if {[llength $matches] != 1} {
  error "$cell has [llength $matches] arcs from $input to $output when \"$when\", not 1"
}

# Report of the edge
array set keys {}
set scene [sta::parse_scene keys]
set report [checked {
  sta::report_edge_dcalc [lindex $matches 0] $scene max 9
}]

# Delay and input slew of each output edge
foreach line [split $report "\n"] {
  if {[regexp {^\S+ [\^v] -> \S+ ([\^v])$} $line -> edge]} {
    set direction [expr {$edge eq "^" ? "rise" : "fall"}]
    if {[info exists delay($direction)]} {
      error "$cell has two arcs with the output at $direction"
    }
  } elseif {[info exists direction] && ![info exists slew($direction)]
            && [regexp {input_net_transition = (\S+)} $line -> value]} {
    set slew($direction) $value
  } elseif {[info exists direction] && [regexp {^Delay = (\S+)$} $line -> value]} {
    set delay($direction) $value
  }
}
foreach direction {rise fall} {
  if {![info exists delay($direction)] || ![info exists slew($direction)]} {
    error "$cell has no delay or input slew with the output at $direction"
  }
  puts "${direction}_delay_ns = $delay($direction)"
  puts "${direction}_input_slew_ns = $slew($direction)"
}
