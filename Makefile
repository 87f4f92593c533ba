# ZEBOC: make ramp (the main job: the 8-level ramp at typical, on transistors) and make test
# (what CI runs: netlists rebuilt, the logic bench, the whole sign-off run and the open list).
SHELL := /bin/bash
LEAVES := zeboc_tg zeboc_cdac zeboc_drv zeboc_cmp
BUILT  := $(LEAVES:%=build/netlists/%.spice)

.PHONY: all netlists built-netlists sar_tb synth ramp test plots clean

all: ramp

# Fresh xschem netlists in build/netlists (compared with the committed ones by signoff).
built-netlists: $(BUILT)
build/netlists/%.spice: cells/%.sch cells/netlist.sh
	sh cells/netlist.sh $* build/netlists

# Regenerate the committed netlists after editing a schematic.
netlists: built-netlists
	for c in $(LEAVES); do cp build/netlists/$$c.spice cells/$$c.spice; done

# Logic bench: prints `failures = N` (also run by signoff as the bench sar_tb).
sar_tb:
	sh tb/run_sar_tb.sh

# Synthesis check of the logic on the kit's cells: prints `cells = N`.
synth:
	sh tb/synth_check.sh

# The main job: the whole converter on transistors converts the 8-level ramp and +-0.8 V at
# typical; prints each level's code and the figures.
ramp: built-netlists
	signoff sim signoff/zeboc.toml adc_ramp --corner tt --samples 0
	@grep '^# level' build/signoff/zeboc.sim.adc_ramp/spec/adc_ramp/tt/command.log

test: built-netlists
	python3 tools/timed.py signoff run signoff/zeboc.toml
	@echo "== open items (signoff/pending) =="
	@cat signoff/pending

clean:
	rm -rf build

# Datasheet plots from the last `make test` run's folders (needs matplotlib).
plots:
	python3 tools/plots.py
