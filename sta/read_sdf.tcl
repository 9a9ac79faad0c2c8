# Path delay of one link from its SDF, in a fresh session

# The inputs come from inputs.tcl in the working folder, as for time_link.tcl.
source inputs.tcl

read_liberty $liberty
read_verilog $verilog
link_design link
read_sdf $sdf
set_input_transition $slew [get_ports in]
set_load $load [get_ports out]

foreach edge {rise fall} {
  set ends [find_timing_paths -${edge}_from [get_ports in] -to [get_ports out] \
              -path_delay max -unconstrained]
  if {[llength $ends] != 1} {
    error "[llength $ends] paths from the $edge of in to out, not 1"
  }
  puts "${edge}_delay_ns = [sta::format_time [[lindex $ends 0] data_arrival_time] 9]"
}
set driver_pin [get_pins -of_objects [get_nets link_wire] -filter "direction == output"]
foreach edge {rise fall} {
  set near [get_property $driver_pin arrival_max_$edge]
  set far [get_property [get_pins receiver/A] arrival_max_$edge]
  puts "wire_${edge}_delay_ns = [format %.9g [expr {$far - $near}]]"
}
