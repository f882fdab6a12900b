# Routed ts_logic at one Liberty corner, written to $FLOW_FIGURES

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Slack
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    puts stderr "report: no constrained path at the $corner corner"
    exit 1
  }
}

# Area and cells
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set cells 0
set fillers 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    incr fillers
  } elseif { [$master isCore] } {
    incr cells
  }
}

set figures [open $::env(FLOW_FIGURES) w]
puts $figures "setup [format %.3f $setup]"
puts $figures "hold [format %.3f $hold]"
puts $figures "die_um2 [format %.0f [expr { [$die area] / [$block getDbUnitsPerMicron] ** 2.0 }]]"
puts $figures "core_um2 [format %.0f [expr { [$core area] / [$block getDbUnitsPerMicron] ** 2.0 }]]"
puts $figures "cells $cells"
puts $figures "fillers $fillers"
close $figures

# Paths for the record
report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(FLOW_REPORTS)/$corner.setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $::env(FLOW_REPORTS)/$corner.hold.rpt
check_setup -verbose > $::env(FLOW_REPORTS)/$corner.check.rpt
