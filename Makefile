# ------------------------------------------------------------------------------
# Makefile : build, unit tests and sign-off of coeffshift
# ------------------------------------------------------------------------------

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON  ?= python3
PYTHON_EXE ?= python3
export PYTHONPATH := $(CURDIR)/model

RTL     := $(sort $(wildcard rtl/*.sv))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Cores that this process may run on. nproc follows the CPU affinity, so a
# run pinned with taskset counts as a machine of that size, but it also
# follows OMP_NUM_THREADS, which signoff sets to 1 for its benches.
CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

.PHONY: all setup flow-home test build channel synth flow gds layout layout-png unit signoff lane aperture pattern pending reference trim-timing crossed powerup energy plots plot-runs clean

all: build

# ------------------------------------------------------------------------------
# Set-up of a fresh machine
# ------------------------------------------------------------------------------

# The kit must be named before anything reads it, and the Python that runs
# the project gets the packages of requirements.txt (pip leaves installed
# ones alone). .ci/run calls this target too.
setup:
	@[ -n "$(PDK_ROOT)" ] && [ -d "$(PDK_ROOT)/sky130A" ] || { \
	    echo "PDK_ROOT must name the folder that holds the SKY130 kit (sky130A); it is '$(PDK_ROOT)'"; exit 1; }
	@for tool in signoff ngspice tclsh iverilog vvp yosys magic; do \
	    command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

flow-home:
	@[ -n "$(FLOW_HOME)" ] && [ -f "$(FLOW_HOME)/Makefile" ] || { \
	    echo "FLOW_HOME must name the flow folder of the OpenROAD flow scripts; it is '$(FLOW_HOME)'"; exit 1; }

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------

build: channel synth layout

channel synth gds: setup

# The committed netlist must equal a fresh generation.
channel:
	mkdir -p build
	tclsh channel/channel.tcl > build/channel.spice.new
	cmp channel/channel.spice build/channel.spice.new || { echo "channel/channel.spice differs from channel/channel.tcl's output"; exit 1; }

# coeffshift_ctrl to sky130_fd_sc_hd cells. Any latch, before or after
# mapping, stops the build, as does any Yosys error.
synth:
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p "\
	    read_liberty -lib $(LIBERTY); \
	    read_slang $(RTL) --top coeffshift_ctrl; \
	    synth -top coeffshift_ctrl -flatten; \
	    select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
	    dfflibmap -liberty $(LIBERTY); \
	    abc -liberty $(LIBERTY); \
	    opt_clean; \
	    select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlrt* t:sky130_fd_sc_hd__dlclkp*; \
	    check -assert; \
	    tee -o build/synth/stat.txt stat -liberty $(LIBERTY); \
	    write_verilog -noattr build/synth/coeffshift_ctrl.v"
	grep -E "cells$$|Chip area" build/synth/stat.txt

# coeffshift_ctrl through the stock OpenROAD flow, afresh in build/flow.
flow:
	flow/run.sh

# The drawn slicer pair and its leaves, build/gds/CELL.gds, then the pair's
# netlist for the lane. Magic carries on past a script error and still exits
# 0, so its log is read as well.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: gds
	signoff extract signoff/slicer_pair.toml slicer_pair
	$(PYTHON) tools/merge_parallel.py build/extracted/slicer_pair.spice build/extracted/slicer_pair_merged.spice

gds:
	mkdir -p build/gds
	rm -f build/gds/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/slicer_pair.tcl < /dev/null > build/layout.log 2>&1 \
	    || { tail -n 20 build/layout.log; echo "magic failed"; exit 1; }
	! grep -E "^Error|rror parsing" build/layout.log || { echo "layout/slicer_pair.tcl stopped on an error"; exit 1; }
	test -s build/gds/slicer_pair.gds || { echo "build/gds/slicer_pair.gds was not written"; exit 1; }

# Picture of the pair for the datasheet (not run in CI).
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/gds/slicer_pair.gds doc/plots/slicer_pair.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# One worker a core, since every test is independent.
unit: setup
	$(PYTHON) -m pytest -q -n $(CORES) tests

# A failed run's failing checks are printed again last, so that the end of
# the output, which is all that some CI views keep, names them.
# Both configurations run at once, so the drawn pair's checks fill cores that
# the receiver's last benches leave idle. Their reports go outside the
# project, because signoff copies the whole tree, build/ included, for every
# planted fault, and one run's copy must not take in the other's live folders.
# The make that the benches and fault builds call (the flow, make layout) must
# not inherit this make's job server.
# The folder is named from the checkout's whole path, so that two checkouts
# with one folder name (a working copy and a clean clone) never share it.
SIGNOFF_OUT ?= $(or $(TMPDIR),/tmp)/signoff-$(notdir $(CURDIR))-$(firstword $(shell printf %s '$(CURDIR)' | cksum))

# signoff runs the five planted faults side by side and divides its jobs
# among them, so with one job a core each fault would rerun its bench's three
# corners one after another. Two jobs a core give each fault three on eight
# cores.
SIGNOFF_JOBS ?= $(shell echo $$(( 2 * $(CORES) )))

signoff: setup
	@mkdir -p build
	@echo "signoff runs with $(SIGNOFF_JOBS) jobs on $(CORES) cores, reports in $(SIGNOFF_OUT)"
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
	        signoff run $$config -j $(SIGNOFF_JOBS) --out $(SIGNOFF_OUT)/$$name \
	        > build/signoff-$$name.log 2>&1 & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	    log=build/signoff-$$(basename $$config .toml).log; \
	    echo "== signoff run $$config"; \
	    cat $$log; \
	    last=$$(tail -n 1 $$log); \
	    case "$$last" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "signoff on $$config ended: $$last"; status=1 ;; \
	    esac; \
	done; \
	for config in $(CONFIGS); do \
	    log=build/signoff-$$(basename $$config .toml).log; \
	    case "$$(tail -n 1 $$log)" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "== failed checks of $$config"; \
	           awk '/^(FAIL|ERROR) /{ keep = 1; print; next } /^[A-Z]/{ keep = 0 } \
	                keep && !/^ *note:/' $$log ;; \
	    esac; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending (what is not met yet)"
	@cat signoff/pending

# CPU seconds of the fixed reference deck, which measure the host. .ci/run
# runs it on an idle machine before the tests and gives the whole run's CPU
# as a multiple of it.
reference:
	$(PYTHON) tools/reference_cpu.py benches/reference.sp build/reference

# The unit tests run beside the sign-off, because one logic training among
# them sets their wall time while the other cores would wait.
test: flow-home build
	@$(MAKE) --no-print-directory -j 2 unit signoff
	@$(MAKE) --no-print-directory pending

# The lane at the typical corner, with its block runs and training.
lane: build
	signoff sim signoff/coeffshift.toml lane --corner tt

# The slicers' sampling instants at the typical corner.
aperture: build
	signoff sim signoff/coeffshift.toml aperture --corner tt

# Energy with DQ held at all ones and at all zeros, typical corner.
pattern: build
	signoff sim signoff/coeffshift.toml pattern --corner tt

# Two trim samples at ss_hot against the bench's budget of 40 CPU-s a sample.
TRIM_SAMPLES  := 2
TRIM_BUDGET_S := 40

trim-timing:
	mkdir -p build
	signoff sim signoff/coeffshift.toml trim --corner ss_hot --samples $(TRIM_SAMPLES) -j 2 --out build/trim-timing
	tclsh tools/trim_timing.tcl build/trim-timing $(TRIM_SAMPLES) $(TRIM_BUDGET_S)

# Block benches at the crossed corners of signoff/crossed/crossed.toml, which
# CI does not run. doc/crossed_corners.rst records the results.
CROSSED_BENCHES := channel dac delay slicer cal trim backend

crossed: build
	signoff sim signoff/crossed/crossed.toml $(CROSSED_BENCHES) -j 2 --out build/crossed

# DAC thresholds after the supplies ramp from 0 V in 10 ns and in 100 us, at
# the locked corners and two crossings (signoff/powerup/powerup.toml, not run
# in CI). The datasheet's wait before rst_n is released rests on it.
powerup: build
	signoff sim signoff/powerup/powerup.toml powerup -j 2 --out build/powerup

# Receive energy of every block at the typical corner, from one lane run with
# a supply feed for each block (signoff/energy/energy.toml, not run in CI).
# The run folder holds energy.csv, the table of blocks.
energy: build
	signoff sim signoff/energy/energy.toml energy --corner tt --out build/energy

# ------------------------------------------------------------------------------
# Datasheet plots (not run in CI)
# ------------------------------------------------------------------------------

# Block runs at three corners and the lane at ss_hot, two at a time, then
# doc/plots/training.png and doc/plots/eye.png from their run folders.
PLOT_CORNERS := tt ss_hot ff_cold
PLOT_DIR     := build/plots
PLOT_RUNS    := plot-lane-ss_hot $(addprefix plot-blocks-,$(PLOT_CORNERS))

plots: build
	$(MAKE) -j 2 plot-runs
	$(PYTHON) tools/plot_training.py $(foreach corner,$(PLOT_CORNERS),$(PLOT_DIR)/blocks-$(corner)) \
	    --out doc/plots/training.png
	$(PYTHON) tools/plot_eye.py --lane $(PLOT_DIR)/lane-ss_hot --blocks $(PLOT_DIR)/blocks-ss_hot \
	    --out doc/plots/eye.png

plot-runs: $(PLOT_RUNS)

plot-blocks-%:
	mkdir -p $(PLOT_DIR)
	signoff sim signoff/coeffshift.toml blocks --corner $* --out $(PLOT_DIR)/blocks-$* \
	    > $(PLOT_DIR)/blocks-$*.log 2>&1 || { tail -n 20 $(PLOT_DIR)/blocks-$*.log; exit 1; }

plot-lane-%:
	mkdir -p $(PLOT_DIR)
	signoff sim signoff/coeffshift.toml lane --corner $* --out $(PLOT_DIR)/lane-$* \
	    > $(PLOT_DIR)/lane-$*.log 2>&1 || { tail -n 20 $(PLOT_DIR)/lane-$*.log; exit 1; }

clean:
	rm -rf build
