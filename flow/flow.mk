# flow.mk: make rules of the logic's gate netlist (included by the Makefile).
#   make flow   ORFS (OpenROAD flow scripts, sky130hd, slow and fast corners; flow/config.mk)
#               on rtl/zeboc_sar.sv and rtl/zeboc_ckgate.sv in build/flow, then
#               build/flow/report.txt      slack, violations and cells of the final layout at
#                                          each corner (flow/report.tcl; the bench `flow` prints it)
#               build/flow/zeboc_sar.spice the final gate netlist on the kit's cell SPICE
#                                          (flow/v2spice.py; the power and pd benches simulate it)
# Everything reruns when the logic's RTL or a file of the flow changes. The flow's wall and CPU time
# go to build/flow/time.log (printed).
include flow/corners.mk
FLOW_WORK   := build/flow
FLOW_RES    := $(FLOW_WORK)/results/sky130hd/zeboc_sar/base
FLOW_INPUTS := rtl/zeboc_ckgate.sv rtl/zeboc_sar.sv flow/config.mk flow/constraint.sdc flow/bind_ckgate.tcl \
               flow/cts_nets.tcl flow/corners.mk
KIT_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# jemalloc as every tool's allocator where it is installed, as in flow/trim.mk: the same report
# and gate netlist byte for byte in 410 CPU-s against 572 (one run each way)
FLOW_MALLOC := $(wildcard /usr/lib/x86_64-linux-gnu/libjemalloc.so.2)

.PHONY: flow
flow: $(FLOW_WORK)/report.txt $(FLOW_WORK)/zeboc_sar.spice

$(FLOW_RES)/6_final.odb: $(FLOW_INPUTS)
	@test -n "$$FLOW_HOME" && test -d "$$FLOW_HOME" || { echo "flow: FLOW_HOME is not set"; exit 1; }
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	/usr/bin/time -f "flow: wall %e s, CPU %U s user + %S s system" -o $(FLOW_WORK)/time.log \
	  env $(if $(FLOW_MALLOC),LD_PRELOAD=$(FLOW_MALLOC)) \
	  $(MAKE) -C "$$FLOW_HOME" DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(FLOW_WORK) finish >$(FLOW_WORK)/flow.log 2>&1 \
	  || { tail -40 $(FLOW_WORK)/flow.log; echo "flow: ORFS failed (log in $(FLOW_WORK)/flow.log)"; exit 1; }
	@cat $(FLOW_WORK)/time.log
	@for f in 6_final.odb 6_final.v 6_final.sdc 6_final.spef; do \
	  test -s $(FLOW_RES)/$$f || { echo "flow: ORFS wrote no $(FLOW_RES)/$$f"; exit 1; }; done

$(FLOW_WORK)/report.txt: $(FLOW_RES)/6_final.odb flow/report.tcl
	ZEBOC_RESULTS=$(FLOW_RES) ZEBOC_REPORT=$@.tmp \
	  SLOW_LIB_FILES=$(ZEBOC_SLOW_LIB) FAST_LIB_FILES=$(ZEBOC_FAST_LIB) \
	  openroad -no_init -exit flow/report.tcl >$(FLOW_WORK)/report.log 2>&1 \
	  || { tail -20 $(FLOW_WORK)/report.log; echo "flow: report.tcl failed"; exit 1; }
	mv $@.tmp $@
	@head -3 $@

$(FLOW_WORK)/zeboc_sar.spice: $(FLOW_RES)/6_final.odb flow/v2spice.py
	python3 flow/v2spice.py $(FLOW_RES)/6_final.v $(KIT_CELLS) $@
