# ---------------------------------------------------------------------------------------------
# constraint.sdc: timing constraints of zeboc_trim for ORFS
# ---------------------------------------------------------------------------------------------
# CLK is the converter's 16 MHz clock (architecture, section 3), as in the logic's constraints.
current_design zeboc_trim

# Clock
set period 62.5
create_clock -name clk -period $period [get_ports CLK]
# Jitter of the source, on setup only: it moves the launch and capture of a same-edge (hold)
# check together. Applied to hold too, as in the logic's constraints, it asked for 606 delay
# cells in a first run, 514 of them right after a register's Q on paths of about 0.3 ns, such
# as an enabled register's own Q-to-D loop.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_input_transition 0.2 [get_ports CLK]

# On-chip variation: 5 % derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Static and asynchronous inputs
# TRIM and LEARN change only in power-down (architecture, section 2); PD clears the reset
# synchroniser, whose release two flops on CLK synchronise.
set_false_path -from [get_ports {TRIM LEARN}]
set_false_path -from [get_ports PD]

# Codes from the logic
# D, POL and VALID are the logic's output registers, which its constraints hold to 20 % of the
# period before the next edge: here they arrive at most 80 % of the period after the edge, and
# at the edge itself at the earliest (the logic's clock-to-Q and wiring taken as zero).
set_input_delay -max [expr {0.8 * $period}] -clock clk [get_ports {D[*] POL VALID}]
set_input_delay -min 0.0 -clock clk [get_ports {D[*] POL VALID}]
set_input_transition 0.5 [get_ports {D[*] POL VALID}]

# Outputs to the macro's pins
# WL, TDONE and TFAIL are read by the tester after TDONE; they are held to the logic's digital
# outputs' budget, 20 % of the period and 20 fF each.
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {WL[*] TDONE TFAIL}]
set_load 0.02 [get_ports {WL[*] TDONE TFAIL}]

# Reset release
# rst_n rises a clock-to-Q after a rising CLK edge; the clock gate latched rst_n = 0 in the low
# phase before that edge, so no gated clock pulses at it, and the next pulse comes a period
# later (the recovery check). The removal checks of the gated registers at the same edge have
# nothing to check; the clock gate's own hold check on its enable stays.
proc zeboc_regs_on { net } {
  set sinks [get_pins -of_objects [get_nets $net] -filter "direction == input"]
  return [get_cells -of_objects $sinks -filter "ref_name !~ sky130_fd_sc_hd__dlclkp*"]
}
set_false_path -hold -from [get_cells rst_n*] -to [zeboc_regs_on gclk]
