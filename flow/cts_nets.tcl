# cts_nets.tcl: ORFS hook PRE_CTS_TCL. Builds a clock tree only below the main clock gate (the
# one on the free-running CLK): CTS gets that gate's output net as its only root, so the
# free-running CLK drives the reset synchroniser's two flops and the main gate's CLK pin with no
# buffer between (they are all that sees the clock in power-down; architecture, section 2, and
# design review, finding F11). The gates below it on the gated clock (the decision record's, 12
# registers, and the outputs', 23) drive their registers with no tree: a gate with more than 16
# registers becomes dlclkp_2, one with more than 32 gets a tree (design review, finding F11: six
# clock buffers fewer than trees below every gate; slew and capacitance checked by the flow's
# report at both corners). No latency balancing (-no_insertion_delay) and no dummy loads: either
# would put buffers on the free-running clock; hold is repaired with delay cells instead.
# Run time: part of the flow's CTS step (well under a second).
set gated {}
foreach inst [[ord::get_db_block] getInsts] {
  if { ![string match "sky130_fd_sc_hd__dlclkp_*" [[$inst getMaster] getName]] } {
    continue
  }
  set net [[$inst findITerm GCLK] getNet]
  set src [[$inst findITerm CLK] getNet]
  if { $net == "NULL" || $src == "NULL" } {
    error "cts_nets: clock gate [$inst getName] has an unconnected pin"
  }
  set sinks [expr {[llength [$net getITerms]] - 1}]
  if { [$src getName] == "CLK" || $sinks > 32 } {
    # The main gate, on the free-running clock: a clock tree below it.
    lappend gated [$net getName]
  } elseif { $sinks > 16 } {
    # A gate on the gated clock with up to 32 registers (about 80 fF with their wiring) drives
    # them directly, as dlclkp_2 (138 fF).
    replace_cell [$inst getName] sky130_fd_sc_hd__dlclkp_2
    puts "cts_nets: [$inst getName] drives its $sinks registers directly (dlclkp_2)"
  } else {
    puts "cts_nets: [$inst getName] drives its $sinks registers directly (dlclkp_1)"
  }
}
if { [llength $gated] == 0 } {
  error "cts_nets: no clock-gate output net found"
}
puts "cts_nets: clock trees below the gates: $gated"
set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets -apply_ndr none \
  -no_insertion_delay -dont_use_dummy_load -clk_nets $gated \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}]
