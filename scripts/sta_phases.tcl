# Sequencer phase timing for one corner
# Usage: STA_LIBERTY=lib STA_NETLIST=v [STA_SPEF=spef] STA_SDC=sdc STA_OUT=dir [STA_CORNER=name] sta -no_init -no_splash -exit scripts/sta_phases.tcl

proc fail {message} {
  puts stderr "sta_phases: error: $message"
  exit 1
}

proc setting {name {optional 0}} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  if {!$optional} {
    fail "$name is not set"
  }
  return ""
}

# read the settings and check the inputs
set liberty [setting STA_LIBERTY]
set netlist [setting STA_NETLIST]
set spef [setting STA_SPEF 1]
set sdc [setting STA_SDC]
set out [setting STA_OUT]
set corner [setting STA_CORNER 1]
if {$corner eq ""} {
  set corner [file rootname [file tail $liberty]]
}
foreach path [list $liberty $netlist $spef $sdc] {
  if {$path ne "" && ![file isfile $path]} {
    fail "$path is missing"
  }
}
file mkdir $out
puts "sta_phases: corner $corner"

# load the design
puts "sta_phases: reading $liberty"
read_liberty $liberty
puts "sta_phases: reading $netlist"
read_verilog $netlist
link_design sequencer
if {$spef ne ""} {
  puts "sta_phases: reading $spef"
  read_spef $spef
}
puts "sta_phases: reading $sdc"
read_sdc $sdc

# time the routed clock tree: with an ideal clock every channel's flop is clocked at 0 and the
# tree's own skew between the channels is lost
set_propagated_clock [all_clocks]

# gather the ports
proc ports {pattern} {
  set found [get_ports -quiet $pattern]
  if {[llength $found] == 0} {
    fail "no port matches $pattern"
  }
  return $found
}
set track [concat [ports ph_track_a*] [ports ph_track_b*]]
set swapped [concat [ports eoc] [ports ramp_rst] [ports ph_hold_a*]]

# Allow far more paths than ports, so that no group limit drops an endpoint.
set many 100000

proc write_report {path path_ends} {
  if {[llength $path_ends] == 0} {
    fail "found no constrained path for [file tail $path]"
  }
  sta::set_report_path_format json
  sta::redirect_file_begin $path
  sta::report_path_ends $path_ends
  sta::redirect_file_end
  if {[file size $path] == 0} {
    fail "[file tail $path] is empty"
  }
  puts "sta_phases: wrote $path, [llength $path_ends] paths"
}

# report the sampling edges
foreach delay {max min} {
  write_report [file join $out sample_$delay.json] \
    [find_timing_paths -path_delay $delay -fall_to $track -group_path_count $many -endpoint_path_count 1]
}

# Report the rising track edges and both edges of the swapped ports in one search, keeping
# each port's edges apart, then drop the falling track edges. A second search would free the
# path ends of the first, so the two sets cannot be found apart and joined.
set swap_ends {}
foreach end [find_timing_paths -path_delay min -to [concat $track $swapped] \
    -group_path_count $many -endpoint_path_count 2 -unique_edges_to_endpoint] {
  set port [get_full_name [[$end vertex] pin]]
  if {[string match ph_track_* $port] && [$end end_transition] ne "^"} {
    continue
  }
  lappend swap_ends $end
}
write_report [file join $out swap_min.json] $swap_ends
puts "sta_phases: corner $corner done"
