# ------------------------------------------------------------------------------
# timing.tcl: routed controller timed at the slow and fast corners
# ------------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Synchronizers
# RES and RST_N must each enter their own flops and nothing else, which no
# timing report shows. Sinks are followed through the buffers that the flow
# inserts, and antenna diodes are skipped.
proc sinks_of {net} {
  set found {}
  foreach iterm [$net getITerms] {
    if {[[$iterm getMTerm] getIoType] ne "INPUT"} continue
    set inst   [$iterm getInst]
    set master [[$inst getMaster] getName]
    if {[regexp {__diode_} $master]} continue
    if {[regexp {__(buf|clkbuf|clkdlybuf\w*|dlygate\w*|dlymetal\w*)_[0-9]+$} $master]} {
      foreach output [$inst getITerms] {
        if {[[$output getMTerm] getIoType] eq "OUTPUT"} {
          lappend found {*}[sinks_of [$output getNet]]
        }
      }
    } else {
      lappend found [list [$inst getName] [[$iterm getMTerm] getName] $master]
    }
  }
  return $found
}

proc check_sinks {port pins} {
  set sinks [sinks_of [[[ord::get_db_block] findBTerm $port] getNet]]
  set names {}
  set wrong 0
  foreach sink $sinks {
    lassign $sink inst name master
    lappend names $name
    if {![regexp {__df} $master]} { set wrong 1 }
  }
  if {$wrong || [lsort $names] ne [lsort $pins]} {
    puts stderr "timing.tcl: $port must reach flip-flop pins $pins only, reaches: $sinks"
    exit 1
  }
}

check_sinks res   {D}
check_sinks rst_n {D RESET_B RESET_B}
check_sinks {mode[0]} {D}
check_sinks {mode[1]} {D}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Worst over both corners, in seconds
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
puts [format "setup_slack_ns = %.4f" [expr {$setup * 1e9}]]
puts [format "hold_slack_ns = %.4f" [expr {$hold * 1e9}]]
