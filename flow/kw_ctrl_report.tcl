# kw_ctrl final timing and DRC

set results $::env(KW_RESULTS)
set reports $::env(KW_REPORTS)

# Load the corners
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $lib
}

# Load the routed design
read_db $results/6_final.odb
read_sdc $::env(KW_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# Annotate parasitics
# The flow extracts one RC corner, so the same SPEF is read into both library corners.
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}

# Apply the derate
# The SDC sets it too. It is applied again here so that the figures always carry it.
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Report the slack at each corner
foreach corner {slow fast} {
  foreach {kind min_max} {setup max hold min} {
    set slack [sta::worst_slack -$min_max -corner $corner]
    puts "kw_report slack $kind $corner $slack"
    report_checks -path_delay $min_max -scenes $corner -format full_clock_expanded \
      -digits 3 > $reports/kw_${kind}_${corner}.rpt
  }
}
report_check_types -violators > $reports/kw_violators.rpt
check_setup -verbose > $reports/kw_check_setup.rpt

# Check the final layout
drt::check_drc -output_file $reports/kw_final_drc.rpt
puts "kw_report antenna [check_antennas -report_file $reports/kw_antenna.rpt]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [$net getITermCount] + [$net getBTermCount] > 1 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts "kw_report unrouted $unrouted"
