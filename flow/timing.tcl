# ----------------------------------------------------------------------------
# timing.tcl    Setup and hold slack of the routed block
# ----------------------------------------------------------------------------

set root  $::env(APSEL_ROOT)
set block $root/build/block

define_corners tt ss
read_liberty -corner tt $root/lib/apsel_tt.lib
read_liberty -corner ss $root/lib/apsel_ss.lib
read_db $block/6_final.odb
read_sdc $block/6_final.sdc
read_spef -corner tt $block/6_final.spef
read_spef -corner ss $block/6_final.spef
set_propagated_clock [all_clocks]

# One line per corner and check, then the worst paths
foreach corner {tt ss} {
  foreach {check flag} {setup -max hold -min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] [string range $flag 1 end]]
    if { ![string is double -strict $slack] || abs($slack) > 1e-6 } {
      error "no $check path timed at $corner (slack $slack)"
    }
    puts [format "apsel: %s %s slack %.3f ns" $corner $check [expr {$slack * 1e9}]]
  }
}
foreach corner {tt ss} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}

# Worst setup path into a flip-flop, for the hand check of the setup table
report_checks -corner tt -path_delay max -to [get_pins -of_objects [get_cells *] -filter "direction == input && name == D"] \
  -format full_clock_expanded -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -violators
