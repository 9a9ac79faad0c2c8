# Path delay of one link

# The inputs come from inputs.tcl in the working folder: liberty, verilog, spef, sdf, slew (ns),
# load (pF) and annotation. With annotation spef the session times the link from its SPEF and
# writes its SDF, and with sdf a fresh session reads that SDF back. The wire is net link_wire,
# from the driver to receiver/A.
source inputs.tcl

read_liberty $liberty
read_verilog $verilog
link_design link
set driver_pin [get_pins -of_objects [get_nets link_wire] -filter "direction == output"]
if {$annotation eq "spef"} {
  read_spef $spef

  # Fail on a wire that the SPEF leaves partly unannotated, such as one with a dangling node,
  # because OpenSTA reads such a file without a warning and times the net as if it were empty.
  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set parasitics [sta::redirect_string_end]
  if {![regexp {Found (\d+) unannotated drivers\.(.*)Found 0 partially unannotated drivers\.} \
          $parasitics -> count unannotated]
      || [lsearch -exact $unannotated [get_full_name $driver_pin]] >= 0} {
    error "the SPEF does not annotate the whole wire: $parasitics"
  }
} elseif {$annotation eq "sdf"} {
  read_sdf $sdf
} else {
  error "annotation $annotation is neither spef nor sdf"
}
set_input_transition $slew [get_ports in]
set_load $load [get_ports out]

# Path delay by input edge
foreach edge {rise fall} {
  set ends [find_timing_paths -${edge}_from [get_ports in] -to [get_ports out] \
              -path_delay max -unconstrained]
  if {[llength $ends] != 1} {
    error "[llength $ends] paths from the $edge of in to out, not 1"
  }
  puts "${edge}_delay_ns = [sta::format_time [[lindex $ends 0] data_arrival_time] 9]"
}

# Driver and wire delays by the edge at the wire
foreach edge {rise fall} {
  set near [get_property $driver_pin arrival_max_$edge]
  set far [get_property [get_pins receiver/A] arrival_max_$edge]
  puts "driver_${edge}_delay_ns = [format %.9g $near]"
  puts "wire_${edge}_delay_ns = [format %.9g [expr {$far - $near}]]"
}

if {$annotation eq "spef"} {
  puts "receiver_cap_pf = [get_property [get_lib_pins */sg13g2_inv_1/A] capacitance]"

  # Limits of the kit's tables
  sta::redirect_string_begin
  report_check_types -max_capacitance -max_slew -violators
  set checks [sta::redirect_string_end]
  puts -nonewline $checks
  puts "violations = [regexp -all {VIOLATED} $checks]"

  write_sdf -digits 6 $sdf
}
