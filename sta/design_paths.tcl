# Paths of a mapped design

# The inputs come from inputs.tcl in the working folder: liberty, verilog, top, slew (ns),
# load (pF), mode, paths and most. With mode list the session writes the $most latest pin
# sequences of each input and output pair to the file $paths, one per line as the input, the
# output, the arrival (ns) and the input pin of each cell along the path. With mode time it
# sources stimuli.tcl, times each path of each stimulus with the other inputs held by case
# analysis, and writes the pins of each path and edge with their arrivals to
# path_NUMBER_EDGE.json.
source inputs.tcl

read_liberty $liberty
read_verilog $verilog
link_design $top
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]

# Input pins of the cells along a path, from its input to its output
proc stages {path_end} {
  set stages {}
  foreach pin [[$path_end path] pins] {
    set name [get_full_name $pin]
    if {[string first / $name] >= 0 && [get_property $pin direction] eq "input"} {
      set stages [linsert $stages 0 $name]
    }
  }
  return $stages
}

# Through options of every stage pin, so that a search keeps to one path
proc through {stages} {
  set options {}
  foreach stage $stages {
    lappend options -through [get_pins $stage]
  }
  return $options
}

# The one path from an edge of the input through the stages to the output
proc path_end {input output edge number stages} {
  set ends [find_timing_paths -${edge}_from [get_ports $input] {*}[through $stages] \
              -to [get_ports $output] -unconstrained -path_delay max]
  if {[llength $ends] != 1} {
    error "[llength $ends] paths from the $edge of $input to $output, not 1"
  }
  set end [lindex $ends 0]
  if {[stages $end] ne $stages} {
    error "path $number from $input to $output runs through [stages $end], not $stages"
  }
  return $end
}

if {$mode eq "list"} {
  puts "input_ports = [llength [all_inputs]]"
  puts "output_ports = [llength [all_outputs]]"
  set file [open $paths w]
  set count 0
  set listed 0
  foreach input [all_inputs] {
    foreach output [all_outputs] {
      # OpenSTA's -unique_paths_to_endpoint can keep the earlier edge of a pin sequence, so
      # take ten times as many ends and keep the latest arrival of each sequence
      set count_ends [expr {10 * $most}]
      set ends [find_timing_paths -from $input -to $output -unconstrained -path_delay max \
                  -group_path_count $count_ends -endpoint_path_count $count_ends]
      if {[llength $ends] == 0} {
        continue
      }
      set latest [dict create]
      foreach end $ends {
        set arrival [$end data_arrival_time]
        set sequence [stages $end]
        if {![dict exists $latest $sequence] || [dict get $latest $sequence] < $arrival} {
          dict set latest $sequence $arrival
        }
      }
      set sorted [lsort -stride 2 -index 1 -real -decreasing $latest]
      foreach {sequence arrival} [lrange $sorted 0 [expr {2 * $most - 1}]] {
        set arrival [sta::format_time $arrival 9]
        puts $file "[get_full_name $input] [get_full_name $output] $arrival $sequence"
        incr listed
      }
      report_checks -from $input -to $output -unconstrained -fields {slew cap}
      incr count
    }
  }
  close $file
  puts "pairs_listed = $count"
  puts "paths_listed = $listed"
} elseif {$mode eq "time"} {
  source stimuli.tcl
  set count 0
  foreach stimulus $stimuli {
    lassign $stimulus input levels paths
    foreach {port level} $levels {
      set_case_analysis $level [get_ports $port]
    }

    # Time each path as case analysis leaves it
    foreach path $paths {
      lassign $path number output stages
      foreach edge {rise fall} {
        set end [path_end $input $output $edge $number $stages]
        puts "path_${number}_${edge}_merged_ns = [sta::format_time [$end data_arrival_time] 9]"
      }
    }

    # Disable the arcs that case analysis disables, then time each path again. OpenSTA's delay
    # calculation still merges the slews of a conditional arc whose when is false into the
    # output pin, which the search alone leaves out.
    set disabled {}
    foreach instance [get_cells *] {
      foreach arc [concat {*}[get_timing_edges -of_objects $instance]] {
        if {[$arc is_disabled_constant]} {
          set_disable_timing $arc
          lappend disabled $arc
        }
      }
    }
    foreach path $paths {
      lassign $path number output stages
      foreach edge {rise fall} {
        set end [path_end $input $output $edge $number $stages]
        puts "path_${number}_${edge}_ns = [sta::format_time [$end data_arrival_time] 9]"
        puts "path_${number}_${edge}_output_rises = [expr {[$end end_transition] eq "^"}]"
        report_checks -${edge}_from [get_ports $input] {*}[through $stages] \
          -to [get_ports $output] -unconstrained -format json > path_${number}_${edge}.json
      }
      report_checks -rise_from [get_ports $input] {*}[through $stages] -to [get_ports $output] \
        -unconstrained -fields {slew cap}
    }
    puts "disabled_arcs_$count = [llength $disabled]"
    incr count
    foreach arc $disabled {
      unset_disable_timing $arc
    }
    foreach {port level} $levels {
      unset_case_analysis [get_ports $port]
    }
  }
} else {
  error "mode $mode is neither list nor time"
}
