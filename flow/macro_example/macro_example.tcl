# DAC block placed in an example chip
# Usage: MACRO_LEF=dac10_3ch.lef OUT_DIR=dir [MACRO_MARGIN=um] [ROUTING_LAYERS=met1-met4]
#   [ROUTING_ADJUSTMENT=0..1] [WRAPPER=wrapper.v] [PDK_ROOT=/opt/pdk]
#   openroad -no_init -no_splash -exit flow/macro_example/macro_example.tcl

set script_dir [file dirname [file normalize [info script]]]

proc fail {message} {
  puts stderr "macro_example: error: $message"
  exit 1
}

proc step {message} {
  puts "macro_example: $message"
}

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  if {$default eq ""} {
    fail "$name is not set"
  }
  return $default
}

proc require_file {path} {
  if {![file isfile $path]} {
    fail "$path is missing"
  }
}

# Round up to the next multiple of step, in database units.
proc round_up {value step} {
  return [expr {(($value + $step - 1) / $step) * $step}]
}

proc microns {dbu args} {
  set result {}
  foreach value $args {
    lappend result [format %.3f [expr {double($value) / $dbu}]]
  }
  return $result
}

# Return the figure that pattern captures in the router's log.
proc logged_number {log pattern what} {
  if {![regexp -line $pattern $log -> value]} {
    fail "the global router's log has no $what"
  }
  return $value
}

proc main {} {
  global script_dir

  # read the settings
  set pdk_root [setting PDK_ROOT /opt/pdk]
  set macro_lef [setting MACRO_LEF ""]
  set out_dir [setting OUT_DIR ""]
  set wrapper [setting WRAPPER [file join $script_dir wrapper.v]]
  set margin [setting MACRO_MARGIN 40]
  set layers [setting ROUTING_LAYERS met1-met4]
  set adjustment [setting ROUTING_ADJUSTMENT 0]
  set library [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd]
  set tech_lef [file join $library techlef sky130_fd_sc_hd__nom.tlef]
  set cell_lef [file join $library lef sky130_fd_sc_hd.lef]
  set block_name dac10_3ch
  set instance_name dac
  set design dac_example

  if {![string is double -strict $margin]} {
    fail "MACRO_MARGIN is not a number: $margin"
  }
  if {![string is double -strict $adjustment] || $adjustment < 0 || $adjustment > 1} {
    fail "ROUTING_ADJUSTMENT must lie between 0 and 1: $adjustment"
  }
  foreach path [list $tech_lef $cell_lef $macro_lef $wrapper] {
    require_file $path
  }

  # Remove the last run's results first, so that a failed run never leaves them looking current.
  set def [file join $out_dir $design.def]
  set report [file join $out_dir report.txt]
  file mkdir $out_dir
  file delete -force $def $report

  # read the libraries and the wrapper
  step "reading $tech_lef"
  read_lef $tech_lef
  step "reading $cell_lef"
  read_lef $cell_lef
  step "reading $macro_lef"
  read_lef $macro_lef
  set master [[ord::get_db] findMaster $block_name]
  if {$master eq "NULL"} {
    fail "$macro_lef does not define $block_name"
  }
  step "reading $wrapper"
  read_verilog $wrapper
  link_design $design
  set block [ord::get_db_block]
  set instance [$block findInst $instance_name]
  if {$instance eq "NULL"} {
    fail "$design has no instance $instance_name"
  }

  # size the die around the block
  set tech [ord::get_db_tech]
  set dbu [$tech getDbUnitsPerMicron]
  set site NULL
  foreach lib [[ord::get_db] getLibs] {
    if {[$lib findSite unithd] ne "NULL"} {
      set site [$lib findSite unithd]
    }
  }
  if {$site eq "NULL"} {
    fail "$cell_lef has no site unithd"
  }
  set site_width [$site getWidth]
  set row_height [$site getHeight]
  set met2 [$tech findLayer met2]
  set track_pitch [$met2 getPitchX]
  set track_offset [$met2 getOffsetX]
  set margin_dbu [expr {round($margin * $dbu)}]

  # The core keeps a border of 24 sites and 4 rows inside the die for the IO pins, both on the
  # kit's placement grid, so that the floorplan does not snap the core away from the block.
  set border_x [expr {24 * $site_width}]
  set border_y [expr {4 * $row_height}]
  set least_margin [expr {max($border_x, $border_y)}]
  if {$margin_dbu < $least_margin} {
    fail [format "MACRO_MARGIN %s um is below the %.3f um border that the core keeps for the IO pins, so the die cannot hold the block" \
      $margin [expr {double($least_margin) / $dbu}]]
  }

  # Place the block on the row grid, and shift it so that its met2 pins sit on met2 tracks for
  # your own detailed router.
  set clock_pin [lindex [[$master findMTerm CLK] getMPins] 0]
  set clock_box [$clock_pin getBBox]
  set clock_x [expr {([$clock_box xMin] + [$clock_box xMax]) / 2}]
  set block_x [expr {$margin_dbu + ($track_offset - $clock_x - $margin_dbu) % $track_pitch}]
  set block_y [round_up $margin_dbu $row_height]
  set die_width [round_up [expr {$block_x + [$master getWidth] + $margin_dbu}] $site_width]
  set die_height [round_up [expr {$block_y + [$master getHeight] + $margin_dbu}] $row_height]
  set die [microns $dbu 0 0 $die_width $die_height]
  set core [microns $dbu $border_x $border_y [expr {$die_width - $border_x}] [expr {$die_height - $border_y}]]
  step "floorplan: die $die, core $core"
  initialize_floorplan -die_area $die -core_area $core -site unithd
  make_tracks

  # place the block as a fixed macro
  set location [microns $dbu $block_x $block_y]
  step "placing $instance_name ($block_name) at $location, R0"
  place_macro -macro_name $instance_name -location $location -orientation R0 -exact
  set box [$instance getBBox]
  if {[$box xMin] != $block_x || [$box yMin] != $block_y} {
    fail "$instance_name landed at ([$box xMin], [$box yMin]) dbu instead of ($block_x, $block_y)"
  }

  # check the digital pins face the top edge
  set signals 0
  foreach pin [$instance getITerms] {
    if {[$pin getNet] eq "NULL"} {
      continue
    }
    incr signals
    if {[[$pin getBBox] yMax] != [$box yMax]} {
      fail "pin [[$pin getMTerm] getName] of $instance_name does not face the top edge"
    }
  }
  step "$signals digital pins of $instance_name face the top edge"

  # place the IO pins on the top edge
  step "placing the IO pins"
  set_io_pin_constraint -region top:* -pin_names [concat [all_inputs] [all_outputs]]
  place_pins -hor_layers met3 -ver_layers met2
  set placed 0
  foreach port [$block getBTerms] {
    foreach pin [$port getBPins] {
      if {[$pin getPlacementStatus] ne "NONE"} {
        incr placed
        break
      }
    }
  }
  if {$placed != [llength [$block getBTerms]]} {
    fail "$placed of [llength [$block getBTerms]] IO pins were placed"
  }
  step "placed $placed IO pins"

  step "checking the placement"
  check_placement -verbose

  # route the digital nets
  step "routing the digital nets on $layers with [format %g [expr {$adjustment * 100}]] % of the tracks reserved"
  set_routing_layers -signal $layers
  if {$adjustment > 0} {
    set_global_routing_layer_adjustment $layers $adjustment
  }
  set routed_ok [expr {![catch {tee -variable router_log {global_route -verbose}} message]}]

  # read the overflow from the router's own congestion table
  set pattern {^Total\s+\d+\s+\d+\s+\S+%\s+\d+\s*/\s*\d+\s*/\s*(\d+)\s*$}
  set has_table [regexp -line $pattern $router_log -> overflow]
  if {!$routed_ok && $has_table} {
    fail "global routing failed with overflow $overflow ($message)"
  }
  if {!$routed_ok} {
    fail "global routing failed ($message)"
  }
  if {!$has_table} {
    fail "the global router's log has no congestion table"
  }
  if {$overflow != 0} {
    fail "global routing left overflow $overflow"
  }
  set routed [logged_number $router_log {Routed nets:\s+(\d+)} "routed net count"]
  set wirelength [logged_number $router_log {Total wirelength:\s+([0-9.]+)\s+um} "total wirelength"]
  if {$routed != $signals} {
    fail "the router routed $routed of $signals nets"
  }
  step "routed $routed nets, $wirelength um, overflow $overflow"

  # write the results
  write_def $def
  step "wrote $def"
  set stream [open $report w]
  puts $stream "design = $design"
  puts $stream "block = $block_name"
  puts $stream "die_width_um = [lindex $die 2]"
  puts $stream "die_height_um = [lindex $die 3]"
  puts $stream "block_x_um = [lindex $location 0]"
  puts $stream "block_y_um = [lindex $location 1]"
  puts $stream "block_orientation = [$instance getOrient]"
  puts $stream "pins_placed = $placed"
  puts $stream "nets_routed = $routed"
  puts $stream "wirelength_um = $wirelength"
  puts $stream "overflow = $overflow"
  close $stream
  step "wrote $report"
}

# Turn every Tcl error into a non-zero exit, whatever the OpenROAD version does with -exit.
if {[catch main message]} {
  fail $message
}
