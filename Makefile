# ZEBOC: make ramp (the main job: the 8-level ramp at typical, on transistors) and make test
# (what CI runs: netlists, the leaves' layouts and both gate netlists rebuilt, the leaves'
# sign-off runs, the whole converter's sign-off run, and the open list).
SHELL := /bin/bash
LEAVES := zeboc_tg zeboc_cdac zeboc_drv zeboc_cmp
BUILT  := $(LEAVES:%=build/netlists/%.spice)

.PHONY: all netlists built-netlists layout model sar_tb trim_tb synth ramp test gates trim-gates plots clean

all: ramp

# Fresh xschem netlists in build/netlists (compared with the committed ones by signoff).
built-netlists: $(BUILT)
build/netlists/%.spice: cells/%.sch cells/netlist.sh
	sh cells/netlist.sh $* build/netlists

# Regenerate the committed netlists after editing a schematic.
netlists: built-netlists
	for c in $(LEAVES); do cp build/netlists/$$c.spice cells/$$c.spice; done

# Drawn leaves: each layout/CELL.tcl is drawn by Magic into build/layout/CELL.gds (never
# committed). signoff/CELL.toml checks each (DRC, LVS, extraction) and zeboc.toml simulates the
# extractions.
DRAWN := zeboc_cdac zeboc_cmp zeboc_drv zeboc_tg
layout: $(DRAWN:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile "$$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
	  layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { echo "Magic wrote no $@:"; grep -i -A3 error build/layout/$*.log | head -40; exit 1; }
	@grep '^$*:' build/layout/$*.log

# The real-number model (model/, with the product logic rtl/), built once by Verilator into
# build/model; the benches that run it (model, adc_ramp, odc_levels) share this build. The
# build is named by a hash of its sources, so an edit makes a new one.
model:
	python3 benches/zeboc_model.py build --dir build/model

# Logic bench: prints `failures = N` (also run by signoff as the bench sar_tb).
sar_tb:
	sh tb/run_sar_tb.sh

# Engine bench of the trim search on chip (rtl/zeboc_trim.sv): prints its figures and `failures = N`
# (also run by signoff as the bench trim_tb).
trim_tb:
	python3 tb/run_trim_tb.py

# Synthesis check of the logic on the kit's cells: prints `cells = N`.
synth:
	sh tb/synth_check.sh

# The main job: the whole converter on transistors converts the 8-level ramp and +-0.8 V at
# typical; prints each level's code and the figures.
ramp: built-netlists layout model
	signoff sim signoff/zeboc.toml adc_ramp --corner tt --samples 0
	@grep '^# level' build/signoff/zeboc.sim.adc_ramp/spec/adc_ramp/tt/command.log

# Sign-off: the whole converter, with the two flows (the logic's and the trim engine's gate
# netlists and reports) and each drawn leaf alone (DRC, LVS, extraction, its own row) running
# beside it. The power and pd benches simulate the committed flow/zeboc_sar.spice and
# flow/zeboc_trim_inputs.spice; the flow and trim_flow benches wait for their flows
# (build/flow.running and build/trim_flow.running hold the process ids) and fail unless each
# flow built the committed netlist. Every run goes on whatever the others give; make fails if
# any fails.
LEAF_CONFIGS := cdac cmp drv tg
test: built-netlists layout model
	@rc=0; rm -f build/flow.rc build/trim_flow.rc build/leaves.rc; \
	( $(MAKE) --no-print-directory flow >build/flow.out 2>&1; echo $$? >build/flow.rc ) & \
	echo $$! >build/flow.running; \
	( $(MAKE) --no-print-directory trim-flow >build/trim_flow.out 2>&1; echo $$? >build/trim_flow.rc ) & \
	echo $$! >build/trim_flow.running; \
	( r=0; for c in $(LEAF_CONFIGS); do signoff run signoff/$$c.toml || r=1; done; \
	  echo $$r >build/leaves.rc ) >build/leaves.out 2>&1 & \
	python3 tools/timed.py signoff run signoff/zeboc.toml || rc=1; \
	wait; rm -f build/flow.running build/trim_flow.running; \
	echo "== the flow (run beside the sign-off) =="; cat build/flow.out; \
	[ "$$(cat build/flow.rc)" = 0 ] || rc=1; \
	echo "== the trim engine's flow (run beside the sign-off) =="; cat build/trim_flow.out; \
	[ "$$(cat build/trim_flow.rc)" = 0 ] || rc=1; \
	echo "== the drawn leaves (run beside the sign-off) =="; cat build/leaves.out; \
	[ "$$(cat build/leaves.rc)" = 0 ] || rc=1; \
	echo "== open items (signoff/pending) =="; \
	cat signoff/pending; \
	exit $$rc

# The committed gate netlist (flow/zeboc_sar.spice, generated: its first line says so) from a
# fresh flow, after an edit of rtl/ or flow/.
gates: flow
	cp build/flow/zeboc_sar.spice flow/zeboc_sar.spice

# The trim engine's committed gate netlist (flow/zeboc_trim.spice) and its input cells for the
# decks that hold VDDT at 0 V (flow/zeboc_trim_inputs.spice), from a fresh flow of the engine.
trim-gates: trim-flow
	cp build/trim_flow/zeboc_trim.spice flow/zeboc_trim.spice
	python3 flow/trim_ports.py flow/zeboc_trim.spice flow/zeboc_trim_inputs.spice

clean:
	rm -rf build

# The logic's gate netlist (make flow: ORFS, flow/flow.mk): the flow bench reads its report, the
# power and pd benches simulate its netlist.
include flow/flow.mk

# The trim engine's hard block on VDDT (make trim-flow: ORFS, flow/trim.mk): the trim_flow bench
# reads its report.
include flow/trim.mk

# Datasheet plots from the last `make test` run's folders (needs matplotlib).
plots:
	python3 tools/plots.py
