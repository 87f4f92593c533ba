# ORFS configuration of zeboc_sar on sky130hd (OpenROAD flow scripts, $FLOW_HOME). Read by
# flow/flow.mk (`make flow`), which runs the flow in build/flow. Architecture, section 2 (the
# logic) and design review, finding F11 (at most about 350 kit cells).
# Run time of the whole flow, synthesis to the final layout (make flow, build/flow/time.log, 8
# cores shared with other jobs, load 8 to 12): 406 s wall, 781 s CPU (one run of this
# configuration); detailed routing takes most of it.
ZEBOC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ZEBOC_ROOT := $(abspath $(ZEBOC_FLOW)/..)
include $(ZEBOC_FLOW)/corners.mk

export DESIGN_NAME     = zeboc_sar
export DESIGN_NICKNAME = zeboc_sar
export PLATFORM        = sky130hd

# The logic as written, read by yosys-slang (SystemVerilog: always_ff, always_latch, generate
# blocks with labels). rtl/zeboc_trim.sv is a block of its own (flow/trim/).
export VERILOG_FILES      = $(ZEBOC_ROOT)/rtl/zeboc_ckgate.sv $(ZEBOC_ROOT)/rtl/zeboc_sar.sv
export SYNTH_HDL_FRONTEND = slang
# zeboc_ckgate (a latch and an AND) is the function of sky130_fd_sc_hd__dlclkp with the same pins:
# each instance is bound to that cell before flattening (one cell, clock-gating checks in STA).
export SYNTH_CANONICALIZE_TCL = $(ZEBOC_FLOW)/bind_ckgate.tcl
export SDC_FILE = $(ZEBOC_FLOW)/constraint.sdc
# Fewest cells (design review, finding F11; the clock has 62.5 ns): the ripple-carry adders of
# Yosys's own techmap instead of the flow's default Kogge-Stone carry map (SYNTH_OPERATIONS_ARGS
# replaces that map; -booth acts on multipliers only, and the logic has none), and none of the
# buffers that ABC inserts (removed at the floorplan; repair_design puts back what slew,
# capacitance and fanout need). ABC's area script (ABC_AREA = 1) maps to more cells here (531
# against 410 out of synthesis, one synthesis run each): not used.
# Cells of the final layout: 408 = 380 of synthesis once ABC's 29 buffers are gone, a tie cell,
# 10 buffers for slew, capacitance and long wires (most on the analog nets' loads), 5 clock
# buffers and 12 hold delay cells. The logic as written is about 370 to 380 cells before any
# buffer, so the bound of about 350 (F11) needs a smaller logic, not flow settings.
export SYNTH_OPERATIONS_ARGS = -booth
export REMOVE_ABC_BUFFERS    = 1

# Timing closed at both ends of the operating range (flow/corners.mk): slow for setup, fast for
# hold, repaired with margins. Synthesis maps on the platform's typical Liberty (LIB_FILES).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(ZEBOC_SLOW_LIB)
export FAST_LIB_FILES = $(ZEBOC_FAST_LIB)
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.5

# W[167:0] and TRIM are static and the block sits beside the analog core: no port buffers
# (168 of them would double the cell count, F11); the drivers of the analog nets are sized by
# repair_design against the loads in the SDC.
export DONT_BUFFER_PORTS = 1

# A 100 um square core (about 40 % used) inside a 120 um die: the pins on the die's edge stay
# 10 um from the power straps (pins at the core's edge met the straps on met3, 26 spacing
# violations that detailed routing could not clear).
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 10 10 110 110
export PLACE_DENSITY    = 0.60
# Placement driven by wire length alone: the timing-driven mode's repair put in 29 buffers that
# the timing (setup slack over 4 ns on the longest path) does not need; repair_design after
# placement still sizes and buffers for slew, capacitance and fanout.
export GPL_TIMING_DRIVEN = 0
# Two threads: the same gate netlist and report as nproc (8) threads in 595 CPU-s against 728
export NUM_CORES       = 2

# The clock trees, below the clock gates only (flow/cts_nets.tcl sets CTS_ARGS): small clock
# buffers, no latency balancing, no dummy loads, no non-default rule (with one, repair_timing
# after the tree stopped with ODB-0445 on this block).
export PRE_CTS_TCL = $(ZEBOC_FLOW)/cts_nets.tcl
