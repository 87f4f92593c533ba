# ---------------------------------------------------------------------------------------------
# config.mk: ORFS configuration of zeboc_trim on sky130hd
# ---------------------------------------------------------------------------------------------
# Read by flow/trim.mk (`make trim-flow`), which runs the flow in build/trim_flow. zeboc_trim is
# a hard block of its own on the supply VDDT (architecture, section 8; design review, finding
# E2): its own floorplan, cell count and timing, made as the logic's (flow/config.mk), whose
# hooks and corners it shares.
# Supply: the platform's power script names the block's nets VDD and VSS (every cell's VPWR and
# VPB on VDD, VGND and VNB on VSS); the gate netlist calls them VPWR and VGND. In the macro the
# block's VDD is VDDT and its VSS is VSS; its n-wells are on VDDT, apart from the VDD domain's.
# Run time of the whole flow (make trim-flow, build/trim_flow/time.log, one thread, jemalloc):
# 1250 s wall, 1252 s CPU (one run). Pin access 121 + 143 + 135 CPU-s (global routing,
# detailed routing, and again after the antenna repair's diode), detailed routing's passes
# about 600, the stages before routing 90. The draft of this configuration (two threads, a
# 310 um die, PLACE_DENSITY 0.60) took 4183 CPU-s.
ZEBOC_TRIM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ZEBOC_FLOW      := $(abspath $(ZEBOC_TRIM_FLOW)/..)
ZEBOC_ROOT      := $(abspath $(ZEBOC_FLOW)/..)
include $(ZEBOC_FLOW)/corners.mk

export DESIGN_NAME     = zeboc_trim
export DESIGN_NICKNAME = zeboc_trim
export PLATFORM        = sky130hd

# ---------------------------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------------------------
# The engine and its clock gate only
export VERILOG_FILES      = $(ZEBOC_ROOT)/rtl/zeboc_trim.sv $(ZEBOC_ROOT)/rtl/zeboc_ckgate.sv
export SYNTH_HDL_FRONTEND = slang
# zeboc_ckgate bound to sky130_fd_sc_hd__dlclkp, as in the logic
export SYNTH_CANONICALIZE_TCL = $(ZEBOC_FLOW)/bind_ckgate.tcl
export SDC_FILE = $(ZEBOC_TRIM_FLOW)/constraint.sdc
# Ripple-carry adders and no ABC buffers, as in the logic: the clock has 62.5 ns and the
# engine's area is what counts. Out of synthesis: 4698 cells (339 of them ABC's buffers),
# 613 flops, 40 900 um2.
export SYNTH_OPERATIONS_ARGS = -booth
export REMOVE_ABC_BUFFERS    = 1

# ---------------------------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------------------------
# Slow for setup, fast for hold (flow/corners.mk), with the logic's margins
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(ZEBOC_SLOW_LIB)
export FAST_LIB_FILES = $(ZEBOC_FAST_LIB)
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.5

# ---------------------------------------------------------------------------------------------
# Floorplan and pins
# ---------------------------------------------------------------------------------------------
# A 350 um square die, its core 10 um inside the edge (the pins stay off the power straps,
# as in the logic). The cells take 38 % of the core after the clock tree, 45 % in the final
# layout: detailed routing's passes cost less on a sparse core (its first pass 241 CPU-s on a
# 380 um core at 29 %, 328 CPU-s on a 330 um core at 38 % with the placement density at 0.62,
# both without the met1 setting below; one run each).
export DIE_AREA      = 0 0 350 350
export CORE_AREA     = 10 10 340 340
export PLACE_DENSITY = 0.55

# Pins on two opposite edges, the other two left free: the inputs from the logic (D, POL,
# VALID, CLK, PD, TRIM, LEARN) together on one, the words and flags to the macro's pins (WL,
# TDONE, TFAIL) together on the other. The pin placer chooses which edge is which by wire
# length: inputs on the top edge, outputs on the bottom (build/trim_flow/results/.../
# 3_2_place_iop.tcl lists every pin's place).
export PLACE_PINS_ARGS = -exclude left:* -exclude right:* \
                         -group_pins {D[*] POL VALID CLK PD TRIM LEARN} \
                         -group_pins {WL[*] TDONE TFAIL}

# One buffer at each input: a net from the VDD domain ends on that buffer's gate alone, short,
# so that antenna repair puts no diode on it (with no buffers, D[1] got one). The outputs go to
# the macro's pins unbuffered; repair_design sizes their drivers for the load in the SDC.
export DONT_BUFFER_PORTS = 0
export BUFFER_PORTS_ARGS = -inputs

# ---------------------------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------------------------
# One free site on each side of every cell: no two cells abut, so that pin access has no
# rows of touching cells to solve (its slowest step, 114 of 249 s wall in a run without the
# gap) and met1 has room between neighbouring pins.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# Slew and capacitance repaired with 20 % to spare: at 0 %, 25 pins of the routed layout
# exceeded the slow corner's 1.5 ns slew limit by up to 0.13 ns.
export SLEW_MARGIN = 20
export CAP_MARGIN  = 20
export GPL_TIMING_DRIVEN = 0

# ---------------------------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------------------------
# A tree below the clock gate on CLK only; the reset synchroniser's two flops and the gate
# see CLK directly (flow/cts_nets.tcl)
export PRE_CTS_TCL = $(ZEBOC_FLOW)/cts_nets.tcl

# ---------------------------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------------------------
# Global routing with met1 mostly left to the cells' pins (flow/trim/fastroute.tcl)
export FASTROUTE_TCL = $(ZEBOC_TRIM_FLOW)/fastroute.tcl

# Pin access runs twice, in global routing (ORFS's global_route.tcl, always) and again in
# detailed routing, about 150 CPU-s each here. Detailed routing can reuse the first
# (-no_pin_access in DETAILED_ROUTE_ARGS), but then the antenna repair after it fails: its
# diodes are new cells with no access points, and the second detailed routing that follows the
# repair stops on them (signal 6 in GuideProcessor::coverPins). Skipping that repair instead
# left 1 to 5 antenna violations in three layouts of this block. Both runs stay.

# ---------------------------------------------------------------------------------------------
# Run time
# ---------------------------------------------------------------------------------------------
# One thread: the same work in less CPU than two (the logic's detailed routing, first pass:
# 29 CPU-s on one thread, 39 on two). ORFS's metrics reports at each stage left out: the
# project's report (flow/report.tcl) gives the figures.
export NUM_CORES           = 1
export SKIP_REPORT_METRICS = 1
