# corners.mk: the Liberty of the flow's two corners, read by flow/config.mk (ORFS) and
# flow/flow.mk (the report). Slowest (ss, -40 C, 1.60 V; slower than ss at 100 C) for setup,
# fastest (ff, -40 C, 1.95 V; faster than ff at 100 C) for hold: both ends of the operating range.
ZEBOC_LIBDIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
ZEBOC_SLOW_LIB := $(ZEBOC_LIBDIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
ZEBOC_FAST_LIB := $(ZEBOC_LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
