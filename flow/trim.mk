# ---------------------------------------------------------------------------------------------
# trim.mk: make rules of the trim engine's hard block
# ---------------------------------------------------------------------------------------------
#   make trim-flow   ORFS (OpenROAD flow scripts, sky130hd, slow and fast corners;
#                    flow/trim/config.mk) on rtl/zeboc_trim.sv in build/trim_flow, then
#                    build/trim_flow/report.txt        slack, violations and cells of the final
#                                                      layout at each corner (flow/report.tcl),
#                                                      and the routing's own checks (lines drc
#                                                      and antenna); the bench trim_flow prints it
#                    build/trim_flow/zeboc_trim.spice  the final gate netlist on the kit's cell
#                                                      SPICE (flow/v2spice.py)
# Included by the Makefile, run from the project's root. Everything reruns when the engine's RTL
# or a file of its flow changes. The flow's wall and CPU time go to build/trim_flow/time.log
# (printed).
include flow/corners.mk
TRIM_WORK      := build/trim_flow
TRIM_RES       := $(TRIM_WORK)/results/sky130hd/zeboc_trim/base
TRIM_REP       := $(TRIM_WORK)/reports/sky130hd/zeboc_trim/base
TRIM_LOG       := $(TRIM_WORK)/logs/sky130hd/zeboc_trim/base
TRIM_INPUTS    := rtl/zeboc_trim.sv rtl/zeboc_ckgate.sv flow/trim/config.mk \
                  flow/trim/constraint.sdc flow/trim/fastroute.tcl flow/bind_ckgate.tcl \
                  flow/cts_nets.tcl flow/corners.mk flow/trim.mk
TRIM_KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# jemalloc (Debian's libjemalloc2) as every tool's allocator where it is installed. Same layout
# (6_final.v and 6_final.def byte for byte) in 14 % less CPU, most of it in pin access, which
# spends its time in glibc's malloc and free (one run each way). Without it the flow runs the
# same, slower; time.log names the allocator used.
TRIM_MALLOC    := $(wildcard /usr/lib/x86_64-linux-gnu/libjemalloc.so.2)

.PHONY: trim-flow
trim-flow: $(TRIM_WORK)/report.txt $(TRIM_WORK)/zeboc_trim.spice

# ---------------------------------------------------------------------------------------------
# ORFS, synthesis to the final layout
# ---------------------------------------------------------------------------------------------
$(TRIM_RES)/6_final.odb: $(TRIM_INPUTS)
	@test -n "$$FLOW_HOME" && test -d "$$FLOW_HOME" || { echo "trim-flow: FLOW_HOME is not set"; exit 1; }
	rm -rf $(TRIM_WORK)
	@mkdir -p $(TRIM_WORK)
	/usr/bin/time -f "trim-flow: wall %e s, CPU %U s user + %S s system" -o $(TRIM_WORK)/time.log \
	  env $(if $(TRIM_MALLOC),LD_PRELOAD=$(TRIM_MALLOC)) \
	  $(MAKE) -C "$$FLOW_HOME" DESIGN_CONFIG=$(CURDIR)/flow/trim/config.mk \
	  WORK_HOME=$(CURDIR)/$(TRIM_WORK) finish >$(TRIM_WORK)/flow.log 2>&1 \
	  || { tail -40 $(TRIM_WORK)/flow.log; echo "trim-flow: ORFS failed (log in $(TRIM_WORK)/flow.log)"; exit 1; }
	@echo "trim-flow: allocator $(if $(TRIM_MALLOC),jemalloc ($(TRIM_MALLOC)),glibc malloc)" >>$(TRIM_WORK)/time.log
	@cat $(TRIM_WORK)/time.log
	@for f in 6_final.odb 6_final.v 6_final.sdc 6_final.spef; do \
	  test -s $(TRIM_RES)/$$f || { echo "trim-flow: ORFS wrote no $(TRIM_RES)/$$f"; exit 1; }; done

# ---------------------------------------------------------------------------------------------
# Figures of the final layout
# ---------------------------------------------------------------------------------------------
# Timing, slew, capacitance, fanout and cells by the logic's report script; then the routing's
# checks: drc counts the entries of detailed routing's final DRC report (empty when clean),
# antenna the nets of the antenna check after routing (the last ANT-0002 of its log).
$(TRIM_WORK)/report.txt: $(TRIM_RES)/6_final.odb flow/report.tcl
	ZEBOC_RESULTS=$(TRIM_RES) ZEBOC_REPORT=$@.tmp \
	  SLOW_LIB_FILES=$(ZEBOC_SLOW_LIB) FAST_LIB_FILES=$(ZEBOC_FAST_LIB) \
	  openroad -no_init -exit flow/report.tcl >$(TRIM_WORK)/report.log 2>&1 \
	  || { tail -20 $(TRIM_WORK)/report.log; echo "trim-flow: report.tcl failed"; exit 1; }
	@test -f $(TRIM_REP)/5_route_drc.rpt || { echo "trim-flow: no $(TRIM_REP)/5_route_drc.rpt"; exit 1; }
	echo "drc $$(grep -c '^violation type:' $(TRIM_REP)/5_route_drc.rpt)" >>$@.tmp
	@n=$$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' $(TRIM_LOG)/5_2_route.log | tail -1); \
	  test -n "$$n" || { echo "trim-flow: no antenna check in $(TRIM_LOG)/5_2_route.log"; exit 1; }; \
	  echo "antenna $$n" >>$@.tmp
	mv $@.tmp $@
	@grep -E '^(corner|cells|drc|antenna) ' $@

# ---------------------------------------------------------------------------------------------
# Gate netlist
# ---------------------------------------------------------------------------------------------
$(TRIM_WORK)/zeboc_trim.spice: $(TRIM_RES)/6_final.odb flow/v2spice.py
	python3 flow/v2spice.py $(TRIM_RES)/6_final.v $(TRIM_KIT_CELLS) $@
