# report.tcl: the figures of the final layout of zeboc_sar at each corner of the flow, in
# OpenROAD (flow/flow.mk runs it after ORFS). Reads the final database, the same Liberty as
# the flow (slow and fast), the final SDC and the extracted parasitics (SPEF), and writes
# ZEBOC_REPORT (one "key value" a line):
#   corner NAME setup_slack_ns S hold_slack_ns S setup_violations N hold_violations N
#          max_slew N max_cap N max_fanout N
#   cells N          kit cells, fill (CORE_SPACER) and tap (CORE_WELLTAP) cells excluded
#   excluded TYPE N  the cells left out, by type
#   cell MASTER N    every kit cell used, with its count
# Run time about 2.5 s (one run; /usr/bin/time). The antenna diodes that the flow inserts count as
# cells here; 6_final.v, and so the SPICE netlist, leaves them out (OpenROAD writes no physical-only
# instance).
set results $::env(ZEBOC_RESULTS)
read_db $results/6_final.odb
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Endpoints with a negative slack at one corner: the report's lines that say VIOLATED.
proc violators { args } {
  sta::redirect_string_begin
  report_checks {*}$args -slack_max 0.0 -group_path_count 100000 -endpoint_path_count 1 \
    -format end
  return [regexp -all -line {VIOLATED} [sta::redirect_string_end]]
}
proc rule_violators { corner rule } {
  sta::redirect_string_begin
  report_check_types -scenes $corner -violators $rule -max_count 100000
  return [regexp -all -line {VIOLATED} [sta::redirect_string_end]]
}

set out [open $::env(ZEBOC_REPORT) w]
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
  set hold [expr {[sta::worst_slack_scene $scene min] * 1e9}]
  puts $out [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f setup_violations %d hold_violations %d max_slew %d max_cap %d max_fanout %d" \
    $corner $setup $hold [violators -path_delay max -scenes $corner] \
    [violators -path_delay min -scenes $corner] [rule_violators $corner -max_slew] \
    [rule_violators $corner -max_capacitance] [rule_violators $corner -max_fanout]]
}

set counts [dict create]
set excluded [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set type [$master getType]
  if { $type == "CORE_SPACER" || $type == "CORE_WELLTAP" } {
    dict incr excluded $type
  } else {
    dict incr counts [$master getName]
  }
}
set n 0
dict for {m c} $counts { incr n $c }
puts $out "cells $n"
dict for {t c} $excluded { puts $out "excluded $t $c" }
foreach m [lsort [dict keys $counts]] { puts $out "cell $m [dict get $counts $m]" }
close $out
