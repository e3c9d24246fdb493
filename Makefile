PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= 8

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/tqp_core.spice

.PHONY: all netlists layout layout-png cosim test unit signoff tables crossings mismatch accuracy flow sweep plots cpu clean

all: netlists layout cosim
	$(SIGNOFF) sim signoff/tubquadphase.toml phases --corner tt

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# the drawn core's schematic, which LVS compares with its layout
build/netlist/tqp_core.spice: spice/tqp_core.spice build/netlist/tqp_refbuf.spice build/netlist/tqp_ringstage.spice build/netlist/tqp_retime.spice
	cat $^ >$@

layout: build/layout/tqp_core.gds

# Magic reads stdin after a failed script, so it gets none, and only a written GDS counts
build/layout/tqp_core.gds: layout/tqp_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	-magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/tqp_core.log 2>&1
	@test -s $@ || { grep -i error $(@D)/tqp_core.log; echo "$@ was not written"; exit 1; }

layout-png: build/layout/tqp_core.gds
	klayout -zz -r layout/tqp_core_png.py -rd gds=$< -rd png=doc/tqp_core.png \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# the sequencer as the phases bench runs it through d_cosim, with its waits cut short
cosim: build/cosim/tqp_sequencer.vvp

build/cosim/tqp_sequencer.vvp: rtl/tqp_sequencer.sv benches/sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

test: netlists unit signoff

unit:
	python3 -m pytest -q tests

# the open items, printed before the verdicts so that every run shows them
# The configurations run side by side, each into its own log, which is printed whole once all
# have ended, so every one still ends in its own verdict line.
signoff: netlists layout cosim
	@echo "open items (signoff/pending):"; sed 's/^/  /' signoff/pending
	@mkdir -p build/ci; rm -f build/ci/*.status
	@for config in $(CONFIGS); do \
	  ( $(SIGNOFF) run $$config >build/ci/$$(basename $$config .toml).log 2>&1; \
	    echo $$? >build/ci/$$(basename $$config .toml).status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/ci/$$name.log; \
	  test "$$(cat build/ci/$$name.status)" = 0 || status=1; \
	done; exit $$status

clean:
	rm -rf build

# delay-versus-code tables of the trim cell; rerun after the trim cell, the bias or the latch changes
tables: netlists layout
	python3 trim/make_tables.py

# records outside CI
crossings: netlists layout
	python3 runs/crossings/crossings.py -j $(JOBS)

mismatch: netlists layout
	python3 runs/mismatch/mismatch.py -j $(JOBS)

accuracy: netlists layout
	python3 runs/mismatch/accuracy.py

# the datasheet's plots, from the duty bench at three corners and the phases and servo benches at tt
plots: netlists layout cosim layout-png
	$(SIGNOFF) sim signoff/tubquadphase.toml duty --out build/plots/duty -j 3
	$(SIGNOFF) sim signoff/tubquadphase.toml phases --corner tt --out build/plots/phases
	$(SIGNOFF) sim signoff/tubquadphase.toml servo --corner tt --out build/plots/servo
	test -x build/venv/bin/python || python3 -m venv --system-site-packages build/venv
	build/venv/bin/pip install -q matplotlib
	build/venv/bin/python doc/plots.py build/plots

# the sequencer through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	tclsh flow/flow.tcl

# the trim procedure on the model over mismatch draws, with sigmas fitted to runs/mismatch
sweep:
	python3 runs/sweep/sweep.py

# minutes of every bench run of the last signoff runs, for the README's CPU table
cpu:
	python3 runs/ci_cpu.py $(CONFIGS:signoff/%.toml=build/signoff/%)
