# Pohdem build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM_HOME := $(or $(HOME),/tmp)

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
STIMULI := build/stim/chain_2mv.spice build/stim/chain_6mv_faded.spice build/stim/chain_acquisition.spice \
    build/stim/chain_long_run.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout layout-picture chain chain-mismatch chain-long-run chain-acquisition crossings tools-test signoff test clean

all: $(NETLISTS) $(STIMULI) layout

# Netlist one leaf cell
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Draw the one-shot core. Magic runs in build/layout so that the cells take bare
# names, and starts from an empty folder so that no saved cell is read back.
layout: build/layout/oneshot_core.gds

build/layout/oneshot_core.gds: layout/oneshot_core.tcl
	@mkdir -p build/layout
	cd build/layout && rm -f *.mag *.gds && \
	    magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/oneshot_core.tcl < /dev/null > magic.log 2>&1
	@if grep -q '^Error' build/layout/magic.log || [ ! -s $@ ]; then \
	    grep '^Error' build/layout/magic.log; echo "no layout in $@"; rm -f $@; exit 1; fi
	@grep '^oneshot_core:' build/layout/magic.log

# Extracted core for the benches: Magic's netlist less the dummies whose terminals are all
# on one net. They carry no current and no charge, and a 4 us chain transient ran 23 % faster
# without these 61 devices.
all: build/pex/oneshot_core.spice

build/pex/oneshot_core.spice: build/layout/oneshot_core.gds $(NETLISTS) blocks/oneshot_core.spice tools/dropshorted.tcl tools/netlist.tcl
	signoff extract signoff/oneshot_core.toml oneshot_core -D pex= --out build/extract
	@mkdir -p build/pex
	tclsh tools/dropshorted.tcl build/extracted/oneshot_core.spice $@

# Picture of the drawn core for the documents
PYTHON_EXE ?= python3
layout-picture: doc/oneshot_core_layout.png

doc/oneshot_core_layout.png: build/layout/oneshot_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@

# Write the GFSK stimuli
build/stim/chain_2mv.spice: tools/gfsk.tcl
	tclsh tools/gfsk.tcl -out $@

build/stim/chain_6mv_faded.spice: tools/gfsk.tcl
	tclsh tools/gfsk.tcl -fade 1 -out $@

# Preamble, ten zeros, then 0101, for the adaptive threshold's longest run
build/stim/chain_long_run.spice: tools/gfsk.tcl
	tclsh tools/gfsk.tcl -bits 1010000000000101 -out $@

# The lead is the silence of benches/chain_acquisition.sp (t_on)
build/stim/chain_acquisition.spice: tools/gfsk.tcl
	tclsh tools/gfsk.tcl -bits 101011100010101011100010101011100010101011100010 -lead 6e-6 -tail 2e-6 -out $@

# Run the whole chain at typical
chain: all
	signoff sim signoff/pohdem.toml chain_2mv --corner tt
	@cat build/signoff/pohdem.sim.chain_2mv/spec/chain_2mv/tt/post.log

# Run both chain benches with two mismatch seeds at every corner, outside CI. The seeds come
# from the mismatch rows of crossings/crossings.toml: a bench with no such row runs nominal.
chain-mismatch: all
	signoff sim crossings/crossings.toml chain_2mv chain_6mv_faded --corner tt,ss_cold,ff_hot \
	    --samples 2 -j 4 --out build/signoff/chain_mismatch

# Run the chain with ten equal bits at the fast corner, outside CI
chain-long-run: all
	signoff sim crossings/crossings.toml chain_long_run --corner ff_hot -j 1 --out build/signoff/chain_long_run
	@cat build/signoff/chain_long_run/spec/chain_long_run/ff_hot/post.log

# Run the chain from silence into 48 bits at each corner, outside CI
chain-acquisition: all
	signoff sim crossings/crossings.toml chain_acquisition --corner tt,ss_cold,ff_hot -j 3 \
	    --out build/signoff/chain_acquisition

# Run each block's shortest benches once at the crossings, outside CI
CROSSINGS := ff_lowv,ss_lowrc,ff_highrc
CROSSING_BENCHES := limiter_loop limiter_loop_pm limiter_cm_pm limiter_duty oneshot_spread \
    oneshot_drift startup vth_pm ref_loop lpf_pm lpf_range slicer_hyst slicer_offset
crossings: all
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    -j 2 --out build/signoff/crossings

tools-test:
	tclsh tests/all.tcl

# Sign off every configuration, then print what stays open. The whole chain's configuration
# takes every core; the others are short and run beside it on two cores, their output
# printed when they end.
MAIN_CONFIG := signoff/pohdem.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: all
	@mkdir -p build/signoff
	@status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config -j 2 > build/signoff/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "signoff run $(MAIN_CONFIG)"; \
	signoff run $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; cat build/signoff/$$name.log; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: all tools-test signoff

clean:
	rm -rf build

# Reference loop: PB split between its drains and its gates for benches/ref_loop.sp
all: build/cells/oa_ref_split.spice

build/cells/oa_ref_split.spice: build/cells/oa_ref.spice tools/gatesplit.tcl tools/netlist.tcl
	tclsh tools/gatesplit.tcl -netlist $< -subckt oa_ref -net PB -port PB_GATE -name oa_ref_split -diodes keep -out $@
