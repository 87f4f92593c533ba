# bind_ckgate.tcl: ORFS hook SYNTH_CANONICALIZE_TCL, run in Yosys after the RTL is read and
# before flattening. zeboc_ckgate (rtl: a latch transparent while CLK is low, and an AND) is the
# function of the kit's integrated clock gate sky130_fd_sc_hd__dlclkp, with the same pins
# (CLK GATE GCLK): each instance becomes that cell (one cell instead of two, and the clock-gating
# checks of its Liberty in timing). yosys-slang names each instance's module
# zeboc_ckgate$<parent>.<instance>. Stops the flow unless every instance is bound.
set found [tee -q -s result.string select -list {t:zeboc_ckgate*}]
set n [llength $found]
if { $n == 0 } {
  error "bind_ckgate: no zeboc_ckgate instance found"
}
chtype -set sky130_fd_sc_hd__dlclkp_1 {t:zeboc_ckgate*}
set left [llength [tee -q -s result.string select -list {t:zeboc_ckgate*}]]
set bound [llength [tee -q -s result.string select -list t:sky130_fd_sc_hd__dlclkp_1]]
if { $left != 0 || $bound != $n } {
  error "bind_ckgate: $n instances found, $bound bound, $left left"
}
puts "bind_ckgate: $n zeboc_ckgate instances bound to sky130_fd_sc_hd__dlclkp_1"
