# constraint.sdc: timing constraints of zeboc_sar for the ORFS flow (flow/config.mk).
# CLK is the converter's 16 MHz clock (architecture, section 3): 16 cycles a conversion.
current_design zeboc_sar

set period 62.5
create_clock -name clk -period $period [get_ports CLK]
# Jitter of an on-chip 16 MHz source plus margin.
set_clock_uncertainty 0.25 [get_clocks clk]
set_input_transition 0.2 [get_ports CLK]

# On-chip variation: 5 % derate on every cell and wire, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# W[167:0] and TRIM are static (architecture, section 2): set before PD falls, never changed
# while converting.
set_false_path -from [get_ports {W[*] TRIM}]
# PD clears the reset synchroniser asynchronously; its release is synchronised by two flops on
# CLK (architecture, section 2, power-down).
set_false_path -from [get_ports PD]

# The comparator evaluates from the falling edge (CMPCK high in the low half of a decision
# cycle) and must resolve within 12 ns (cmp_resolve); 3 ns more for CMPCK's own path and the
# SR latch. CMPN is not used by the logic.
set_input_delay 15.0 -clock clk -clock_fall [get_ports {CMPP CMPN}]
set_input_transition 0.5 [get_ports {CMPP CMPN}]

# The DAC takes its trial at the rising edge and has T/2 = 31.25 ns to settle; the settling
# limit is 20 ns (architecture, section 3), so X, XA, XB and TRK (rising) must arrive within
# 10 ns of the rising edge: an output delay of 21.25 ns before the falling edge. TRK falls and
# CMPCK rises on the falling edge: they must arrive within 10 ns of it, an output delay of
# 21.25 ns before the next rising edge.
set t_out 10.0
set_output_delay [expr {$period / 2 - $t_out}] -clock clk -clock_fall \
  [get_ports {X[*] XA XB TRK CMPCK}]
set_output_delay [expr {$period / 2 - $t_out}] -clock clk -add_delay [get_ports {TRK CMPCK}]
# Loads of the analog nets: X11 drives 30 + 1 pre-drivers of zeboc_drv and one inverter
# (about 4 fF each); 0.15 pF bounds every X bit and the offset halves. TRK drives the two
# switches' bootstrap logic and the TRKB inverter (about 25 fF), CMPCK the comparator's five
# clock devices (about 10 fF); wiring on top.
set_load 0.15 [get_ports {X[*] XA XB}]
set_load 0.05 [get_ports TRK]
set_load 0.02 [get_ports CMPCK]

# Digital outputs to the receiver's logic: 20 % of the period, 20 fF each.
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {DOUT[*] D[*] VALID POL}]
set_load 0.02 [get_ports {DOUT[*] D[*] VALID POL}]

# Same-edge (hold) checks that have nothing to check. The output registers (D, DOUT, POL on the
# output gate) load only at the edges ending cycles 0 and 16. At those edges the decision record
# (on its own gate: it loads at the edges ending cycles 15 and 31) is not clocked, and the
# registers of the main gate that feed them keep their value: no word is added outside the
# decision cycles (acc, pos and ovf hold), and the half flips only at the edge ending cycle 15
# (architecture, section 3). The setup checks of these paths (to the next edge) stay.
# The registers clocked by a gated clock net (read on the synthesized netlist, before the clock
# tree; the flow writes the names out), the clock gates on it left out.
proc zeboc_regs_on { net } {
  set sinks [get_pins -of_objects [get_nets $net] -filter "direction == input"]
  return [get_cells -of_objects $sinks -filter "ref_name !~ sky130_fd_sc_hd__dlclkp*"]
}
set regs_main [zeboc_regs_on gclk]
set regs_dec  [zeboc_regs_on gclk_dec]
set regs_out  [zeboc_regs_on gclk_out]
set_false_path -hold -from $regs_dec  -to $regs_out
set_false_path -hold -from $regs_main -to $regs_out
# Release of the reset (rst_n rises a clock-to-Q after a rising CLK edge): the main gate latched
# rst_n = 0 in the low phase before that edge, so no gated clock pulses at it; the next pulse
# comes one period later (the recovery check). The removal checks of the gated registers at the
# same edge have nothing to check; the clock gate's own hold check on its enable stays.
set_false_path -hold -from [get_cells rst_n*] -to [concat $regs_main $regs_dec $regs_out]
