# Pohdem build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM_HOME := $(or $(HOME),/tmp)

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
STIMULI := build/stim/chain_2mv.spice build/stim/chain_6mv_faded.spice build/stim/chain_acquisition.spice \
    build/stim/chain_long_run.spice build/stim/chain_mode1.spice build/stim/chain_mode1_long.spice \
    build/stim/holder_mid.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps deps-plot model layout layout-picture chain chain-mismatch chain-long-run chain-acquisition crossings sensitivity datasheet tools-test signoff test clean \
    logic-bench logic-lint trim-search chain-mode1-long holder-mismatch oneshot-alternate

all: deps $(NETLISTS) $(STIMULI) layout model

# Install the Debian packages that are missing. apt-get needs root, as on the CI machine.
define install_packages
@missing=""; \
for package in $(1); do dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; done; \
if [ -n "$$missing" ]; then \
    echo "installing:$$missing"; \
    apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q $$missing; \
fi
endef

deps:
	$(call install_packages,tcl tcllib)

deps-plot: deps
	$(call install_packages,gnuplot-nox)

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

# One-shot pulse train for the holders: the end of a 1010 preamble (ARM falls in its first
# bit), then demod held inward of the valley and then inward of the peak for the droop
build/stim/holder_mid.spice: tools/pulsetrain.tcl
	tclsh tools/pulsetrain.tcl -segments "1 12e-6 -1 8.333333e-6 1 8.333333e-6 0.55 6.333333e-6 -0.55 20e-6" \
	    -start -13e-6 -end 30e-6 -out $@

# Preamble, ten zeros, then 0101, for the adaptive threshold's longest run
build/stim/chain_long_run.spice: tools/gfsk.tcl
	tclsh tools/gfsk.tcl -bits 1010000000000101 -out $@

# Mode 1 from silence: an 8-bit preamble, the data, and two guard bits equal to the last data
# bit, which carry the modulation on while the logic hands the last bit to SDATA. The lead is
# the silence of benches/chain_mode1.sp (t_on).
build/stim/chain_mode1.spice: tools/gfsk.tcl
	tclsh tools/gfsk.tcl -bits 101010101110001000 -lead 6e-6 -tail 1e-6 -out $@

# Mode 1 with sixteen equal ones after the preamble, then a zero and two guard bits
build/stim/chain_mode1_long.spice: tools/gfsk.tcl
	tclsh tools/gfsk.tcl -bits 101010101111111111111111000 -lead 6e-6 -tail 1e-6 -out $@

# The lead is the silence of benches/chain_acquisition.sp (t_on)
build/stim/chain_acquisition.spice: tools/gfsk.tcl
	tclsh tools/gfsk.tcl -bits 101011100010101011100010101011100010101011100010 -lead 6e-6 -tail 2e-6 -out $@

# Build the real-number model. Verilator's default -Os ran a 2000-bit record seven times
# slower than -O2.
MODEL_SOURCES := $(wildcard model/*.sv)
model: build/model/pohdem_model

build/model/pohdem_model: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary -j 2 -CFLAGS -O2 --top-module pohdem_model -Mdir build/model -o pohdem_model \
	    $(MODEL_SOURCES) > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }

# Logic: pohdem_ctrl alone as the d_cosim image of the chain decks, and its testbench
all: build/rtl/pohdem_ctrl.vvp

build/rtl/pohdem_ctrl.vvp: rtl/pohdem_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s pohdem_ctrl -o $@ $<

# Build and run the testbench. It prints failures = N and exits 0 when it ends, and exits 1
# on a time-out, so a hang gives no figure. signoff runs the bench at every corner at once,
# so each run builds into its own folder (LOGIC_BENCH_DIR=$$SIGNOFF_DIR).
LOGIC_BENCH_DIR ?= build/rtl

logic-bench:
	@mkdir -p $(LOGIC_BENCH_DIR)
	iverilog -g2012 -Wall -s pohdem_ctrl_tb -o $(LOGIC_BENCH_DIR)/pohdem_ctrl_tb.vvp \
	    rtl/pohdem_ctrl_tb.sv rtl/pohdem_ctrl.sv
	vvp -n $(LOGIC_BENCH_DIR)/pohdem_ctrl_tb.vvp

# Lint and synthesise the logic, outside CI
logic-lint:
	verilator --lint-only -Wall rtl/pohdem_ctrl.sv
	@mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p "read_slang rtl/pohdem_ctrl.sv; synth -top pohdem_ctrl; stat"
	@grep -E '^ +[0-9]+ +\$$_DFF' build/rtl/yosys.log | tail -n 3

# Run the whole chain at typical
chain: deps all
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

# Run mode 1 with sixteen equal ones at the fast corner, 85 C and 1.62 V, outside CI
chain-mode1-long: all
	signoff sim crossings/crossings.toml chain_mode1_long --corner ff_lowv -j 1 \
	    --out build/signoff/chain_mode1_long
	@cat build/signoff/chain_mode1_long/spec/chain_mode1_long/ff_lowv/post.log

# Run the chain from silence into 48 bits at each corner, outside CI
chain-acquisition: all
	signoff sim crossings/crossings.toml chain_acquisition --corner tt,ss_cold,ff_hot -j 3 \
	    --out build/signoff/chain_acquisition

# Run the trim search with its 20 mismatch seeds at every corner, outside CI
trim-search: all
	signoff sim crossings/trim.toml trim_search --corner tt,ss_cold,ff_hot -j 3 \
	    --out build/signoff/trim_search

# Run the holders' bench with 20 mismatch seeds at each corner, outside CI
holder-mismatch: all
	signoff sim crossings/holders.toml holder_mid --corner tt,ss_cold,ff_hot --samples 20 -j 3 \
	    --out build/signoff/holder_mismatch

# Run the one-shot under alternating trigger spacing with 20 mismatch seeds at each corner,
# outside CI
oneshot-alternate: all
	signoff sim crossings/alternate.toml oneshot_alternate --corner tt,ss_cold,ff_hot --samples 20 \
	    -j 3 --out build/signoff/oneshot_alternate

# Run each block's shortest benches once at the crossings, outside CI
CROSSINGS := ff_lowv,ss_lowrc,ff_highrc
CROSSING_BENCHES := limiter_loop limiter_loop_pm limiter_cm_pm limiter_duty oneshot_spread \
    oneshot_drift startup vth_pm ref_loop lpf_pm lpf_range slicer_hyst slicer_offset
crossings: all
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    -j 2 --out build/signoff/crossings

# Sensitivity estimate from the limiter's .noise and the model, outside CI. The model bench
# and the noise bench run at every corner, then each corner's sweeps run on a core of their own.
SENSITIVITY := build/sensitivity
SENSITIVITY_CORNERS := tt ss_cold ff_hot

sensitivity: deps model $(NETLISTS) build/pex/oneshot_core.spice
	rm -rf $(SENSITIVITY)
	signoff sim crossings/sensitivity.toml model limiter_noise --corner tt,ss_cold,ff_hot -j 3 \
	    --out $(SENSITIVITY)/sim
	tclsh tools/gfsk.tcl -prbs 2000 -out $(SENSITIVITY)/prbs.spice
	tclsh tools/gfsk.tcl -prbs 2000 -fade 1 -out $(SENSITIVITY)/prbs_faded.spice
	@status=0; pids=""; \
	for corner in $(SENSITIVITY_CORNERS); do \
	    tclsh tools/sensitivity.tcl params $(SENSITIVITY)/$$corner/params.txt \
	        $(SENSITIVITY)/sim/spec/model/$$corner/model_params.txt \
	        $(SENSITIVITY)/sim/spec/limiter_noise/$$corner/run.log || exit 1; \
	    tclsh tools/sensitivity.tcl run -corner $$corner -params $(SENSITIVITY)/$$corner/params.txt \
	        -record0 $(SENSITIVITY)/prbs.spice -record1 $(SENSITIVITY)/prbs_faded.spice \
	        -out $(SENSITIVITY)/$$corner > $(SENSITIVITY)/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(SENSITIVITY_CORNERS); do cat $(SENSITIVITY)/$$corner.log; done; \
	exit $$status
	tclsh tools/sensitivity.tcl summary doc/sensitivity.csv \
	    $(foreach corner,$(SENSITIVITY_CORNERS),$(corner)=$(SENSITIVITY)/$(corner)/points.csv)

$(SENSITIVITY)/tt/points.csv:
	$(MAKE) sensitivity

# Datasheet plots in doc/plots and the model check, outside CI. Each simulation below runs once
# into build/datasheet and is kept: remove that folder to run them again. The model check and
# the plots are made again every time.
DATASHEET := build/datasheet
PLOT_DATA := $(DATASHEET)/plot
NOISE_CHECK_SNR := 15
TRANSFER_IF := 1.85e6,1.875e6,1.9e6,1.925e6,1.95e6,1.975e6,2e6,2.025e6,2.05e6,2.075e6,2.1e6,2.125e6,2.15e6
DATASHEET_RUNS := $(DATASHEET)/oneshot_drift/spec/values.csv $(DATASHEET)/lpf_response/spec/values.csv \
    $(DATASHEET)/transfer/spec/values.csv $(DATASHEET)/chain_2mv/spec/values.csv \
    $(DATASHEET)/chain_noise/spec/values.csv

# Draw one plot from its script, its table and the table's label file
draw = gnuplot -e "data_file='$(2)'; label_file='$(basename $(2)).gp'; output_file='doc/plots/$(1).png'; $(3)" \
    tools/plots/$(4).gp

datasheet: deps-plot model $(DATASHEET_RUNS) $(SENSITIVITY)/tt/points.csv
	tclsh tools/modelcheck.tcl -params $(SENSITIVITY)/sim -chain $(DATASHEET)/chain_2mv \
	    -noise_chain $(DATASHEET)/chain_noise -snr $(NOISE_CHECK_SNR) -transfer $(DATASHEET)/transfer \
	    -out $(DATASHEET)/check
	@mkdir -p doc/plots
	tclsh tools/plotdata.tcl drift $(DATASHEET)/oneshot_drift $(PLOT_DATA)/pulse_width.dat \
	    "signoff sim signoff/pohdem.toml oneshot_drift (make datasheet)"
	$(call draw,pulse_width,$(PLOT_DATA)/pulse_width.dat,,pulse_width)
	tclsh tools/plotdata.tcl response $(DATASHEET)/lpf_response $(PLOT_DATA)/filter.dat \
	    "signoff sim crossings/sensitivity.toml lpf_response (make datasheet)"
	$(call draw,filter,$(PLOT_DATA)/filter.dat,,filter)
	tclsh tools/plotdata.tcl wave $(DATASHEET)/chain_2mv/spec/chain_2mv/tt/wave.txt 5e-6 \
	    $(PLOT_DATA)/chain_wave.dat "signoff sim signoff/pohdem.toml chain_2mv --corner tt (make datasheet)"
	$(call draw,chain_wave,$(PLOT_DATA)/chain_wave.dat,,chain_wave)
	tclsh tools/plotdata.tcl table $(DATASHEET)/check/transfer.dat 3 $(PLOT_DATA)/transfer.dat \
	    "signoff sim crossings/sensitivity.toml transfer and the model (make datasheet)"
	$(call draw,transfer,$(PLOT_DATA)/transfer.dat,,transfer)
	tclsh tools/plotdata.tcl ber amplitude $(PLOT_DATA)/ber_amplitude.dat \
	    "make sensitivity, model with the limiter's .noise" \
	    $(foreach corner,$(SENSITIVITY_CORNERS),$(corner)=$(SENSITIVITY)/$(corner)/points.csv)
	$(call draw,ber_amplitude,$(PLOT_DATA)/ber_amplitude.dat,bounds_file='$(PLOT_DATA)/ber_amplitude_bounds.dat'; \
	    plot_title='Bit-error rate against IF amplitude (estimate from .noise and the model)'; \
	    axis_title='IF amplitude (mV peak)'; axis_log=1,ber)
	tclsh tools/plotdata.tcl ber snr $(PLOT_DATA)/ber_snr.dat \
	    "make sensitivity, model with the limiter's .noise, 6 mV peak" \
	    $(foreach corner,$(SENSITIVITY_CORNERS),$(corner)=$(SENSITIVITY)/$(corner)/points.csv)
	$(call draw,ber_snr,$(PLOT_DATA)/ber_snr.dat,bounds_file='$(PLOT_DATA)/ber_snr_bounds.dat'; \
	    plot_title='Bit-error rate against SNR in 300 kHz at 6 mV (estimate from .noise and the model)'; \
	    axis_title='SNR (dB)'; axis_log=0,ber)

$(DATASHEET)/oneshot_drift/spec/values.csv: | $(NETLISTS) build/pex/oneshot_core.spice
	signoff sim signoff/pohdem.toml oneshot_drift --corner tt,ss_cold,ff_hot --at vdd=1.62,1.8,1.98 \
	    --at temp=-40,-20,0,27,45,65,85 -j 3 --out $(DATASHEET)/oneshot_drift

$(DATASHEET)/lpf_response/spec/values.csv: | $(NETLISTS)
	signoff sim crossings/sensitivity.toml lpf_response --corner tt,ss_cold,ff_hot -j 3 \
	    --out $(DATASHEET)/lpf_response

$(DATASHEET)/transfer/spec/values.csv: | $(NETLISTS) build/pex/oneshot_core.spice
	signoff sim crossings/sensitivity.toml transfer --corner tt --at fif=$(TRANSFER_IF) -j 3 \
	    --out $(DATASHEET)/transfer

$(DATASHEET)/chain_2mv/spec/values.csv: | $(NETLISTS) build/pex/oneshot_core.spice build/stim/chain_2mv.spice
	signoff sim signoff/pohdem.toml chain_2mv --corner tt,ss_cold,ff_hot -j 3 --out $(DATASHEET)/chain_2mv

# The chain with IF noise near the 1e-3 point, and the same run without it
build/stim/chain_noise.spice: tools/pwlnoise.tcl
	tclsh tools/pwlnoise.tcl -amp 0.002 -snr_db $(NOISE_CHECK_SNR) -shape butterworth2 -seed 1 -out $@

$(DATASHEET)/chain_noise/spec/values.csv: | $(NETLISTS) build/pex/oneshot_core.spice build/stim/chain_2mv.spice \
    build/stim/chain_noise.spice
	signoff sim crossings/sensitivity.toml chain_noise --corner tt --at noise_on=0,1 -j 2 \
	    --out $(DATASHEET)/chain_noise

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

test: deps all tools-test signoff

clean:
	rm -rf build

# Reference loop: PB split between its drains and its gates for benches/ref_loop.sp
all: build/cells/oa_ref_split.spice

build/cells/oa_ref_split.spice: build/cells/oa_ref.spice tools/gatesplit.tcl tools/netlist.tcl
	tclsh tools/gatesplit.tcl -netlist $< -subckt oa_ref -net PB -port PB_GATE -name oa_ref_split -diodes keep -out $@
