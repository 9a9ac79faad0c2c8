# Paths of a mapped design

# The inputs come from inputs.tcl in the working folder: liberty, verilog, top, slew (ns) and
# load (pF).
source inputs.tcl

read_liberty $liberty
read_verilog $verilog
link_design $top
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]

set inputs [all_inputs]
set outputs [all_outputs]
puts "input_ports = [llength $inputs]"
puts "output_ports = [llength $outputs]"

# Count and report the worst path of every input and output pair
set count 0
foreach input $inputs {
  foreach output $outputs {
    set paths [find_timing_paths -from $input -to $output -unconstrained -path_delay max]
    incr count [llength $paths]
    if {[llength $paths] > 0} {
      report_checks -from $input -to $output -unconstrained -path_delay max
    }
  }
}
puts "design_paths = $count"
